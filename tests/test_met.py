"""The ledger of what is met and the gate that holds it (`napto unmet --gate`).

Synthetic results written by the checks' own writers (tests/synthetic.py) in a folder of the
test's, every figure just inside its limit; the ledger made from them by `--add-met`'s code, so it
holds every cell. One cell of it just past its limit now (each side of a two-sided row, a min row,
a max row; this run's or the committed full reports'; a spec row, an agreement quantity, a
Monte-Carlo row) fails the gate, alone among all the others passing, and the same cell just
inside passes; a cell whose result is absent fails; a row the ledger does not hold stays in the
unmet list and does not trip the gate. The committed ledger is held against the committed
full reports, and .ci/run's gate line against a planted loss."""
import json
import os
import re
import subprocess
import sys

import pytest

from napto import check, met, unmet
from napto.errors import NaptoError
from napto.pdk import REPO
from synthetic import (figure, grid, spec_of, inside, labels, mc_rows, row, sides, write_agree, write_checks,
                       write_everything, write_full, write_mc)

BLOCKS = ["apf", "osc"]
MC = spec_of("apf")["conditions"]["mc"]


@pytest.fixture
def world(tmp_path):
    """(build, reports, ledgers): every result just inside, and the ledger of all its cells."""
    build, reports, ledgers = tmp_path / "build", tmp_path / "reports", tmp_path / "blocks"
    write_everything(build, reports)
    cells = judged(build, reports)
    assert cells and all(c.ok for c in cells)
    assert met.add(cells, BLOCKS, ledgers)
    return build, reports, ledgers


def judged(build, reports):
    cells = []
    unmet.judged(build, reports, BLOCKS, cells)
    return cells


def lost(world):
    build, reports, ledgers = world
    return met.lost(judged(build, reports), {b: met.load(b, ledgers) for b in BLOCKS})


def keys(got):
    return [k for k, _ in got]


def test_everything_held_passes(world):
    assert lost(world) == []
    text = met.render([], {b: met.load(b, world[2]) for b in BLOCKS}, world[2])
    assert text.startswith("met at the last landing, missed now: none")


# one cell just past and just inside: each side of a two-sided row (gain_level), a min row
# (fp_high), a max row (idd), a two-sided row whose limit is one value (supply), the
# oscillator's min row (amplitude)
PLANTS = [("apf", "gain_level"), ("apf", "fp_high"), ("apf", "idd"), ("apf", "supply"), ("osc", "amplitude")]


def plant_sides():
    for block, rid in PLANTS:
        for side, ok, past in sides(row(block, rid)):
            yield pytest.param(block, rid, ok, past, id=f"{block}-{rid}-{side}")


@pytest.mark.parametrize("block,rid,ok,past", list(plant_sides()))
def test_one_ci_cell_just_past_fails_just_inside_passes(world, block, rid, ok, past):
    build, reports, ledgers = world
    r = row(block, rid)
    write_checks(build, {(block, "sch", "ff"): {rid: figure(block, r, True, past)}})
    got = lost(world)
    assert keys(got) == [(block, "sch", rid, "ci", "ff")]
    (_, bad), = got
    assert [c.label for c in bad] == ["ff"] and f"{past:.4g}" in bad[0].fig
    text = met.render(got, {b: met.load(b, ledgers) for b in BLOCKS}, ledgers)
    line, = [ln for ln in text.splitlines() if re.match(rf"\s+{block}\s+sch\s+{rid}\s", ln)]
    assert re.search(rf"\bff {re.escape(f'{past:.4g}')}\b", line)
    write_checks(build, {(block, "sch", "ff"): {rid: figure(block, r, True, ok)}})
    assert lost(world) == []


@pytest.mark.parametrize("block,rid,ok,past", list(plant_sides())[:3])
def test_one_full_condition_alone_among_many_fails(world, block, rid, ok, past):
    """One condition that only the committed full reports hold, just past, every other cell of
    the ledger (all conditions, views, rows, sources) met: that cell alone is lost."""
    build, reports, ledgers = world
    r = row(block, rid)
    lab = next(x for x in labels(block, "corners_full") if x not in labels(block, "corners_ci") and "V" not in x)
    write_full(reports, {(block, "pex", lab): {rid: figure(block, r, False, past)}})
    assert keys(lost(world)) == [(block, "pex", rid, "full", lab)]
    assert len(met.held_keys({b: met.load(b, ledgers) for b in BLOCKS})) > 100
    write_full(reports, {(block, "pex", lab): {rid: figure(block, r, False, ok)}})
    assert lost(world) == []


