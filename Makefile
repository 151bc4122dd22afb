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

.PHONY: all netlists rtl test signoff sim-tt clean

all: netlists rtl

netlists: $(NETLISTS)

rtl: build/rtl/dsm_ctrl.spice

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

build/rtl/dsm_ctrl.spice: build/rtl/dsm_ctrl.v flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(CELL_SPICE) \
	    --ports "clk rst_n y dout int_rst int_rstb" -o $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/modulator.toml

# one whole-circuit conversion at +0.5 FS, typical corner
sim-tt: all
	signoff sim signoff/modulator.toml dc --corner tt

clean:
	rm -rf build
