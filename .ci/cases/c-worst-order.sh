#!/usr/bin/env bash
# Case c-worst-order: a reported worst figure is the worst, in either order of its inputs.
# 1. On copies of the project, the deliberate test bugs: the unmet list's worst failing figure
#    taken by the largest margin (the case's diff), and the spec table's margin column taken as
#    the largest margin over the conditions. The tests that hold each figure must fail on it.
# 2. On this checkout: `napto unmet` over an empty results folder (so only the committed
#    full-corner reports, docs/reports/, give failing figures) prints for every failing row the
#    worst that plain arithmetic on those reports gives: of the failing figures the list prints,
#    the one furthest past the row's limit.
set -uo pipefail
source .ci/lib.sh
case_dir=$1
fail=0

# the tests that hold a figure, on a copy: they must fail (pytest's exit 1: tests failed, not an error)
tests_fail() {
  local name=$1 d=$2; shift 2
  local out rc
  out=$(in_copy "$d" "$PY" -m pytest -q -x -p no:cacheprovider "$@" 2>&1); rc=$?
  echo "$out" | grep -E '^(FAILED|ERROR)' | head -n 3
  if [ $rc -eq 1 ]; then echo "-> case $name: the tests fail as they must"; return 0; fi
  echo "$out" | tail -n 5
  echo "-> CASE $name: pytest exit $rc (must be 1: tests failing on the planted bug)"; return 1
}

echo "c-worst-order: (B6) unmet's worst by the largest margin, on a copy"
d=$(copy_tree) || exit 2
apply_diff "$d" "$case_dir/B6-unmet-worst-swapped.diff" || exit 2
tests_fail "B6" "$d" tests/test_worst_order.py -k unmet || fail=1
rm -rf "$d"

echo "c-worst-order: (B7) the spec table's margin column as the largest margin, on a copy"
d=$(copy_tree) || exit 2
grep -q 'worst = v.margin if worst is None else min(worst, v.margin)' "$d/napto/spec.py" ||
  { echo "CI: the spec table's margin line is not in napto/spec.py: the B7 bug cannot be planted"; exit 2; }
sed -i 's/worst = v.margin if worst is None else min(worst, v.margin)/worst = v.margin if worst is None else max(worst, v.margin)/' "$d/napto/spec.py"
tests_fail "B7" "$d" tests/test_worst_order.py -k table || fail=1
rm -rf "$d"

echo "c-worst-order: napto unmet's worst against the committed full-corner reports"
res=$(mktemp -d "$PWD/build/ci/worst-order.XXXXXX") || exit 2
"$PY" -m napto unmet --results "$res" > "$res/unmet.out" 2>&1
urc=$?
if [ $urc -gt 1 ] || grep -q '^Traceback' "$res/unmet.out"; then
  cat "$res/unmet.out"; echo "-> CASE worst-order: napto unmet failed (exit $urc)"; exit 1
fi
"$PY" - "$res/unmet.out" <<'PYEOF' || fail=1
"""The expected worst of each failing row, from the committed reports by plain arithmetic."""
import json, math, sys
import yaml

printed = open(sys.argv[1]).read().splitlines()


def num(x):
    return x if isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) else None


def past(lim, v):
    """How far v lies past the limit (<= 0: inside): below its min, above its max."""
    d = []
    if "min" in lim:
        d.append(lim["min"] - v)
    if "max" in lim:
        d.append(v - lim["max"])
    return max(d)


def figure(lim, vals, digits):
    """A cell's figure: its value furthest past the limit, rounded as the list prints it."""
    vals = [float(f"{v:.{digits}g}") for v in vals]
    return max(vals, key=lambda v: past(lim, v))


def worst_text(lim, fails, digits):
    """fails: [(label, value or None)] in the list's order: the value furthest past (first on a tie)."""
    best = None
    for lab, v in fails:
        if v is not None and (best is None or past(lim, v) > past(lim, best[1])):
            best = (lab, v)
    return "no number" if best is None else f"{best[1]:.4g} ({best[0]})"


