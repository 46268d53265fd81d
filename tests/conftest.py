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
