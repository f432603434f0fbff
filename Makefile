# ------------------------------------------------------------------------------
# Makefile  Build and check targets for slope-buffer
# ------------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEM   ?= xschem
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS    := sb_bias sb_core sb_output sb_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# A recipe that fails leaves no target behind, so the next make tries again.
.DELETE_ON_ERROR:

.PHONY: deps netlist schematic-images layout layout-image model test typical signoff dead-bias \
        crossings lee-latch optable plots distortion datasheet-runs datasheet-plots datasheet-table \
        clean

BENCHES  := loop swing cmrr offset lee startup supply step track short short_range \
            enable power_down threshold vdd_first model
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
	@ports="$$(sed -n 's/^B 5 .*{name=\([^ }]*\) dir=.*/\1/p' xschem/$*.sym | xargs)" && \
	    test -n "$$ports" && grep -qxF ".subckt $* $$ports" $@ || \
	    { echo "$@: port line is not '.subckt $* $$ports' of xschem/$*.sym"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Schematic pictures, outside CI
# ------------------------------------------------------------------------------

# Writes doc/img/sb_*_schematic.png, which are committed. xschem draws them in
# a virtual X display, so xvfb-run (Debian package xvfb) must be installed.
IMAGE_SIZE := 1500 1000

schematic-images:
	@mkdir -p doc/img build "$$HOME/.xschem"
	@for cell in $(CELLS); do \
	    png=$(CURDIR)/doc/img/$${cell}_schematic.png; rm -f $$png; \
	    echo "xschem xschem/$$cell.sch -> $$png"; \
	    xvfb-run -a -s "-screen 0 1600x1200x24" $(XSCHEM) -q --rcfile xschem/xschemrc \
	        --tcl 'set dark_colorscheme 0' \
	        --command "wm geometry . $(word 1,$(IMAGE_SIZE))x$(word 2,$(IMAGE_SIZE)); update; \
	                   xschem zoom_full; xschem print png $$png $(IMAGE_SIZE); exit" \
	        xschem/$$cell.sch > build/$${cell}_schematic.log 2>&1; \
	    test -s $$png || { cat build/$${cell}_schematic.log; echo "$$png: xschem wrote no picture"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Layout of the core, drawn by a Magic script
# ------------------------------------------------------------------------------

MAGIC    ?= magic
KLAYOUT  ?= klayout
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sb_core.gds

# Magic runs in build/layout, where it writes the .mag files of the core and
# its device cells. A script that stops early leaves no GDS.
build/layout/sb_core.gds: layout/sb_core.tcl
	@mkdir -p build/layout
	@rm -f build/layout/*.mag $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sb_core.tcl \
	    < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "$@: Magic wrote no GDS"; exit 1; }

layout-image: build/layout/sb_core.gds
	@mkdir -p doc/img
	$(KLAYOUT) -zz -rd gds=build/layout/sb_core.gds -rd png=doc/img/sb_core_layout.png \
	    -r layout/layout_image.py

# ------------------------------------------------------------------------------
# Behavioural model, compiled by OpenVAF and loaded through spice.osdi
# ------------------------------------------------------------------------------

OPENVAF  ?= openvaf

model: build/veriloga/slope_buffer.osdi

build/veriloga/slope_buffer.osdi: veriloga/slope_buffer.va
	@mkdir -p build/veriloga
	@rm -f $@
	$(OPENVAF) $< -o $@ > build/veriloga/openvaf.log 2>&1 || { cat build/veriloga/openvaf.log; exit 1; }
	@test -s $@ || { cat build/veriloga/openvaf.log; echo "$@: OpenVAF wrote nothing"; exit 1; }

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test: deps netlist
	$(PYTHON) -m pytest -q tests

# Every bench at typical, through signoff sim, then one table of the rows.
typical: deps netlist layout model
	@rm -f build/typical.md
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	$(PYTHON) tools/typical_table.py $(BENCHES:%=build/signoff/slope_buffer.sim.%/spec/table.md) \
	    --out build/typical.md
	@cat build/typical.md

signoff: deps netlist layout model
	signoff run $(CONFIG)

# The start-up fault planted in a copy; no bench but startup may print a figure.
dead-bias: deps netlist model
	$(PYTHON) tools/dead_bias.py

# Shortest benches at every crossing of the specification's ranges, and the
# mismatch rows at the slow and fast corners; the record keeps every miss.
crossings: deps netlist layout model
	$(PYTHON) tools/crossings.py --out doc/runs/crossings.rst

# Lee cross devices widened past the diodes in copies; outside CI.
lee-latch: deps
	$(PYTHON) tools/lee_latch.py --samples 3

# THD sweeps on the model at each corner, points on the transistors beside it; outside CI.
distortion: deps netlist layout model
	$(PYTHON) tools/distortion.py --out doc/runs/distortion.rst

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
	    --out doc/img/bode_tt.png --title "Loop gain at tt, extracted core (loop bench, signoff sim)"
	$(PYTHON) tools/plots.py step --data $(SIMS)/slope_buffer.sim.step/spec/step/tt/step.dat \
	    --out doc/img/step_tt.png --title "1 V steps at tt, extracted core (step bench, signoff sim)"
	$(PYTHON) tools/plots.py startup --data $(SIMS)/slope_buffer.sim.startup/spec/startup/tt_ramp_us_1/startup.dat \
	    --out doc/img/startup_tt.png --title "Start-up, 1 us ramp at tt, extracted core (startup bench, signoff sim)"
	$(PYTHON) tools/plots.py wake --data $(SIMS)/slope_buffer.sim.enable/spec/enable/tt_off_us_100/enable.dat \
	    --out doc/img/wake_tt.png --title "Wake-up after 100 us off at tt, extracted core (enable bench)"

# ------------------------------------------------------------------------------
# Datasheet, outside CI
# ------------------------------------------------------------------------------

# Curves that are no row of the specification, run through datasheet/datasheet.toml
# into build/datasheet; the plots and their record read only those folders.
datasheet-runs: deps netlist layout model
	$(PYTHON) tools/datasheet_runs.py -j 2

datasheet-plots: deps
	$(PYTHON) tools/datasheet_plots.py --record doc/runs/datasheet.rst

# Electrical characteristics from the spec tables of sign-off runs, by default
# those of make signoff.
TABLE_RUNS ?= build/signoff/slope_buffer
datasheet-table: deps
	$(PYTHON) tools/datasheet_table.py $(TABLE_RUNS) --out doc/datasheet_characteristics.rst

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf build
