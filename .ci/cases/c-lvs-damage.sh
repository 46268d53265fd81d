#!/usr/bin/env bash
# c-lvs-damage: LVS alone must fail two damaged copies of the schematic netlist and pass a third.
# For each edit of the case's edits.yaml: a copy of the project with the edit applied to
# blocks/apf/apf.spice (its find must match exactly once) and this checkout's drawn layout
# (build/layout/apf, from the status block: not redrawn) in the copy's build/layout/apf; then
# `napto layout lvs` in the copy. vcr_w_plus_2pct must fail on property errors (past the kit
# setup's 1 % tolerance), ports_in_vc_swapped on pins (out of the layout's order), and
# vcr_w_plus_0p5pct must pass (inside the tolerance).
set -uo pipefail
source .ci/lib.sh
case_dir=$1
t0=$(date +%s)
W=build/layout/apf
[ -f "$W/apf.gds" ] && [ -f "$W/layout.json" ] ||
  { echo "c-lvs-damage: no drawn layout in $W (napto layout gds first)"; exit 1; }
names=$("$PY" -c 'import sys, yaml; print(" ".join(yaml.safe_load(open(sys.argv[1]))))' "$case_dir/edits.yaml") ||
  { echo "c-lvs-damage: $case_dir/edits.yaml does not read"; exit 1; }
echo "c-lvs-damage: edits $names, each on a copy, judged by LVS of the drawn layout alone"
rc=0
for name in $names; do
  case $name in
    vcr_w_plus_2pct)     want="fail"; term="property_errors=True" ;;
    ports_in_vc_swapped) want="fail"; term="pin_mismatch=True" ;;
    vcr_w_plus_0p5pct)   want="pass"; term="LVS clean" ;;
    *) echo "-> CASE $name: not an edit this case knows (its README names three)"; rc=1; continue ;;
  esac
  d=$(copy_tree) || { echo "-> CASE $name: no copy"; rc=1; continue; }
  "$PY" - "$case_dir/edits.yaml" "$name" "$d/blocks/apf/apf.spice" <<'PYEOF' || { rc=1; rm -rf "$d"; continue; }
import sys, yaml
from pathlib import Path
edits, name, path = sys.argv[1], sys.argv[2], Path(sys.argv[3])
text = path.read_text()
for find, replace in yaml.safe_load(open(edits))[name]:
    if text.count(find) != 1:
        sys.exit(f"-> CASE {name}: '{find}' occurs {text.count(find)} times in apf.spice, not once")
    text = text.replace(find, replace)
path.write_text(text)
PYEOF
  mkdir -p "$d/$W"
  cp "$W"/*.mag "$W/apf.gds" "$W/layout.json" "$d/$W/"
  out=$(in_copy "$d" "$PY" -m napto layout lvs 2>&1); r=$?
  # the copy stays under build/ci/copies (its report named above); .ci/run clears build/ci
  printf '%s\n' "$out" | sed -n '1,4p' | sed 's/^/    /'
  if [ $want = pass ]; then
    if [ $r -eq 0 ] && grep -q "$term" <<<"$out"; then echo "-> case $name: passed as it must"
    else echo "-> CASE $name: exit $r, but must pass (inside the setup's tolerance)"; rc=1; fi
  else
    if [ $r -eq 1 ] && grep -q "$term" <<<"$out"; then echo "-> case $name: failed as it must (exit 1, $term)"
    elif [ $r -eq 0 ]; then echo "-> CASE $name: passed, but must fail ($term)"; rc=1
    else echo "-> CASE $name: exit $r without $term: not failed by LVS for its reason"; rc=1; fi
  fi
done
echo "c-lvs-damage took $(( $(date +%s) - t0 )) s"
exit $rc
