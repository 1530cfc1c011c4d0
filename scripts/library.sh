#!/usr/bin/env bash
# Phase 1 library run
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

# characterise, then hold LVF against Monte Carlo and sign off, whatever failed before
step "characterisation" python -m epoch_sentry run --workers "${WORKERS:-$(nproc)}"
step "Monte Carlo gate" python -m epoch_sentry mc --workers "${WORKERS:-$(nproc)}"
step "signoff" signoff run signoff/phase1.toml

elapsed=$(( $(date +%s) - started ))
echo "make library took $((elapsed / 60)) min $((elapsed % 60)) s with WORKERS=${WORKERS:-$(nproc)}"
if [ ${#failed[@]} -gt 0 ]; then
  echo "failed: ${failed[*]}"
  exit 1
fi
echo "make library passed"
