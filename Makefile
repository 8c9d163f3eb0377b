# ----------------------------------------------------------------------------
# Makefile: Elltick views from source
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

LEAVES   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists test logic-test tcl-test staircase crossings clean

all: netlists build/staircase_cosim.vvp build/staircase_stimulus.inc layout

netlists: $(NETLISTS)

# ---- Leaf cells: xschem to SPICE ---------------------------------------------

build/%.spice: cells/%.sch
	@mkdir -p build "$$HOME/.xschem"
	$(XSCHEM) -o build $<
	@test -s $@

# ---- Drawn core ----------------------------------------------------------------

include layout/layout.mk

# ---- Logic: Icarus images --------------------------------------------------

IVERILOG  := iverilog -g2012
LOGIC_RTL := rtl/elltick_logic.sv

build/staircase_cosim.vvp: $(LOGIC_RTL) benches/cosim/staircase_monitor.sv benches/cosim/staircase_cosim.sv
	@mkdir -p build
	$(IVERILOG) -o $@ -s staircase_cosim $^

build/elltick_logic_tb.vvp: $(LOGIC_RTL) tests/logic/ring_model.sv tests/logic/elltick_logic_tb.sv
	@mkdir -p build
	$(IVERILOG) -o $@ -s elltick_logic_tb $^

build/elltick_logic_reset_tb.vvp: $(LOGIC_RTL) tests/logic/ring_model.sv tests/logic/elltick_logic_reset_tb.sv
	@mkdir -p build
	$(IVERILOG) -o $@ -s elltick_logic_reset_tb $^

# ---- Staircase stimulus ----------------------------------------------------------

build/staircase_stimulus.inc: tcl/stimulus.tcl tcl/staircase.tcl
	@mkdir -p build
	tclsh tcl/stimulus.tcl $@

# ---- Tests ---------------------------------------------------------------------

logic-test: build/elltick_logic_tb.vvp build/elltick_logic_reset_tb.vvp
	vvp -n build/elltick_logic_tb.vvp
	vvp -n build/elltick_logic_reset_tb.vvp

tcl-test:
	@for test in tests/test_*.tcl; do echo "$$test"; tclsh $$test || exit 1; done

test: logic-test tcl-test

# ---- Main job: the staircase at typical ---------------------------------------------

STAIRCASE_OUT := build/staircase_typ

staircase: all
	signoff sim signoff/elltick.toml staircase --corner typ --out $(STAIRCASE_OUT)
	tclsh tcl/staircase.tcl --steps $$(find $(STAIRCASE_OUT) -name codes.txt | head -n 1)

# ---- Corner crossings, outside sign-off --------------------------------------------------

CROSSINGS       := x_ss_cold,x_ff_hot_low,x_ss_cold_bcs,x_ss_hot_bcs,x_ff_cold_wcs,x_ff_hot_wcs
CROSSING_BENCHES := ring window latch counter
CROSSING_JOBS    ?= $(shell nproc)

crossings: all
	signoff sim crossings/elltick_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j $(CROSSING_JOBS) --out build/crossings | tee build/crossings.txt

clean:
	rm -rf build
