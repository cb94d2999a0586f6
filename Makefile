# wearpath targets
PYTHON ?= .venv/bin/python
# Run the package through Python, so that a copy of the project runs its own source
WEARPATH ?= $(PYTHON) -m wearpath.cli
JOBS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
FLAVOURS ?= hvt
CELLS ?= nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1 ebufn_2 mux2i_2 fa_1
# Build every cell but fa_1 for CI, since fa_1's 18 arc states would take CI past its budget (README, section Budget)
SAMPLE ?= nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1 ebufn_2 mux2i_2
LIBRARY = build/lib/fresh/$(CORNER)
# Age the libraries by this stress file and lifetime; make test takes the CI's test input
STRESS ?=
LIFETIME ?= 10y
TEST_STRESS = tests/cases/stress_test.toml

# Report each stage's seconds and the peak memory of its largest process.
MEASURE = /usr/bin/time -f "budget: $@ %e s, peak %M KiB"

.PHONY: setup library characterize vth aged sensitivity age disable mapping paths pytest index-load signoff signoff-fresh signoff-aged pending test report clean

# Make the virtual environment with the project and its dependencies.
setup: .venv/.installed

.venv/.installed: pyproject.toml
	sh tools/python.sh -m venv .venv
	$(MEASURE) .venv/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# Characterise the built cells at every flavour in FLAVOURS, and age them when STRESS names a stress file.
library: setup
	for flavour in $(FLAVOURS); do \
	  $(WEARPATH) characterize --cells $(CELLS) --flavour $$flavour --corner $(CORNER) --jobs $(JOBS) || exit 1; \
	  if [ -n "$(STRESS)" ]; then \
	    $(WEARPATH) sensitivity --stress $(STRESS) --lifetime $(LIFETIME) --flavour $$flavour --corner $(CORNER) --pending signoff/pending --jobs $(JOBS) || exit 1; \
	    $(WEARPATH) age --stress $(STRESS) --lifetime $(LIFETIME) --flavour $$flavour --corner $(CORNER) || exit 1; \
	  fi; \
	done

characterize: setup
	$(MEASURE) $(WEARPATH) characterize --cells $(SAMPLE) --flavour hvt --corner $(CORNER) --jobs $(JOBS)

# Check the sensitivity tables at unseen points, then write the aged libraries, on the characterised build.
# The fault of signoff/aged.toml runs these in a copy, so they need no set-up step.
aged: sensitivity age

sensitivity:
	$(MEASURE) $(WEARPATH) sensitivity --stress $(or $(STRESS),$(TEST_STRESS)) --lifetime $(LIFETIME) --flavour hvt --corner $(CORNER) --pending signoff/pending --jobs $(JOBS)

age:
	$(MEASURE) $(WEARPATH) age --stress $(or $(STRESS),$(TEST_STRESS)) --lifetime $(LIFETIME) --flavour hvt --corner $(CORNER)

# Check each disable arc's stack-current delay against a second simulation through a 100 kOhm pull
disable: setup
	$(MEASURE) $(PYTHON) -m wearpath.disable --build build --corner $(CORNER) --flavour hvt --pending signoff/pending --jobs $(JOBS)

# Check that OpenSTA times every pin of every cell, and that Yosys maps a 4-bit adder that OpenSTA then times, on every library written.
mapping: setup
	$(MEASURE) $(PYTHON) -m wearpath.mapping $(foreach age,fresh nbti pbti bti,build/lib/$(age)/$(CORNER)/wearpath_hvt.lib) --output build/mapping

# Time each path in OpenSTA on the fresh and aged libraries, replay it in ngspice at every age and judge the two
paths: setup
	$(MEASURE) $(PYTHON) -m wearpath.path_check --build build --corner $(CORNER) --flavour hvt --pending signoff/pending --jobs $(JOBS)

vth: setup
	$(MEASURE) $(WEARPATH) vth --flavour hvt --corner $(CORNER) --jobs $(JOBS)

# Run the test files on one pytest worker per core, each file on one worker so that its fixtures run once,
# print every test's output at the end, since a worker's output is not shown as it runs, and list the slowest tests.
pytest: setup
	$(MEASURE) $(PYTHON) -m pytest -rxXP -n $(JOBS) --dist loadfile --durations=15 tests

signoff: signoff-fresh signoff-aged

signoff-fresh:
	$(MEASURE) signoff run signoff/fresh.toml

signoff-aged:
	$(MEASURE) signoff run signoff/aged.toml

# Check each signoff item that misses on a three-state output by a direct run at its index less the output's own capacitance
index-load: setup
	$(MEASURE) $(PYTHON) -m wearpath.index_load build/signoff/fresh/report.json build/signoff/aged/report.json --build build --corner $(CORNER) --flavour hvt --pending signoff/pending --jobs $(JOBS)

pending: setup
	$(MEASURE) $(PYTHON) -m wearpath.pending signoff/pending --rejected $(LIBRARY)/rejected_hvt.txt build/sensitivity/$(CORNER)/hvt/check/left_out.txt

# Build the CI sample, then run every test and check.
test: characterize vth aged disable mapping paths pytest signoff index-load pending

# Write the accuracy, derate and sensitivity pages from the last build and signoff run; RUN names that run.
report: setup
	$(PYTHON) -m wearpath.report build/signoff/fresh/report.json --run "$(RUN)" --index-load build/index_load/$(CORNER)/hvt/result.json --output doc/results/fresh_$(CORNER)_hvt.rst
	$(PYTHON) -m wearpath.report build/signoff/aged/report.json --run "$(RUN)" --index-load build/index_load/$(CORNER)/hvt/result.json --output doc/results/aged_$(CORNER)_hvt.rst
	$(PYTHON) -m wearpath.pages derates --build build --corner $(CORNER) --flavour hvt --run "$(RUN)" --output doc/results/derates_$(CORNER)_hvt.rst
	$(PYTHON) -m wearpath.pages sensitivity --build build --corner $(CORNER) --flavour hvt --run "$(RUN)" --output doc/results/sensitivity_$(CORNER)_hvt.rst
	$(PYTHON) -m wearpath.pages paths --build build --corner $(CORNER) --flavour hvt --run "$(RUN)" --output doc/results/paths_$(CORNER)_hvt.rst

clean:
	rm -rf build
