#!/usr/bin/env bash
# Case c-agree-figures-x2: the agreement's figures at half their value must fail the tests. Each of
# the case's deliberate test bugs (its *.diff: `napto agree` reporting the Verilog-A view's gain and
# phase errors halved) is applied to a copy of the project, and on that copy the module that holds
# every figure of the agreement against independent decks (tests/test_figures_agree.py) must fail
# a test. Only that module runs on the copy (the whole suite runs once, on this checkout).
set -uo pipefail
source .ci/lib.sh
t0=$(date +%s)
each_diff_caught c-agree-figures-x2 "$1" tests/test_figures_agree.py
rc=$?
echo "c-agree-figures-x2 took $(( $(date +%s) - t0 )) s"
exit $rc
