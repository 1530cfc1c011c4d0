#!/usr/bin/env bash
# CI check of the sample
set -u
cd "$(dirname "$0")/.."
started=$(date +%s)
failed=()

step() {
  local name=$1
  shift
  echo "== $name"
  if ! "$@"; then
    failed+=("$name")
    echo "== $name FAILED"
  fi
}

# run every step, then report all that failed
step "unit tests" make --no-print-directory unit
step "sample characterisation" make --no-print-directory sample
step "step check" make --no-print-directory steps
step "Monte Carlo gate" make --no-print-directory mc
step "ring gate" make --no-print-directory ring-gate
step "tests on the built sample" make --no-print-directory build-tests
step "signoff" signoff run signoff/phase1_sample.toml
step "pending list" make --no-print-directory pending

elapsed=$(( $(date +%s) - started ))
echo "make check took $((elapsed / 60)) min $((elapsed % 60)) s with WORKERS=${WORKERS:-$(nproc)}"
if [ ${#failed[@]} -gt 0 ]; then
  echo "failed: ${failed[*]}"
  exit 1
fi
echo "make check passed"
