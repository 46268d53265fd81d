#!/usr/bin/env bash
# c-drc-no-rules: a DRC that checked nothing must not be called clean. Two inputs, each on a copy
# of the project that draws its own layout (`napto layout gds`):
#   1. the case's deliberate test bug (klayout-no-rule-groups.diff: the KLayout run of the kit's
#      deck loses its feol, beol and offgrid switches, so the deck runs no rule): `napto layout
#      drc` must exit non-zero with the line "DRC (KLayout) did not run";
#   2. the drawn layout's apf.mag removed, its GDS kept (Magic then makes an empty cell and checks
#      that): `napto layout drc` must exit non-zero with the line "DRC (Magic) did not run".
# Neither may leave a verdict saying clean.
set -uo pipefail
source .ci/lib.sh
case_dir=$1
diff=$case_dir/klayout-no-rule-groups.diff
[ -f "$diff" ] || { echo "CI: $diff is absent"; exit 1; }

# drc_fails COPY WORDS: the copy's DRC must exit non-zero, print the line WORDS and leave no clean verdict
drc_fails() {
  local d=$1 words=$2 out r verdict
  out=$(in_copy "$d" "$PY" -m napto layout drc 2>&1); r=$?
  printf '%s\n' "$out" | sed 's/^/    /'
  verdict=$(in_copy "$d" "$PY" - <<'PYEOF'
import json
from napto import layout
p = layout.verdict_folder(layout.workdir()) / "drc.json"
print("says clean" if p.is_file() and json.loads(p.read_text()).get("clean") is True else "no clean verdict")
PYEOF
)
  if [ $r -eq 0 ]; then echo "   exit 0: the DRC was called clean"; return 0; fi
  if ! grep -q "$words" <<<"$out"; then echo "   exit $r without the line '$words'"; return 0; fi
  if [ "$verdict" != "no clean verdict" ]; then echo "   exit $r, but drc.json $verdict"; return 0; fi
  return 1
}

rc=0
d=$(copy_tree) || { echo "CI: no copy of the tree"; exit 1; }
apply_diff "$d" "$diff" || exit 1
echo "c-drc-no-rules: $(basename "$diff") applied to $d; napto layout gds, then napto layout drc must fail"
in_copy "$d" "$PY" -m napto layout gds > "$d/gds.out" 2>&1 || { cat "$d/gds.out"; echo "CI: the copy's layout was not drawn"; exit 1; }
must_fail "klayout-no-rule-groups" drc_fails "$d" "DRC (KLayout) did not run" || rc=1

d=$(copy_tree) || { echo "CI: no copy of the tree"; exit 1; }
echo "c-drc-no-rules: the drawn layout's apf.mag removed in $d (GDS kept); napto layout drc must fail"
in_copy "$d" "$PY" -m napto layout gds > "$d/gds.out" 2>&1 || { cat "$d/gds.out"; echo "CI: the copy's layout was not drawn"; exit 1; }
rm -f "$d/build/layout/apf/apf.mag"
[ -f "$d/build/layout/apf/apf.gds" ] || { echo "CI: the copy's GDS is absent"; exit 1; }
must_fail "apf.mag-removed" drc_fails "$d" "DRC (Magic) did not run" || rc=1
exit $rc
