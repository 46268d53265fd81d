#!/usr/bin/env bash
# c-stale-full-reports: a cell of the full corner set that the ledger holds, lost by a design
# change, must fail the gate. On a copy of the project, the case's design change
# (r-unit-shorter.diff: the R1/R2 unit length 8.5 -> 6.5 um) with the committed full reports as
# they are (made on the design before it): the schematic's spec at the CI corners (short benches),
# then `napto unmet --gate --block apf`, which must exit 1 and name the schematic's thd at fs,
# lost with a figure or not judged (the report that holds it was made on another design).
set -uo pipefail
source .ci/lib.sh
case_dir=$1
diff=$case_dir/r-unit-shorter.diff
[ -f "$diff" ] || { echo "CI: $diff is absent"; exit 1; }
d=$(copy_tree) || { echo "CI: no copy of the tree"; exit 1; }
apply_diff "$d" "$diff" || exit 1
echo "c-stale-full-reports: $(basename "$diff") applied to $d"
check_then_gate "$d" thd
grc=$?
[ $grc -eq 3 ] && exit 1
grep -E '^ +apf +sch +thd |^met at' "$d/gate.out" | cut -c1-400 | sed 's/^/    /'
[ $grc -eq 1 ] || { sed 's/^/    /' "$d/gate.out"; echo "-> CASE c-stale-full-reports: the gate exited $grc, not 1"; exit 1; }
grep -Eq '^ +apf +sch +thd .*[:;,] (not judged, [^:]*: ([^;]*, )?)?fs \[full\]' "$d/gate.out" ||
  { echo "-> CASE c-stale-full-reports: the gate failed without naming the schematic's thd at fs"; exit 1; }
echo "-> case c-stale-full-reports: the gate fails, naming thd at fs (held by the full reports)"
