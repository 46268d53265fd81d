"""What every test shares: its own results folder, and the guard that the design's results are
left as they were.

The tests plant wrong figures on purpose (a VC that is not an all-pass, a capacitance 10 % off, a
short Monte Carlo) and run napto's commands and writers on them. Their results go to a folder of
the test run's own: NAPTO_RESULTS (napto/files.py) names it for the test run, and the napto
commands the tests start inherit it, so `napto unmet` never reads a test's verdict as the
design's. What the tests read from build/ as input (the drawn layout, its extraction, the trimmed
model include, the compiled Verilog-A) stays where it is: those are products, the same whoever
makes them, and carry no verdict.

The guard: the content of every results file under the project's build/ (napto.files.
result_files) and of the committed reports (docs/reports/) is recorded before the test run; a file
changed, added or removed by the end fails the test run (exit 1), naming the files."""
import hashlib
import os
import shutil

import pytest

from napto.check import REPORTS
from napto.files import RESULTS_VARIABLE, result_files
from napto.pdk import BUILD


@pytest.fixture
def tools():
    """ngspice and the kit are needed: a test that needs them fails without them, never skips
    (.ci/run installs what it uses, and names what it cannot)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


needs_ngspice = pytest.mark.usefixtures("tools")


@pytest.fixture(scope="session")
def drawn_layout(tmp_path_factory):
    """The apf layout's drawn products (.mag, apf.gds, layout.json) in a folder of the test run's
    own: copied from build/layout/apf when that holds this design's layout (`napto layout gds`
    ran since the layout's sources last changed), else drawn once here."""
    import json
    from napto import layout
    from napto.faults import _layout_copy
    from napto.keys import design_key
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    src, folder = layout.workdir(), tmp_path_factory.mktemp("drawn")
    try:
        fresh = json.loads((src / "layout.json").read_text()).get("design") == design_key("layout")
    except (OSError, ValueError):
        fresh = False
    if fresh and (src / "apf.gds").is_file():
        _layout_copy(src, folder)
    else:
        layout.gds(folder)
    return folder


@pytest.fixture
def layout_work(drawn_layout, tmp_path):
    """A work folder of the test's own holding a copy of the drawn layout (not redrawn)."""
    from napto.faults import _layout_copy
    work = tmp_path / "build" / "layout" / "apf"
    work.mkdir(parents=True)
    _layout_copy(drawn_layout, work)
    return work


@pytest.fixture(autouse=True, scope="session")
def results_of_the_tests(tmp_path_factory):
    """The test run's results folder (NAPTO_RESULTS), set for every test and the commands it starts."""
    folder = tmp_path_factory.mktemp("results")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv(RESULTS_VARIABLE, str(folder))
        yield folder


# ------------------------------------------------------------------ the guard

def design_results() -> dict:
    """{file: content hash} of the design's results: every results file under the project's
    build/ and the committed reports `napto unmet` reads."""
    files = result_files(BUILD) + sorted(p for p in REPORTS.glob("*.json") if p.is_file())
    return {p: hashlib.sha256(p.read_bytes()).hexdigest() for p in files}


_BEFORE = pytest.StashKey[dict]()


def pytest_configure(config):
    config.stash[_BEFORE] = design_results()


def pytest_sessionfinish(session, exitstatus):
    before = session.config.stash.get(_BEFORE, None)
    if before is None:
        return
    after = design_results()
    changed = sorted({p for p in before.keys() & after.keys() if before[p] != after[p]})
    added, removed = sorted(after.keys() - before.keys()), sorted(before.keys() - after.keys())
    if not (changed or added or removed):
        return
    lines = [f"the tests wrote into the design's results (a test's results belong in "
             f"${RESULTS_VARIABLE}, the test run's own folder; or another napto command wrote there "
             f"while the tests ran):"]
    for what, files in (("changed", changed), ("added", added), ("removed", removed)):
        lines += [f"  {what}: {p.relative_to(BUILD.parent)}" for p in files]
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    if reporter is not None:
        reporter.write_line("")
        for ln in lines:
            reporter.write_line(ln, red=True, bold=True)
    else:
        print("\n".join(lines))
    if session.exitstatus in (pytest.ExitCode.OK, pytest.ExitCode.NO_TESTS_COLLECTED):
        session.exitstatus = pytest.ExitCode.TESTS_FAILED   # an error status already set stays