expected = {}   # (block, view, row) -> worst text
for block, views in (("apf", ("sch", "pex")), ("osc", ("sch",))):
    spec = yaml.safe_load(open(f"blocks/{block}/spec.yaml"))
    for view in views:
        rep = json.load(open(f"docs/reports/{block}{'_' + view if view != 'sch' else ''}_full.json"))
        cells = {r["id"]: r["results"] for r in rep["rows"]}
        for row in spec["rows"]:
            if row["corners"] == "mc":
                continue
            lim, fails = row["limit"], []
            for lab in spec["conditions"]["corners_full"]:
                if lab not in rep["conditions"] or (row["corners"] == "nominal_supply" and lab.endswith("V")):
                    continue
                cell = cells.get(row["id"], {}).get(lab) or {}
                if "over_vc" in row:
                    pv = list((cell.get("per_vc") or {}).values())
                    vals = [num(v) for v in pv if v is not None]
                    if not pv or any(v is None for v in vals) or not vals:
                        fails.append((lab + " [full]", None))
                        continue
                    vals = {"min": [min(vals)], "max": [max(vals)]}.get(row["over_vc"], vals)
                elif num(cell.get("value")) is None or cell.get("error"):
                    fails.append((lab + " [full]", None))
                    continue
                else:
                    vals = [cell["value"]]
                v = figure(lim, vals, 4)
                if past(lim, v) > 0:
                    fails.append((lab + " [full]", v))
            if fails:
                expected[(block, view, row["id"])] = worst_text(lim, fails, 4)

# the oscillator with the extracted sections (the committed agreement's transistor oscillator)
osc = yaml.safe_load(open("blocks/osc/spec.yaml"))
agree = json.load(open("docs/reports/agree_osc_pex_full.json"))
for row in osc["rows"]:
    if row["measure"] not in ("f_min", "f_max"):
        continue
    lim, fails = row["limit"], []
    for lab, rs in (agree.get("rows") or {}).items():
        fs = [r["f_tr"] / 1e6 if num(r.get("f_tr")) and r["f_tr"] > 0 else None for r in rs]
        if any(f is None for f in fs):
            fails.append((lab + " [full]", None))
            continue
        v = figure(lim, [min(fs) if row["over_vc"] == "min" else max(fs)], 4)
        if past(lim, v) > 0:
            fails.append((lab + " [full]", v))
    if fails:
        expected[("osc", "pex sections", row["id"])] = worst_text(lim, fails, 4)

# agreement quantities at the corners their limits name (the committed agreement)
apf = yaml.safe_load(open("blocks/apf/spec.yaml"))
limits = yaml.safe_load(open("blocks/apf/agree.yaml"))["limits"]
for view in ("sch", "pex"):
    for name in ("apf", "osc"):
        data = json.load(open(f"docs/reports/agree_{name}_{view}_full.json"))
        for q, L in limits.items():
            if (q == "osc_freq_error") != (name == "osc"):
                continue
            per = data["verdict"] if name == "osc" else data["verdict"].get(q, {})
            labs = apf["conditions"]["corners_ci"] if L["corners"] == "all" else L["corners"]
            fails = []
            for lab in labs:
                if not isinstance(per.get(lab), dict):
                    continue
                w = num(per[lab].get("worst"))
                if w is None:
                    fails.append((lab + " [full]", None))
                elif w > L["max"]:
                    fails.append((lab + " [full]", float(f"{w:.3g}")))
            if fails:
                expected[("apf" if name == "apf" else "osc", f"{view} agree", q)] = worst_text({"max": L["max"]}, fails, 3)

CASE_ROWS = {("apf", "sch", "idd"), ("apf", "sch", "gain_flatness"), ("osc", "sch", "idd")}   # printed always
# what the list prints: each failing row's header, then "fails at", then "worst ...; ..."
got, bad = {}, 0
for i, ln in enumerate(printed):
    if ln.startswith("       worst "):
        head = printed[i - 2]
        got[head] = ln[len("       worst "):].split("; attempts")[0].split("; no number")[0]
for (block, view, rid), want in sorted(expected.items()):
    key = next((h for h in got if h.startswith(f"  {block:4s} {view:10s} {rid:16s} ")), None)
    if key is None:
        print(f"  MISSING  {block} {view} {rid}: expected worst {want}, the list has no such row"); bad += 1
        continue
    text = got.pop(key)
    ok = text == want or (want == "no number" and text.startswith("no number"))
    bad += not ok
    if not ok or (block, view, rid) in CASE_ROWS:
        print(f"  {'ok' if ok else 'WRONG':5s}  {block} {view} {rid}: worst {text}" + ("" if ok else f" (expected {want})"))
for head in got:
    print(f"  EXTRA  the list prints a failing row the reports do not give: {head.strip()}"); bad += 1
if bad:
    print(f"-> CASE worst-order: {bad} worst figure(s) differ from the committed reports'"); sys.exit(1)
print(f"-> case worst-order: {len(expected)} failing rows, each worst as the committed reports give it")
PYEOF
rm -rf "$res"
exit $fail
