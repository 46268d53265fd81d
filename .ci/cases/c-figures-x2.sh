#!/usr/bin/env bash
# Case c-figures-x2: a figure reported at twice its value must fail the tests. Each of the case's
# deliberate test bugs (its *.diff: the reported supply current, output noise or THD doubled) is
# applied to a copy of the project, and on that copy the module that holds every figure of the
# apf spec table against independent decks (tests/test_figures_apf.py) must fail a test.
set -uo pipefail
source .ci/lib.sh
case_dir=$1

# pytest on the copy: exit 1 (a test failed) is the catch; 0 (all passed) or an error (collection,
# usage: 2..5) is not, and says so
figures_fail() {
  in_copy "$1" "$PY" -m pytest -q -x tests/test_figures_apf.py
  local rc=$?
  case $rc in
    0) return 0 ;;
    1) return 1 ;;
    *) echo "pytest ended with exit $rc: an error, not a figure caught"; return 0 ;;
  esac
}

shopt -s nullglob
diffs=("$case_dir"/*.diff)
[ ${#diffs[@]} -gt 0 ] || { echo "case c-figures-x2: no deliberate bug (*.diff) in $case_dir"; exit 1; }
rc=0
for diff in "${diffs[@]}"; do
  name=$(basename "$diff" .diff)
  d=$(copy_tree) || { echo "case c-figures-x2: the copy of the project could not be made"; exit 1; }
  echo "case c-figures-x2: $name applied to $d; tests/test_figures_apf.py must fail there"
  apply_diff "$d" "$diff" || { rc=1; continue; }
  must_fail "$name" figures_fail "$d" || rc=1
done
exit $rc
