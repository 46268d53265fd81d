#!/usr/bin/env bash
# c-met-row-lost: the buffer widened from 900 to 990 um ($1/apf_params_990.spice in place of
# blocks/apf/apf_params.spice, on a copy of the tree). Its supply current at ff passes the idd
# row's 250 uA, a cell the ledger (blocks/apf/met.yaml) holds as met: the schematic's spec at the
# CI corners (short benches) in the copy, then the gate `napto unmet --gate`, which must fail and
# name idd at ff with its figure (not as "not run": the other views are not run in the copy).
set -uo pipefail
source .ci/lib.sh
case_dir=$1
params=$case_dir/apf_params_990.spice
[ -f "$params" ] || { echo "CI: $params is absent"; exit 1; }
d=$(copy_tree) || { echo "CI: no copy of the tree"; exit 1; }
cp "$params" "$d/blocks/apf/apf_params.spice"
echo "c-met-row-lost: $(basename "$params") in place of blocks/apf/apf_params.spice in $d"
check_then_gate "$d" idd
grc=$?
[ $grc -eq 3 ] && exit 1
sed 's/^/    /' "$d/gate.out"
[ $grc -eq 1 ] || { echo "-> CASE c-met-row-lost: the gate exited $grc, not 1 (a lost row)"; exit 1; }
grep -Eq '^ +apf +sch +idd .*[: ,]ff [0-9]' "$d/gate.out" ||
  { echo "-> CASE c-met-row-lost: the gate failed without naming idd at ff with its figure"; exit 1; }
echo "-> case c-met-row-lost: the gate fails, naming idd at ff"
