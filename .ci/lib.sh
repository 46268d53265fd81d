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
