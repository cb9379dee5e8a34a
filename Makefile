# REITH: benches, measurement code and sign-off

# The measurement code runs from its own virtual environment, because a distribution's python3
# may refuse a bare pip install.
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

# every configuration; the locked limits files are included by them, not run alone
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending sfdr venv crossings layout sweeps

check: test signoff pending

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: venv layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the drawn sampler, written under build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/reith_sampler.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# typical SFDR from the schematic, one run
sfdr: venv
	signoff sim signoff/reith.toml sfdr --corner tt

# Each block's benches once at the crossings beyond the sign-off corners, outside CI. The corners run
# side by side, one core each; doc/crossings.rst is written from their tables, failures too.
CROSSINGS := ff_hot_low_supply ss_hot_low_supply ss_cold_high_supply ff_slow_passives ss_fast_passives
CROSSING_BENCHES := function sfdr ron stress cmloop startup

crossings: venv layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner -j 1 \
			> build/crossings/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) doc/crossings.py build/crossings $(CROSSING_BENCHES) > doc/crossings.rst

# The model's SFDR over input frequency and amplitude at the three corners, with transistor points at
# tt, outside CI. Each corner runs in turn with two ngspice runs at once; doc/sweeps.rst and its two
# figures are written from every corner's run, failures too.
SWEEP_CORNERS := tt slow_cold fast_hot

sweeps: venv layout
	rm -rf build/sweeps
	mkdir -p build/sweeps
	echo "commit $$(git describe --always --dirty)" > build/sweeps/run.txt
	echo "date $$(date -u +%F)" >> build/sweeps/run.txt
	@for corner in $(SWEEP_CORNERS); do \
		signoff sim benches/sweeps.toml sweeps --corner $$corner --out build/sweeps/$$corner -j 1 \
			> build/sweeps/$$corner.log 2>&1 || echo "sweeps: $$corner failed, see build/sweeps/$$corner.log"; \
	done
	$(PYTHON) doc/sweeps.py build/sweeps
