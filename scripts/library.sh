#!/usr/bin/env bash
# Phase 1 library run
set -u
cd "$(dirname "$0")/.."
source scripts/steps.sh

# characterise, then hold LVF against Monte Carlo and sign off, whatever failed before
step "characterisation" python -m epoch_sentry run --workers "${WORKERS:-$(nproc)}"
step "Monte Carlo gate" python -m epoch_sentry mc --workers "${WORKERS:-$(nproc)}"
step "signoff" signoff run signoff/phase1.toml
finish library