def test_a_cell_judged_in_two_files_is_lost_when_one_misses_it(world):
    """This run's check with short and with full benches: both judge the CI cells; one file
    missing a cell the other meets loses it."""
    build, _, _ = world
    write_checks(build, short=False)
    assert lost(world) == []
    r = row("apf", "idd")
    write_checks(build, {("apf", "sch", "ff"): {"idd": figure("apf", r, False, sides(r)[0][2])}}, short=False)
    got = lost(world)
    assert keys(got) == [("apf", "sch", "idd", "ci", "ff")] and [c.label for c in got[0][1]] == ["ff [full benches]"]


def test_one_vc_of_a_per_vc_row_fails_the_cell(world):
    build, _, _ = world
    r = row("apf", "noise")
    pv = figure("apf", r, True)
    vc = grid("apf", True)[3]
    pv[vc] = sides(r)[0][2]
    write_checks(build, {("apf", "pex", "tt"): {"noise": pv}})
    assert keys(lost(world)) == [("apf", "pex", "noise", "ci", "tt")]


def test_agreement_and_monte_carlo_rows_are_held(world):
    build, reports, _ = world
    from synthetic import agree_limits
    L = agree_limits()["va_gain_error"]
    write_agree(reports, short=False, committed=True, worst={("va_gain_error", "ss"): L["max"] * (1 + 1e-6)})
    assert keys(lost(world)) == [("apf", f"{v} agree", "va_gain_error", "full", "ss") for v in check.VIEWS["apf"]]
    write_agree(reports, short=False, committed=True, worst={("va_gain_error", "ss"): L["max"] * (1 - 1e-6)})
    assert lost(world) == []
    gl = row("apf", "gain_level")
    runs = [inside(gl)] * (MC["runs"] - 1) + [sides(gl)[1][2]]     # one run just past the max
    write_mc(build, mc_rows({"gain_level": runs}))
    assert keys(lost(world)) == [("apf", "sch mc", "gain_level", unmet.CI, MC["corner"])]
    write_mc(build, mc_rows({"gain_level": [inside(gl)] * MC["runs"]}))
    assert lost(world) == []
    write_mc(build, mc_rows(), seed=MC["seed"] + 1)                # not the spec's run: every row lost
    assert {k[2] for k in keys(lost(world))} == set(MC["rows"])


def test_a_cell_whose_result_is_absent_is_lost(world):
    build, reports, _ = world
    write_checks(build, only=["tt", "ss"])                         # this run without ff
    got = keys(lost(world))
    assert got and {k[4] for k in got} == {"ff"} and {k[3] for k in got} == {"ci"}
    assert {(k[0], k[1]) for k in got} == {("apf", "sch"), ("apf", "pex"), ("osc", "sch")}
    write_checks(build)
    (build / "mc" / "apf_mc.json").unlink()                        # no Monte Carlo
    assert {k[1:3] for k in keys(lost(world))} == {("sch mc", r) for r in MC["rows"]}
    write_mc(build)
    (reports / "osc_full.json").unlink()                           # a committed report gone
    got = lost(world)
    assert {(k[0], k[1], k[3]) for k in keys(got)} == {("osc", "sch", "full")}
    assert all(bad == [] for _, bad in got)
    text = met.render(got, {b: met.load(b, world[2]) for b in BLOCKS}, world[2])
    assert "tt [full] not run" in text


def another_design(path):
    """The results file *path* as if made on another design (a design key not today's)."""
    path.write_text(json.dumps({**json.loads(path.read_text()), "design": "0123456789ab"}))


@pytest.mark.parametrize("name,block,views", [
    ("apf_full.json", "apf", {"sch"}), ("apf_pex_full.json", "apf", {"pex"}), ("osc_full.json", "osc", {"sch"}),
    ("agree_apf_sch_full.json", "apf", {"sch agree"}),
    ("agree_osc_pex_full.json", "osc", {"pex agree", "pex sections"})])   # the sections' rows ride on it
def test_a_full_report_of_another_design_judges_none_of_its_cells(world, name, block, views):
    """One committed full report made on another design, every figure in it met and every other
    report of today's design: each cell the ledger holds from that report alone is lost, as not
    judged (naming the report), and nothing else is; the report of today's design passes."""
    build, reports, ledgers = world
    assert lost(world) == []
    another_design(reports / name)
    got = lost(world)
    held = met.held_keys({b: met.load(b, ledgers) for b in BLOCKS})
    want = [k for k in held if k[0] == block and k[1] in views and k[3] == "full"]
    assert want and keys(got) == want
    assert all(bad and all(c.stale.endswith(name) for c in bad) for _, bad in got)
    text = met.render(got, {b: met.load(b, ledgers) for b in BLOCKS}, ledgers)
    assert "not judged, " in text and f"{name} made on another design" in text
    assert "not run" not in text
    write_full(reports) if "agree" not in name else write_agree(reports, short=False, committed=True)
    assert lost(world) == []


