#!/usr/bin/env bash
# CI check of the sample
set -u
cd "$(dirname "$0")/.."
python=.venv/bin/python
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
step "unit tests" "$python" -m pytest -v tests/unit
step "sample characterisation" "$python" -m epoch_sentry run --sample --workers "${WORKERS:-$(nproc)}"
step "tests on the built sample" "$python" -m pytest -v -s tests/build
step "signoff" signoff run signoff/phase1_sample.toml
step "pending list" "$python" -m epoch_sentry pending signoff/pending

elapsed=$(( $(date +%s) - started ))
echo "make check took $((elapsed / 60)) min $((elapsed % 60)) s with WORKERS=${WORKERS:-$(nproc)}"
if [ ${#failed[@]} -gt 0 ]; then
  echo "failed: ${failed[*]}"
  exit 1
fi
echo "make check passed"
