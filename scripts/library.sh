#!/usr/bin/env bash
# Phase 1 library run
set -u
cd "$(dirname "$0")/.."
source scripts/steps.sh
workers="${WORKERS:-$(nproc)}"

# list the corners of the locked limits
corners=$(python -c 'from epoch_sentry import config
print(" ".join(corner.name for corner in config.read_corners(config.Library().corners_file)))')
if [ -z "$corners" ]; then
  echo "library: no corners in the library's limits" >&2
  exit 1
fi

# characterise and gate one corner at a time, so that an interrupted run leaves whole corners behind
for corner in $corners; do
  step "characterisation of $corner" python -m epoch_sentry run --corners "$corner" --workers "$workers"
  step "Monte Carlo gate of $corner" python -m epoch_sentry mc --corners "$corner" --workers "$workers"
  step "LVF between grid points at $corner" python -m epoch_sentry between --corners "$corner" --workers "$workers"
done

# sign off, whatever failed before
step "signoff" signoff run signoff/phase1.toml
step "drift against the baseline" python -m epoch_sentry diff
finish library