def test_a_held_cell_of_another_design_is_lost_even_where_its_figure_is_met_or_missed(world):
    """The shared case's shape: the schematic's thd held at fs [full]. With the report of another
    design, met or missed there, the cell is not judged (never "met", never a figure of another
    design); with today's design's report just past, it is lost with its figure."""
    build, reports, ledgers = world
    r = row("apf", "thd")
    fs = next(x for x in labels("apf", "corners_full") if x == "fs")
    past = sides(r)[0][2]
    for value in (inside(r), past):
        write_full(reports, {("apf", "sch", fs): {"thd": figure("apf", r, False, value)}})
        another_design(reports / "apf_full.json")
        (key, bad), = [x for x in lost(world) if x[0][2:] == ("thd", "full", fs)]
        assert bad and all(c.stale for c in bad)
        line, = [ln for ln in met.render(lost(world), {b: met.load(b, ledgers) for b in BLOCKS}, ledgers).splitlines()
                 if re.match(r"\s+apf\s+sch\s+thd\s", ln)]
        assert re.search(r"not judged, \S*apf_full\.json made on another design: .*\bfs \[full\]", line), line
    write_full(reports, {("apf", "sch", fs): {"thd": figure("apf", r, False, past)}})
    (key, bad), = lost(world)
    assert key[2:] == ("thd", "full", fs) and not bad[0].stale and f"{past:.4g}" in bad[0].fig


def test_a_ci_cell_is_judged_by_the_results_of_todays_design_alone(world):
    """This run's check with short benches of today's design and with full benches of another:
    the short one judges (met: held); the short one of another design too: lost as not judged."""
    build, _, _ = world
    write_checks(build, short=False)
    another_design(build / "check" / "apf.json")
    assert lost(world) == []
    another_design(build / "check" / "apf_short.json")
    got = lost(world)
    assert got and {(k[0], k[1], k[3]) for k in keys(got)} == {("apf", "sch", "ci")}
    assert all(bad and all(c.stale for c in bad) for _, bad in got)


def test_cells_of_another_design_are_not_added_to_the_ledger(world):
    build, reports, ledgers = world
    led = met.load("apf", ledgers)
    led[("sch", "thd", "full")].remove("fs")
    met.write("apf", led, {}, ledgers)
    another_design(reports / "apf_full.json")
    assert ("apf", "sch", "thd", "full", "fs") not in met.add(judged(build, reports), BLOCKS, ledgers)
    write_full(reports)
    assert ("apf", "sch", "thd", "full", "fs") in met.add(judged(build, reports), BLOCKS, ledgers)


def test_a_row_never_met_stays_in_the_list_and_does_not_trip_the_gate(world):
    """A row the ledger does not hold (never met) failing now: the gate passes; the unmet list
    has it."""
    build, reports, ledgers = world
    led = met.load("apf", ledgers)
    for k in [k for k in led if k[:2] == ("sch", "idd")]:
        del led[k]
    met.write("apf", led, {}, ledgers)
    r = row("apf", "idd")
    write_checks(build, {("apf", "sch", "ff"): {"idd": figure("apf", r, True, sides(r)[0][2])}})
    assert lost(world) == []
    entries, _ = unmet.collect(build, reports)
    assert [e.fails[0][0] for e in entries if not e.missing and (e.block, e.view, e.row) == ("apf", "sch", "idd")] == ["ff"]


def test_add_only_adds(world):
    """A cell missed now stays in the ledger when cells are added; a cell met now is added; a
    cell of this run made on another design is not."""
    build, reports, ledgers = world
    led = met.load("apf", ledgers)
    led[("sch", "idd", "ci")].remove("ff")
    led[("sch", "idd", "ci")].append("zz")                          # a condition no result names
    met.write("apf", led, {}, ledgers)
    before = met.load("apf", ledgers)
    r = row("apf", "fp_high")
    write_checks(build, {("apf", "sch", "tt"): {"fp_high": figure("apf", r, True, sides(r)[0][2])}})
    added = met.add(judged(build, reports), BLOCKS, ledgers)
    assert added == [("apf", "sch", "idd", "ci", "ff")]
    now = met.load("apf", ledgers)
    assert all(set(c) <= set(now[k]) for k, c in before.items())
    assert "zz" in now[("sch", "idd", "ci")] and "tt" in now[("sch", "fp_high", "ci")]
    # this run's results made on another design add nothing
    led = met.load("apf", ledgers)
    led[("sch", "area", "ci")].remove("tt")
    met.write("apf", led, {}, ledgers)
    path = build / "check" / "apf_short.json"
    path.write_text(json.dumps({**json.loads(path.read_text()), "design": "0123456789ab"}))
    assert ("apf", "sch", "area", "ci", "tt") not in met.add(judged(build, reports), BLOCKS, ledgers)


@pytest.mark.parametrize("text", ["sch: [tt]", "sch:\n  idd:\n    nightly: [tt]", "sch:\n  idd:\n    ci: tt",
                                  "sch:\n  idd:\n    ci: [tt, tt]", "sch: {idd: {ci: [tt]"])
