"""`napto check --short` prints every row with a measured number at tt, ss and ff.

Exit 0 means every row passes, 1 means some row fails (the state of the design is
reported, see docs/hand-analysis.md), 2 would be an error: only 0 and 1 are accepted.
"""
import re
import subprocess
import sys

from conftest import needs_ngspice
from napto.blocks import apf
from napto.pdk import REPO


@needs_ngspice
def test_check_short_prints_every_row_at_three_corners():
    p = subprocess.run([sys.executable, "-m", "napto", "check", "--block", "apf",
                        "--corners", "tt,ss,ff", "--short"], capture_output=True, text=True,
                       cwd=REPO)
    print(p.stdout)
    assert p.returncode in (0, 1), p.stderr
    lines = p.stdout.splitlines()
    head = next(ln for ln in lines if ln.startswith("row "))
    assert all(c in head.split() for c in ("tt", "ss", "ff", "brief", "limit", "margin"))
    for row in apf.load_spec()["rows"]:
        ln = next(ln for ln in lines if ln.startswith(row["id"] + " "))
        if row["corners"] == "mc":          # the Monte Carlo's row: named, judged by napto mc
            assert ln.rstrip().endswith("napto mc") and "n/a" in ln, ln
            continue
        assert "FAILED" not in ln, ln
        nums = re.findall(r"(?<![\w.])-?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?= |$| !)", ln.split(row["unit"], 1)[1])
        assert len(nums) >= 3, ln
        assert ln.rstrip().endswith(("pass", "FAIL"))
    assert re.search(r"^(PASS|FAIL): apf", p.stdout, re.M)
