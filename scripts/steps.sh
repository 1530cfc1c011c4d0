# Steps of make check and make library
started=$(date +%s)
failed=()

# run one step, and keep going when it fails, but not after an interrupt
step() {
  local name=$1
  shift
  echo "== $name"
  "$@"
  local status=$?
  if [ "$status" -eq 130 ] || [ "$status" -eq 143 ]; then
    echo "== $name stopped by a signal, so the steps after it do not run"
    exit "$status"
  fi
  if [ "$status" -ne 0 ]; then
    failed+=("$name")
    echo "== $name FAILED"
  fi
}

# print the time and every failed step, and exit with the verdict
finish() {
  local target=$1
  local elapsed=$(( $(date +%s) - started ))
  echo "make $target took $((elapsed / 60)) min $((elapsed % 60)) s with WORKERS=${WORKERS:-$(nproc)}"
  if [ ${#failed[@]} -gt 0 ]; then
    echo "failed: ${failed[*]}"
    exit 1
  fi
  echo "make $target passed"
}
