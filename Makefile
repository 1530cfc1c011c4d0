# epoch-sentry
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
WORKERS ?= $(shell nproc)
export PATH := $(VENV)/bin:$(PATH)
export WORKERS

.PHONY: install unit sample samples steps step-study grid-study state-choice mc between ring-gate build-tests paths pending drift baseline drift-case library rings check clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

unit: install
	$(PYTHON) -m pytest -v tests/unit

sample: install
	$(PYTHON) -m epoch_sentry run --sample --workers $(WORKERS)

# committed Liberty samples: the L flavour of the CI sample, after the gates that leave LVF out
samples: sample mc between
	mkdir -p samples
	cp build/sample/lib/tt_0p70/epoch_asap7_L_tt_0p70.lib build/sample/lib/ss_0p50/epoch_asap7_L_ss_0p50.lib samples/

steps: install
	$(PYTHON) -m epoch_sentry steps --workers $(WORKERS)

step-study: install
	$(PYTHON) -m epoch_sentry steps --study --workers $(WORKERS)

grid-study: install
	$(PYTHON) -m epoch_sentry grid-study --workers $(WORKERS)

state-choice: install
	$(PYTHON) -m epoch_sentry state-choice --workers $(WORKERS)

mc: install
	$(PYTHON) -m epoch_sentry mc --sample --workers $(WORKERS)

# the sample's sigma tables between grid points against the sigma computed there
between: install
	$(PYTHON) -m epoch_sentry between --sample --workers $(WORKERS)

ring-gate: install
	$(PYTHON) -m epoch_sentry ring --sample --workers $(WORKERS)

# timed paths against ngspice, then Yosys mapping, equivalence and SDF read-back, on the CI sample
paths: install
	$(PYTHON) -m epoch_sentry paths --sample --workers $(WORKERS)
	$(PYTHON) -m epoch_sentry map --sample

build-tests: install
	$(PYTHON) -m pytest -v -s tests/build

pending: install
	$(PYTHON) -m epoch_sentry pending signoff/pending

# drift of the sample against baseline/figures.csv
drift: install
	$(PYTHON) -m epoch_sentry diff --sample

# rewrite the sample's rows of the baseline, after a deliberate change only
baseline: install
	$(PYTHON) -m epoch_sentry baseline --sample

drift-case: install
	bash scripts/drift_case.sh

library: install
	bash scripts/library.sh

# both parts of the ring study for every built cell at the corners of [ring]
rings: install
	bash scripts/rings.sh

check: install
	bash scripts/check.sh

clean:
	rm -rf build