def test_a_ledger_not_of_its_form_is_an_error(tmp_path, text):
    (tmp_path / "apf").mkdir()
    (tmp_path / "apf" / "met.yaml").write_text(text)
    with pytest.raises(NaptoError, match="met.yaml"):
        met.load("apf", tmp_path)


# ------------------------------------------------------------------ the committed ledger

def test_the_ledger_is_not_behind_the_committed_reports(tmp_path):
    """Every cell met in the committed full reports (docs/reports/*_full.json: check, agreement,
    the oscillator with extracted sections) at a condition the spec names is in the ledger, so a
    report regenerated on a worse design cannot move what is held without an edit that shows."""
    cells = []
    (tmp_path / "build").mkdir()
    unmet.judged(tmp_path / "build", check.REPORTS, BLOCKS, cells)
    full = [c for c in cells if c.source == unmet.FULL]
    assert len(full) > 300
    held = set(met.held_keys({b: met.load(b) for b in BLOCKS}))
    behind = [c.key for c in full if c.ok and c.key not in held]
    assert not behind, ("the ledger (blocks/<block>/met.yaml) lacks cells the committed reports meet: "
                        "run `make ledger`, which adds:\n" +
                        "\n".join(f"  {b}: {v} / {r} / {s}: {c}" for b, v, r, s, c in behind))
    # and every full cell the ledger holds is met in them, made on today's design (else CI's gate
    # fails today: a report of another design judges nothing; `make check-full` makes them again)
    other = sorted({c.stale for c in full if c.stale})
    assert not other, f"committed reports made on another design (run `make check-full`): {', '.join(other)}"
    by = {}
    for c in full:
        by.setdefault(c.key, []).append(c.ok)
    assert [k for k in held if k[3] == unmet.FULL and not all(by.get(k, [False]))] == []


def ci_gate_line():
    """The gate line of .ci/run that runs `napto unmet --gate`, and the shell functions it uses."""
    text = (REPO / ".ci" / "run").read_text()
    line, = [ln for ln in text.splitlines() if re.match(r'^gate ".*" \$N unmet\b.*--gate', ln)]
    funcs = "\n".join(re.search(rf"^{f}\(\) \{{.*?^\}}$", text, re.M | re.S).group(0) if f == "gate" else
                      re.search(rf"^{f}\(\) .*$", text, re.M).group(0) for f in ("add", "gate"))
    assert text.index("$N unmet > ") < text.index(line), "the gate runs after the unmet list is built"
    return line, funcs


def run_ci_gate(build):
    line, funcs = ci_gate_line()
    script = "\n".join([f'N="{sys.executable} -m napto"', 'SUMMARY=""', "fail=0", funcs,
                        f"{line} --results {build}", 'echo "fail=$fail"'])
    env = {**os.environ, "MPLBACKEND": "Agg"}
    return subprocess.run(["bash", "-c", script], capture_output=True, text=True, cwd=REPO, env=env,
                          stdin=subprocess.DEVNULL)


def test_ci_runs_the_gate_and_fails_on_a_lost_cell(tmp_path):
    """.ci/run's own gate line (its `gate` function, the command as written) on this run's
    results just inside everywhere, with the committed reports and ledger: CI passes; the
    schematic's idd just past its limit at ff: CI fails, naming the row and the condition."""
    build = tmp_path / "build"
    write_everything(build, tmp_path / "reports")
    p = run_ci_gate(build)
    assert p.stdout.rstrip().endswith("fail=0"), p.stdout + p.stderr
    assert "met at the last landing, missed now: none" in p.stdout
    r = row("apf", "idd")
    past = sides(r)[0][2]
    write_checks(build, {("apf", "sch", "ff"): {"idd": figure("apf", r, True, past)}})
    p = run_ci_gate(build)
    assert p.stdout.rstrip().endswith("fail=1") and "GATE FAILED" in p.stdout, p.stdout + p.stderr
    assert re.search(rf"^\s+apf\s+sch\s+idd\s.*\bff {past:.4g}\b", p.stdout, re.M), p.stdout


def test_cli_gate_exit_and_bad_input(tmp_path):
    """`napto unmet --gate`: 2 and one line on bad input; --gate with --add-met is bad input."""
    env = {**os.environ, "MPLBACKEND": "Agg"}
    for args, words in ((["--gate", "--add-met"], "two uses"), (["--gate", "--block", "nope"], "unknown block")):
        p = subprocess.run([sys.executable, "-m", "napto", "unmet", *args], capture_output=True, text=True,
                           cwd=REPO, env=env, stdin=subprocess.DEVNULL)
        assert p.returncode == 2 and p.stderr.count("\n") == 1 and words in p.stderr, p.stderr
