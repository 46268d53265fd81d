import os
import shutil

import pytest


@pytest.fixture
def tools():
    """ngspice and the kit are needed: a test that needs them fails without them, never skips
    (.ci/run installs what it uses, and names what it cannot)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


needs_ngspice = pytest.mark.usefixtures("tools")


@pytest.fixture(scope="session")
def drawn_layout(tmp_path_factory):
    """The apf layout's drawn products (.mag, apf.gds, layout.json) in a folder of the session's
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
