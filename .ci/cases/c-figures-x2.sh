#!/usr/bin/env bash
# Case c-figures-x2: a figure reported at twice its value must fail the tests. Each of the case's
# deliberate test bugs (its *.diff: the reported supply current, output noise or THD doubled) is
# applied to a copy of the project, and on that copy the module that holds every figure of the
# apf spec table against independent decks (tests/test_figures_apf.py) must fail a test.
set -uo pipefail
source .ci/lib.sh
each_diff_caught c-figures-x2 "$1" tests/test_figures_apf.py
