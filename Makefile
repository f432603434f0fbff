# ------------------------------------------------------------------------------
# Makefile  Build and check targets for slope-buffer
# ------------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEM   ?= xschem
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS    := sb_bias sb_core sb_output sb_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: deps schematics netlist test typical signoff dead-bias optable plots clean

BENCHES  := loop swing cmrr offset lee startup supply step track
CONFIG   := signoff/slope_buffer.toml

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Schematics from the device table
# ------------------------------------------------------------------------------

schematics:
	$(PYTHON) xschem/draw_cells.py

# ------------------------------------------------------------------------------
# Netlists from the committed schematics
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# Two chains of netlists, so that at most two xschem run at once under make -j.
build/xschem/sb_core.spice: | build/xschem/sb_bias.spice
build/xschem/sb_comp.spice: | build/xschem/sb_output.spice

# xschem can exit 1 without a netlist when $HOME/.xschem is missing, as on CI.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o build/xschem \
	    --tcl 'set undo_type memory; set top_is_subckt 1' $< > build/xschem/$*.log 2>&1 \
	    || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { cat build/xschem/$*.log; echo "$@: xschem wrote no netlist"; exit 1; }
	@ports="$$($(PYTHON) xschem/draw_cells.py --ports $*)" && \
	    grep -qxF ".subckt $* $$ports" $@ || \
	    { echo "$@: port line is not '.subckt $* $$ports'"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test: deps netlist
	$(PYTHON) -m pytest -q tests

# Every bench at typical, through signoff sim, then one table of the rows.
typical: deps netlist
	@rm -f build/typical.md
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	$(PYTHON) tools/typical_table.py $(BENCHES:%=build/signoff/slope_buffer.sim.%/spec/table.md) \
	    --out build/typical.md
	@cat build/typical.md

signoff: deps netlist
	signoff run $(CONFIG)

# The start-up fault planted in a copy; every bench must print no figure.
dead-bias: deps netlist
	$(PYTHON) tools/dead_bias.py

optable: deps netlist
	$(PYTHON) tools/optable.py --corner tt --netlist $(NETLISTS) --top spice/slope_buffer.spice \
	    --out doc/runs/optable_tt.md
	$(PYTHON) tools/optable.py --corner ss_cold --netlist $(NETLISTS) --top spice/slope_buffer.spice \
	    --out doc/runs/optable_ss_cold.md

# Plots for the README from the typical runs of make typical.
SIMS := build/signoff
plots: deps
	@mkdir -p doc/img
	$(PYTHON) tools/plots.py bode --data $(SIMS)/slope_buffer.sim.loop/spec/loop/tt/loop.dat \
	    --out doc/img/bode_tt.png --title "Loop gain at tt, schematic (loop bench, signoff sim)"
	$(PYTHON) tools/plots.py step --data $(SIMS)/slope_buffer.sim.step/spec/step/tt/step.dat \
	    --out doc/img/step_tt.png --title "1 V steps at tt, schematic (step bench, signoff sim)"
	$(PYTHON) tools/plots.py startup --data $(SIMS)/slope_buffer.sim.startup/spec/startup/tt_ramp_us_1/startup.dat \
	    --out doc/img/startup_tt.png --title "Start-up, 1 us ramp at tt, schematic (startup bench, signoff sim)"

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf build
