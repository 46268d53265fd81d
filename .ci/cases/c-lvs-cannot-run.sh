#!/usr/bin/env bash
# c-lvs-cannot-run: an LVS whose tool did not run must not pass. In this checkout's
# build/layout/apf (drawn by the status block): the real netgen gives a clean LVS; then, with each
# stand-in of the case as `netgen` first on PATH, `napto layout lvs` must exit non-zero with a line
# saying LVS did not run, and leave no verdict saying clean (the report of the real run is no
# evidence). The LVS gate after the cases runs the real netgen again.
set -uo pipefail
source .ci/lib.sh
case_dir=$1
t0=$(date +%s)
N=.venv/bin/napto
W=build/layout/apf
[ -f "$W/apf.gds" ] || { echo "c-lvs-cannot-run: no layout in $W (napto layout gds first)"; exit 1; }
echo "c-lvs-cannot-run: the real netgen (must be clean), then netgen.crash and netgen.silent as netgen"
$N layout lvs || { echo "-> CASE c-lvs-cannot-run: the real LVS is not clean, nothing to hold the stand-ins against"; exit 1; }
mkdir -p build/ci
rc=0
for s in netgen.crash netgen.silent; do
  [ -f "$case_dir/$s" ] || { echo "-> CASE c-lvs-cannot-run: $case_dir/$s is absent"; rc=1; continue; }
  d=$(mktemp -d "$PWD/build/ci/netgen-standin.XXXXXX")
  cp "$case_dir/$s" "$d/netgen" && chmod +x "$d/netgen"
  out=$(PATH="$d:$PATH" $N layout lvs 2>&1); r=$?
  rm -rf "$d"
  printf '%s\n' "$out" | sed 's/^/    /'
  verdict=$("$PY" - "$W/lvs.json" <<'PYEOF'
import json, sys
from pathlib import Path
p = Path(sys.argv[1])
print("says clean" if p.is_file() and json.loads(p.read_text()).get("clean") is True else "no clean verdict")
PYEOF
)
  if [ $r -eq 0 ]; then echo "-> CASE $s: exit 0, but LVS did not run: must fail"; rc=1
  elif ! grep -q "LVS did not run" <<<"$out"; then echo "-> CASE $s: exit $r, but no line saying LVS did not run"; rc=1
  elif [ "$verdict" != "no clean verdict" ]; then echo "-> CASE $s: $W/lvs.json $verdict"; rc=1
  else echo "-> case $s: failed as it must (exit $r, LVS did not run, $verdict)"; fi
done
echo "c-lvs-cannot-run took $(( $(date +%s) - t0 )) s"
exit $rc
