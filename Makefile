# ==============================================================================
# Makefile : build netlists, logic and checks of amploopmodulator
# ==============================================================================

CELLS    := bias ota1 ota2 cmfb tgate comparator clkgen
KIT      := $(PDK_ROOT)/sky130A
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELL_LIB := $(KIT)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON   ?= python3
export TMPDIR := /tmp

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout merged plots test signoff sim-tt long-tt sine-tt profile-tt bench-times crossings clean

all: netlists rtl layout merged

netlists: $(NETLISTS)

rtl: build/rtl/dsm_ctrl.spice build/rtl/dsm_ctrl_cosim.spice build/rtl/sinc3.v

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem folder.

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem -N $*.spice \
	    --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

build/lib/tt.lib: $(CELL_LIB)
	@mkdir -p build/lib
	cp $< $@

build/rtl/dsm_ctrl.v: rtl/dsm_ctrl.sv flow/synth.ys build/lib/tt.lib
	@mkdir -p build/rtl
	TERM=xterm yosys -q -l build/rtl/synth.log -s flow/synth.ys

build/rtl/sinc3.v: rtl/sinc3.sv flow/sinc3/synth.ys build/lib/tt.lib
	@mkdir -p build/rtl
	TERM=xterm yosys -q -l build/rtl/sinc3_synth.log -s flow/sinc3/synth.ys

# the RTL for d_cosim in the whole-circuit runs that don't need its transistors
build/rtl/dsm_ctrl_cosim.vvp: rtl/dsm_ctrl_cosim.sv rtl/dsm_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s dsm_ctrl_cosim -o $@ $^

# ngspice reads no variable in a model's strings, so the image's path is
# written in here
build/rtl/dsm_ctrl_cosim.spice: spice/dsm_ctrl_cosim.sp build/rtl/dsm_ctrl_cosim.vvp
	{ echo "* generated from spice/dsm_ctrl_cosim.sp by the Makefile, do not edit"; \
	  sed 's|\$$ROOT|$(CURDIR)|' $<; } > $@

build/rtl/dsm_ctrl.spice: build/rtl/dsm_ctrl.v tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $(CELL_SPICE) \
	    --ports "clk rst_n y dout valid int_rst int_rstb" -o $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic exits 0 even when the script fails, so the old output goes first and
# the new one must be there afterwards. ota1's GDS is written by a second
# Magic from the saved cells: a second gds write in one session drops the
# RPM implant of the poly resistors (Magic 8.3.629), which then extract as
# generic poly.

MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	rm -f build/layout/integrator1.gds build/layout/ota1.gds
	$(MAGIC) layout/integrator1.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/integrator1.gds || { tail -20 build/layout/magic.log; exit 1; }
	printf 'gds write build/layout/ota1.gds\nquit -noprompt\n' \
	    | $(MAGIC) build/layout/ota1.mag >> build/layout/magic.log 2>&1
	@test -s build/layout/ota1.gds || { tail -20 build/layout/magic.log; exit 1; }

# The whole-circuit benches simulate integrator1 from Magic's extraction with
# its parallel fingers merged; signoff holds it to the schematic and to
# Magic's capacitance (the extracted key in signoff/modulator.toml).
merged: netlists layout
	signoff extract signoff/integrator1.toml integrator1
	@mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/integrator1.spice \
	    build/merged/integrator1.spice

# Datasheet plots, each drawn by its script from a run of the sign-off
# configuration; the transistor runs take about 25 minutes on one core each.
# The sinc3 response is drawn from the model alone.
SIM   := signoff sim signoff/modulator.toml
RUNS  := build/signoff/modulator.sim
PLOTS := doc/plots

