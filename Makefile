# REITH: benches, measurement code and sign-off

# The measurement code runs from its own virtual environment, because a distribution's python3
# may refuse a bare pip install.
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
# a Python with the klayout module, for the layout picture
PYTHON_EXE ?= python3

# every configuration; the locked limits files are included by them, not run alone
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))


.PHONY: check test signoff pending sfdr venv crossings layout figures sweeps cell-stress

check: test signoff pending

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: venv layout ctrl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the drawn blocks, each written under build/layout by its own script
LAYOUTS := reith_sampler reith_clkgen

layout:
	@for cell in $(LAYOUTS); do \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl || exit 1; \
		test -s build/layout/$$cell.gds || { echo "layout: $$cell.gds was not written"; exit 1; }; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# SFDR at tt, with the extracted sampler, and at 1.62 V for the project's own row
sfdr: venv layout ctrl
	signoff sim signoff/reith.toml sfdr --corner tt

# Each block's benches once at the crossings beyond the sign-off corners, outside CI. The corners run
# side by side, one core each; doc/crossings.rst is written from their tables, failures too.
CROSSINGS := ff_hot_low_supply ss_hot_low_supply ss_cold_high_supply ff_slow_passives ss_fast_passives
CROSSING_BENCHES := function sfdr ron stress edge cmloop startup

crossings: venv layout ctrl
	rm -rf build/crossings
	mkdir -p build/crossings
	echo "$$(git describe --always --dirty) $$(date -u +%F)" > build/crossings/run.txt
	@for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner -j 1 \
			> build/crossings/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) doc/crossings.py build/crossings $(CROSSING_BENCHES) > doc/crossings.rst

# The datasheet's figures, each from one run of a bench at one corner under build/doc. A run that is
# already there is kept. origin.txt records the last commit that changed what the run reads, and
# whether those files had changes that were not committed, because the figures print it.
FIGURE_RUNS := ron:tt ron:slow_cold ron:fast_hot noise:tt noise:slow_cold noise:fast_hot \
	wakeup:tt wakeup:slow_cold wakeup:fast_hot sfdr:tt sfdr:slow_cold sfdr:fast_hot cmloop:tt cmloop:slow_cold cmloop:fast_hot
SIMULATED := ip benches signoff layout measure

figures: venv layout ctrl
	mkdir -p build/doc
	@for run in $(FIGURE_RUNS); do \
		bench=$${run%%:*}; corner=$${run#*:}; folder=build/doc/$${bench}_$$corner; \
		at=; [ $$bench = noise ] && at="--at temp=125"; \
		[ -f $$folder/origin.txt ] && continue; \
		rm -rf $$folder; \
		signoff sim signoff/reith.toml $$bench --corner $$corner $$at -j 1 --out $$folder > build/doc/$${bench}_$$corner.log 2>&1 \
			|| { echo "signoff sim $$bench at $$corner failed, see build/doc/$${bench}_$$corner.log"; exit 1; }; \
		changed=$$(git status --porcelain -- $(SIMULATED) | wc -l); \
		echo "commit $$(git log -1 --format=%h -- $(SIMULATED))$$( [ $$changed -gt 0 ] && echo ' with changes')" > $$folder/origin.txt; \
		date -u +%Y-%m-%d >> $$folder/origin.txt; \
		echo "ran $$bench at $$corner"; \
	done
	$(PYTHON) doc/plot_figures.py build/doc/*/
	@for cell in $(LAYOUTS); do $(PYTHON_EXE) doc/plot_layout.py build/layout/$$cell.gds doc/figures/$$cell.png || exit 1; done

# Controller. ctrl writes the gate-level Verilog view of ip/reith_ctrl.spice and compiles it for
# the decks' d_cosim; ctrl-netlist runs the flow again and types its netlist out into ip/.
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# d_cosim runs the compiled controller with the Icarus runtime that ngspice was built with, which
# refuses files from another version, and an older iverilog may come first on PATH. Compile with the
# Icarus installed beside ngspice.
ICARUS = $(dir $(shell command -v ngspice))
FLOW_NETLIST := build/flow/results/sky130hd/reith_ctrl/base/6_final.v

.PHONY: ctrl ctrl-netlist ctrl-sim ctrl-flow

ctrl: build/ctrl/reith_ctrl.vvp

build/ctrl/reith_ctrl.v: ip/reith_ctrl.spice flow/ctrl_netlist.py | venv
	mkdir -p build/ctrl
	$(PYTHON) flow/ctrl_netlist.py verilog ip/reith_ctrl.spice > $@.part
	mv $@.part $@

build/ctrl/reith_ctrl.vvp: build/ctrl/reith_ctrl.v
	@test -x "$(ICARUS)iverilog" || { echo "ctrl: no iverilog beside ngspice ($(or $(ICARUS),ngspice is not on PATH))"; exit 1; }
	$(ICARUS)iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s reith_ctrl -o $@ $< \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

ctrl-netlist: venv
	flow/run.sh
	$(PYTHON) flow/ctrl_netlist.py spice $(FLOW_NETLIST) > build/flow/reith_ctrl.spice
	cp build/flow/reith_ctrl.spice ip/reith_ctrl.spice

ctrl-sim: venv
	tests/ctrl/ctrl_sim.sh

ctrl-flow: venv
	$(PYTHON) flow/ctrl_flow.py

# Each kit cell of the controller alone, driven through the input sequences that the controller gives
# it, at the three corners, outside CI. Two corners run at once; doc/cell_stress.rst is written from
# the runs, failures too.
cell-stress: venv
	rm -rf build/cell_stress
	mkdir -p build/cell_stress
	echo "$$(git describe --always --dirty) $$(date -u +%F)" > build/cell_stress/run.txt
	$(PYTHON) flow/cell_stress.py deck
	signoff sim benches/cell_stress.toml cell_stress --corner tt --out build/cell_stress/tt -j 1 > build/cell_stress/tt.log 2>&1 & \
	signoff sim benches/cell_stress.toml cell_stress --corner slow_cold --out build/cell_stress/slow_cold -j 1 \
		> build/cell_stress/slow_cold.log 2>&1; wait
	signoff sim benches/cell_stress.toml cell_stress --corner fast_hot --out build/cell_stress/fast_hot -j 1 \
		> build/cell_stress/fast_hot.log 2>&1
	$(PYTHON) flow/cell_stress.py table build/cell_stress > doc/cell_stress.rst

# The model's SFDR over input frequency and amplitude at the three corners, with transistor points at
# tt, outside CI. Each corner runs in turn with two ngspice runs at once; doc/sweeps.rst and its two
# figures are written from every corner's run, failures too.
SWEEP_CORNERS := tt slow_cold fast_hot

sweeps: venv layout ctrl
	rm -rf build/sweeps
	mkdir -p build/sweeps
	echo "commit $$(git describe --always --dirty)" > build/sweeps/run.txt
	echo "date $$(date -u +%F)" >> build/sweeps/run.txt
	@for corner in $(SWEEP_CORNERS); do \
		signoff sim benches/sweeps.toml sweeps --corner $$corner --out build/sweeps/$$corner -j 1 \
			> build/sweeps/$$corner.log 2>&1 || echo "sweeps: $$corner failed, see build/sweeps/$$corner.log"; \
	done
	$(PYTHON) doc/sweeps.py build/sweeps
