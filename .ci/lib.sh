# Shared by .ci/run and the case scripts in .ci/cases/ (sourced, never run alone).
# The project's root is the current folder; .venv is made by `make setup`.
PY="$PWD/.venv/bin/python"

# copy_tree: a copy of the project's files (tracked ones and local changes, no build/ and no
# .venv) in a new folder of its own under build/ci/copies/; prints its path. The copy runs with
# this project's .venv: `in_copy DIR CMD...` runs CMD there with the copy's napto first on the
# Python path, so what the copy's code says is what runs.
copy_tree() {
  local dst
  mkdir -p "$PWD/build/ci/copies"
  dst=$(mktemp -d "$PWD/build/ci/copies/copy.XXXXXX") || return 1
  git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - 2>/dev/null | tar -xf - -C "$dst" || return 1
  echo "$dst"
}

in_copy() {
  local dir=$1; shift
  ( cd "$dir" && PYTHONPATH="$dir${PYTHONPATH:+:$PYTHONPATH}" "$@" )
}

# apply_diff DIR FILE: a case's diff (deliberate test bug) applied to the copy DIR; a diff that
# no longer applies is an error of the case, never a pass
apply_diff() {
  ( cd "$1" && patch -p1 --forward --silent --no-backup-if-mismatch < "$2" ) ||
    { echo "CI: $2 does not apply to the copy"; return 2; }
}

# must_fail NAME CMD...: CMD must exit non-zero (and not from a crash of the tool: 1..127)
must_fail() {
  local name=$1; shift
  "$@"; local rc=$?
  if [ $rc -eq 0 ]; then echo "-> CASE $name: passed, but must fail"; return 1; fi
  echo "-> case $name: failed as it must (exit $rc)"; return 0
}

# check_then_gate DIR ROWS: in the copy DIR, the schematic's spec at the CI corners (short
# benches; DIR/check.out, its lines of the rows ROWS (a regex) shown), then the gate
# `napto unmet --gate --block apf` (DIR/gate.out). Returns the gate's exit status; 3 (and the
# check's output) when the check did not run.
check_then_gate() {
  local d=$1 rows=$2 rc
  echo "  napto check --block apf --short (schematic, CI corners) in the copy"
  in_copy "$d" "$PY" -m napto check --block apf --short > "$d/check.out" 2>&1
  rc=$?
  grep -E "^($rows|PASS|FAIL)" "$d/check.out" | sed 's/^/    /'
  [ $rc -le 1 ] || { cat "$d/check.out"; echo "CI: the check did not run (exit $rc)"; return 3; }
  echo "  napto unmet --gate --block apf in the copy"
  in_copy "$d" "$PY" -m napto unmet --gate --block apf > "$d/gate.out" 2>&1
}

# module_caught DIR MODULE: pytest of the test module MODULE on the copy DIR. Exit 1 (a test
# failed) is the catch and returns 1; 0 (all passed) or an error (collection, usage: 2..5) is not,
# says so and returns 0 (for must_fail)
module_caught() {
  in_copy "$1" "$PY" -m pytest -q -x "$2"
  local rc=$?
  case $rc in
    0) return 0 ;;
    1) return 1 ;;
    *) echo "pytest ended with exit $rc: an error, not a figure caught"; return 0 ;;
  esac
}

# each_diff_caught CASE CASE_DIR MODULE: each of the case's deliberate test bugs (CASE_DIR/*.diff)
# applied to a copy of its own, where the test module MODULE must fail a test; exits through the
# caller's status: 0 only when every diff was caught
each_diff_caught() {
  local case=$1 case_dir=$2 module=$3 diff name d rc=0
  local diffs=()
  for diff in "$case_dir"/*.diff; do [ -e "$diff" ] && diffs+=("$diff"); done
  [ ${#diffs[@]} -gt 0 ] || { echo "case $case: no deliberate bug (*.diff) in $case_dir"; return 1; }
  for diff in "${diffs[@]}"; do
    name=$(basename "$diff" .diff)
    d=$(copy_tree) || { echo "case $case: the copy of the project could not be made"; return 1; }
    echo "case $case: $name applied to $d; $module must fail there"
    apply_diff "$d" "$diff" || { rc=1; continue; }
    must_fail "$name" module_caught "$d" "$module" || rc=1
  done
  return $rc
}