plots: all
	$(PYTHON) $(PLOTS)/sinc3_response.py $(PLOTS)/sinc3_response.png
	$(PYTHON_EXE) $(PLOTS)/layout_png.py build/layout/integrator1.gds integrator1 \
	    $(PLOTS)/integrator1_layout.png
	@# a missed row of the ota1 bench stops signoff sim; the plot needs only the loop records
	$(SIM) ota1 --corner tt || test -s $(RUNS).ota1/spec/ota1/tt/loop_phase2.txt
	$(PYTHON) $(PLOTS)/loop_gain.py $(RUNS).ota1/spec/ota1/tt $(PLOTS)/ota1_loop_gain.png \
	    --command "$(SIM) ota1 --corner tt"
	$(SIM) startup --corner ss_cold
	$(PYTHON) $(PLOTS)/startup.py $(RUNS).startup/spec/startup/ss_cold $(PLOTS)/bias_startup.png \
	    --command "$(SIM) startup --corner ss_cold"
	$(SIM) noise --corner ff_hot
	$(PYTHON) $(PLOTS)/noise_density.py $(RUNS).noise/spec/noise/ff_hot $(PLOTS)/ota1_noise.png \
	    --command "$(SIM) noise --corner ff_hot"
	$(SIM) model --corner ff_hot
	$(PYTHON) $(PLOTS)/model_spectrum.py $(RUNS).model/spec/model/ff_hot $(PLOTS)/model_spectrum.png \
	    --command "$(SIM) model --corner ff_hot"
	$(SIM) transfer --corner tt & $(SIM) agreement --corner tt & wait
	$(PYTHON) $(PLOTS)/level_error.py $(RUNS).transfer/spec/transfer/tt $(RUNS).agreement/spec/agreement/tt \
	    $(PLOTS)/level_error.png --command "$(SIM) transfer --corner tt and $(SIM) agreement --corner tt"

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/modulator.toml

# wall time of every bench run of the last signoff run of the modulator
bench-times:
	$(PYTHON) tools/bench_times.py build/signoff/modulator/spec

# one whole-circuit conversion at +0.5 FS beside the model, typical corner
sim-tt: all
	signoff sim signoff/modulator.toml agreement --corner tt

# block benches at the corner crossings, outside CI; table in build/crossings
crossings: netlists layout
	$(PYTHON) benches/crossings.py

# 1344 cycles of a -3 dBFS sine at tt, outside CI, at reltol=3e-4; an hour
# of CPU or more with bypass, which the decks now leave off (datasheet,
# section 6.1)
long-tt: all
	@mkdir -p build/long
	printf '%s\n' 'include = "signoff/modulator.toml"' '[[bench]]' 'name    = "long"' \
	    'deck    = "benches/long.sp"' 'post    = "python3 benches/long_post.py"' 'minutes = 360' \
	    > build/long/long.toml
	signoff sim build/long/long.toml long --corner tt | tee build/long/long-tt.txt

# CPU cost of the whole-circuit deck and its parts at tt, outside CI: four
# 41-cycle runs side by side, a few minutes each
profile-tt: all
	@mkdir -p build/profile
	printf '%s\n' 'include = "signoff/modulator.toml"' '[[bench]]' 'name    = "profile"' \
	    'command = "python3 benches/profile.py"' 'minutes = 60' \
	    'cell    = ["bias", "ota1", "ota2", "cmfb", "tgate", "comparator", "clkgen", "integrator1"]' \
	    > build/profile/profile.toml
	signoff sim build/profile/profile.toml profile --corner tt | tee build/profile/profile-tt.txt

# a -3 dBFS sine on bin 2 of a 4096-cycle record at tt, outside CI, at the
# transfer runs' reltol=1e-3, with dsm_ctrl from its RTL; 3 h 37 min on one
# core at reltol=3e-4 (design failures, section 2.27). The model runs
# its block benches at the same corner beside it, and the record is then
# set beside the model at the same tone with its noise off.
sine-tt: all
	@mkdir -p build/sine
	printf '%s\n' 'include = "signoff/modulator.toml"' '[[bench]]' 'name    = "sine"' \
	    'deck    = "benches/sine.sp"' 'post    = "python3 benches/sine_post.py"' 'minutes = 480' \
	    > build/sine/sine.toml
	signoff sim build/sine/sine.toml sine --corner tt > build/sine/sine-tt.txt & sine=$$!; \
	    signoff sim signoff/modulator.toml model --corner tt > build/sine/model-tt.txt & model=$$!; \
	    status=0; wait $$sine || status=1; wait $$model || status=1; exit $$status
	cat build/sine/sine-tt.txt
	$(PYTHON) benches/sine_compare.py build/signoff/sine.sim.sine/spec/sine/tt/bits.txt \
	    build/signoff/modulator.sim.model/spec/model/tt/figures.json | tee build/sine/compare-tt.txt

clean:
	rm -rf build
