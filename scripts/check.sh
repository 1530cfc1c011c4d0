#!/usr/bin/env bash
# CI check of the sample
set -u
cd "$(dirname "$0")/.."
source scripts/steps.sh

# run every step, then report all that failed
step "unit tests" make --no-print-directory unit
step "sample characterisation" make --no-print-directory sample
step "step check" make --no-print-directory steps
step "Monte Carlo gate" make --no-print-directory mc
step "LVF between grid points" make --no-print-directory between
step "state choice study" make --no-print-directory state-choice
step "ring gate" make --no-print-directory ring-gate
step "timed paths, mapping and SDF" make --no-print-directory paths
step "tests on the built sample" make --no-print-directory build-tests
step "signoff" signoff run signoff/phase1_sample.toml
step "pending list" make --no-print-directory pending
step "drift against the baseline" make --no-print-directory drift
finish check
