import os
import shutil

import pytest

needs_ngspice = pytest.mark.skipif(
    not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
    reason="ngspice and PDK_ROOT are needed")
