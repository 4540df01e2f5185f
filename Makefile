# RegainLift: build, test and the longer runs
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac noise offset openloop openloop_noib loop supply headroom prbs startup

.PHONY: all build test pytest signoff tt clean

all: build

build: benches/prbs7.inc

benches/prbs7.inc: meas/prbs.py
	$(PYTHON) -m meas.prbs $@

pytest:
	$(PYTHON) -m pytest -q tests

# the sign-off, whole, on every configuration; the pending list is printed last
signoff: build
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# every bench once at the typical corner, schematic transistors
tt: build
	@for bench in $(BENCHES); do signoff sim signoff/regainlift.toml $$bench --corner tt; done

clean:
	rm -rf build
