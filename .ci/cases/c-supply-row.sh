#!/usr/bin/env bash
# c-supply-row: the apf bench fixture drives the supply at 1.1 x vdd_v (the case's diff, on a
# copy); the supply row reads the supply the benches applied (0.99 V) and fails at tt, ss, ff.
set -uo pipefail
source .ci/lib.sh
case_dir=$1
d=$(copy_tree) || exit 2
echo "case c-supply-row: copy $d, fixture's supply at 1.1 x vdd_v"
apply_diff "$d" "$case_dir/fixture-supply.diff" || exit 2
echo "case c-supply-row: napto check --block apf --corners tt,ss,ff --short on the copy (must fail)"
in_copy "$d" "$PY" -m napto check --block apf --corners tt,ss,ff --short > "$d/check.log" 2>&1
rc=$?
grep -E "^supply |^(PASS|FAIL):" "$d/check.log"
if [ $rc -ne 1 ]; then echo "-> CASE c-supply-row: napto check exited $rc, must exit 1 (log $d/check.log)"; exit 1; fi
"$PY" - "$d/build/check/apf_short.json" <<'PY' || exit 1
import json, sys
rep = json.load(open(sys.argv[1]))
row = next(r for r in rep["rows"] if r["id"] == "supply")
bad = []
for lab in ("tt", "ss", "ff"):
    got = row["results"].get(lab, {})
    v = got.get("value")
    print(f"  supply @ {lab}: {v} V, ok={got.get('ok')}")
    if got.get("ok") is not False or v is None or abs(v - 0.99) > 1e-6:
        bad.append(lab)
if bad:
    sys.exit(f"-> CASE c-supply-row: the supply row does not fail with 0.99 V at {', '.join(bad)}")
print("-> case c-supply-row: the supply row fails at tt, ss and ff with 0.99 V, as it must")
PY
rm -rf "$d"
