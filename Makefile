# wearpath targets
PYTHON ?= .venv/bin/python
WEARPATH ?= .venv/bin/wearpath
JOBS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
FLAVOURS ?= hvt
CELLS ?= nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1
LIBRARY = build/lib/fresh/$(CORNER)

# Report each stage's seconds and the peak memory of its largest process.
MEASURE = /usr/bin/time -f "budget: $@ %e s, peak %M KiB"

.PHONY: setup library characterize vth pytest signoff pending test report clean

# Make the virtual environment with the project and its dependencies.
setup: .venv/.installed

.venv/.installed: pyproject.toml
	sh tools/python.sh -m venv .venv
	$(MEASURE) .venv/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# Characterise the built cells at every flavour in FLAVOURS.
library: setup
	for flavour in $(FLAVOURS); do \
	  $(WEARPATH) characterize --cells $(CELLS) --flavour $$flavour --corner $(CORNER) --jobs $(JOBS) || exit 1; \
	done

characterize: setup
	$(MEASURE) $(WEARPATH) characterize --cells $(CELLS) --flavour hvt --corner $(CORNER) --jobs $(JOBS)

vth: setup
	$(MEASURE) $(WEARPATH) vth --flavour hvt --corner $(CORNER) --jobs $(JOBS)

pytest: setup
	$(MEASURE) $(PYTHON) -m pytest -s -rxX tests

signoff:
	$(MEASURE) signoff run signoff/fresh.toml

pending: setup
	$(MEASURE) $(PYTHON) -m wearpath.pending signoff/pending --rejected $(LIBRARY)/rejected_hvt.txt

# Build the CI sample, then run every test and check.
test: characterize vth pytest signoff pending

# Write the accuracy page from the last signoff run; RUN names that run.
report: setup
	$(PYTHON) -m wearpath.report build/signoff/fresh/report.json --run "$(RUN)" --output doc/results/fresh_$(CORNER)_hvt.rst

clean:
	rm -rf build
