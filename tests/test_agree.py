"""`napto agree` passes on the real design at tt, and fails when it should."""
import subprocess
import sys

import pytest

from conftest import needs_ngspice
from napto.agree import run_agree
from napto.errors import NaptoError
from napto.pdk import BUILD, REPO
from napto.veriloga import compile_va


@needs_ngspice
def test_real_design_agrees_at_tt():
    assert run_agree("tt", "sch", short=True, quiet=True) == 0
    assert (BUILD / "agree" / "apf_tt.png").stat().st_size > 1000


@needs_ngspice
def test_model_with_wrong_capacitance_fails():
    assert run_agree("tt", "sch", short=True, model_scale={"C": 1.1}, quiet=True) == 1


@needs_ngspice
def test_veriloga_with_wrong_ro_fails():
    assert run_agree("tt", "sch", short=True, va_scale={"ro": 3.0}, quiet=True) == 1


def test_openvaf_error_is_one_line(tmp_path):
    bad = tmp_path / "bad.va"
    bad.write_text('`include "disciplines.vams"\nmodule bad(a); inout a; electrical a;\n'
                   'analog begin I(a) <+ undefined_thing; end\nendmodule\n')
    with pytest.raises(NaptoError, match="OpenVAF could not compile bad.va"):
        compile_va(bad)


@pytest.mark.parametrize("args,words", [
    (["--view", "layout"], "unknown view"),
    (["--corners", "qq"], "unknown corner"),
])
def test_bad_input(args, words):
    p = subprocess.run([sys.executable, "-m", "napto", "agree", *args], capture_output=True,
                       text=True, cwd=REPO, timeout=120)
    assert p.returncode == 2 and words in p.stderr and "Traceback" not in p.stderr
