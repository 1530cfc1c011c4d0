#!/usr/bin/env bash
# Drift cases of tests/cases/drift
set -u
cd "$(dirname "$0")/.."
source scripts/steps.sh
workers="${WORKERS:-$(nproc)}"
root=$(pwd)

# list the cases as name, patch and the corners that must stay still
cases=$(python - <<'EOF'
import tomllib
for case in tomllib.load(open("tests/cases/drift/cases.toml", "rb"))["case"]:
    print(case["name"], case["patch"], ",".join(case["still"]) or "-")
EOF
)
if [ -z "$cases" ]; then
  echo "drift-case: no cases in tests/cases/drift/cases.toml" >&2
  exit 1
fi

# judge one case from its diff output and exit status
judge() {
  local name=$1 still=$2 report=$3 status=$4
  if [ "$status" -ne 1 ]; then
    echo "drift case $name: the diff exited $status, where 1 (drift found) is expected" >&2
    return 1
  fi
  if [ "$still" != "-" ]; then
    for corner in ${still//,/ }; do
      if grep -E "^ +[A-Za-z0-9_]+ +$corner " "$report" >/dev/null; then
        echo "drift case $name: figures of $corner moved, where that corner must stay still" >&2
        return 1
      fi
    done
  fi
  echo "drift case $name: drift found as expected; report in $report"
}

# run the sample of a patched copy and compare it with the baseline
run_case() {
  local name=$1 patch=$2 still=$3
  local folder="$root/build/drift/$name"
  local tree="$folder/tree"
  rm -rf "$tree"
  mkdir -p "$tree" "$folder/build"
  tar -C "$root" --exclude=./build --exclude=./.venv --exclude=./.git -cf - . | tar -C "$tree" -xf -

  # keep the copy's build beside the tree, so that a second run of the case reuses its jobs
  ln -s ../build "$tree/build"
  patch -d "$tree" -p1 --quiet < "tests/cases/drift/$patch" || return 1
  local bench=(env PYTHONPATH="$tree" python -m epoch_sentry)
  (
    cd "$tree" || exit 1
    failed=""
    "${bench[@]}" run --sample --workers "$workers" || failed="$failed run"
    if [ -z "$failed" ]; then
      "${bench[@]}" mc --sample --workers "$workers" || failed="$failed mc"
    fi
    "${bench[@]}" ring --sample --workers "$workers" || failed="$failed ring"
    echo "failed steps:${failed:- none}"
  ) > "$folder/run.log" 2>&1
  echo "run of $name: $(tail -n 1 "$folder/run.log"), log in $folder/run.log"
  (cd "$tree" && "${bench[@]}" diff --sample) > "$folder/report.txt" 2>&1
  local status=$?
  cat "$folder/report.txt"
  judge "$name" "$still" "$folder/report.txt" "$status"
}

while read -r name patch still; do
  step "drift case $name" run_case "$name" "$patch" "$still"
done <<< "$cases"
finish drift-case
