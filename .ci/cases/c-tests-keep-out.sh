#!/usr/bin/env bash
# c-tests-keep-out: in this checkout, the unmet list taken before and after a test that plants a
# failing agreement (tests/test_agree.py -k not_an_all_pass: VC 0.8 V made "not an all-pass") is
# the same: the test writes its results to the test run's own folder, never into the results
# the list reads. $1: the case's folder (its README states the commands and the answer).
set -uo pipefail
source .ci/lib.sh
case_dir=${1:?usage: c-tests-keep-out.sh CASE_FOLDER}
[ -f "$case_dir/README.md" ] || { echo "case: no README.md in $case_dir"; exit 2; }
N=.venv/bin/napto
out=build/ci/cases/c-tests-keep-out
rm -rf "$out" && mkdir -p "$out"
t0=$(date +%s)

# 1. the agreement at tt (schematic, short): the status block's result is reused when it is there
#    and current (made on today's design, short, at tt, for the section and the oscillator)
if "$PY" - <<'PYEOF'
import json, sys
from napto.agree import outputs
from napto.keys import design_key
try:
    got = [json.loads(outputs(name, "sch")[0].read_text()) for name in ("apf", "osc")]
except (OSError, ValueError):
    sys.exit(1)
key = design_key("agree")
sys.exit(0 if all(d.get("design") == key and d.get("short") is True and "tt" in (d.get("rows") or {})
                  for d in got) else 1)
PYEOF
then
  echo "case: napto agree --corners tt --view sch --short: this design's result is there (reused)"
else
  echo "case: napto agree --corners tt --view sch --short"
  $N agree --corners tt --view sch --short > "$out/agree.txt" 2>&1
  rc=$?
  if [ $rc -gt 1 ] || grep -q '^Traceback' "$out/agree.txt"; then
    tail -n 20 "$out/agree.txt"; echo "case: napto agree failed (exit $rc)"; exit 1
  fi
  echo "  exit $rc"
fi

# 2. the list, the planted test, the list again
unmet() {
  $N unmet > "$1" 2>&1
  local rc=$?
  if [ $rc -gt 1 ] || grep -q '^Traceback' "$1"; then
    cat "$1"; echo "case: napto unmet failed (exit $rc)"; return 1
  fi
  echo "  $(head -n 1 "$1")"
}
echo "case: napto unmet (before the test)"
unmet "$out/unmet_before.txt" || exit 1
echo "case: python -m pytest -q tests/test_agree.py -k not_an_all_pass"
"$PY" -m pytest -q tests/test_agree.py -k not_an_all_pass > "$out/pytest.txt" 2>&1
prc=$?
grep -v '^\s*$' "$out/pytest.txt" | tail -n 1 | sed 's/^/  /'
echo "case: napto unmet (after the test)"
unmet "$out/unmet_after.txt" || exit 1

ok=0
if ! diff -u "$out/unmet_before.txt" "$out/unmet_after.txt" > "$out/unmet_diff.txt"; then
  echo "case: the unmet list after the test differs from the one before it:"
  sed 's/^/  /' "$out/unmet_diff.txt"
  ok=1
fi
if [ $prc -ne 0 ]; then
  cat "$out/pytest.txt"; echo "case: the test run failed (exit $prc)"; ok=1
fi
[ $ok -eq 0 ] && echo "case: the same list before and after the test ($(( $(date +%s) - t0 )) s)"
exit $ok
