# ----------------------------------------------------------------------------
# layout.mk: drawn core, checks and picture
# ----------------------------------------------------------------------------

PDK_ROOT      ?= /opt/pdk
MAGIC         := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC   := python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
NETGEN_SETUP  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

LAYOUT_DIR    := build/layout
LAYOUT_GDS    := $(LAYOUT_DIR)/elltick_core.gds
LAYOUT_LEAVES := stage vmref latch schmitt cklatch

.PHONY: layout layout-drc layout-lvs layout-png

layout: $(LAYOUT_GDS)

# ---- Drawing and extraction ------------------------------------------------

# Magic extracts a flattened copy, elltick_core_flat, so its netlists are
# renamed to the cell they stand for. The capacitance netlist carries its own
# wiring, so its transistors get pre_layout=0 as in signoff's extraction: the
# kit's default of 1 adds estimated overlap charge on top.
$(LAYOUT_GDS): layout/elltick_core.tcl layout/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@ $(LAYOUT_DIR)/elltick_core.ext.spice $(LAYOUT_DIR)/elltick_core.lvs.spice $(LAYOUT_DIR)/elltick_core.magic_drc.txt
	$(MAGIC) layout/elltick_core.tcl < /dev/null > $(LAYOUT_DIR)/elltick_core.magic.log 2>&1
	sed -i 's/elltick_core_flat/elltick_core/' $(LAYOUT_DIR)/elltick_core.ext.spice $(LAYOUT_DIR)/elltick_core.lvs.spice
	sed -i -E '/ sg13_lv_[np]mos /s/$$/ pre_layout=0/' $(LAYOUT_DIR)/elltick_core.ext.spice
	@grep -q '^\.subckt elltick_core ' $(LAYOUT_DIR)/elltick_core.ext.spice
	@grep -q '^\.subckt elltick_core ' $(LAYOUT_DIR)/elltick_core.lvs.spice
	@test -s $(LAYOUT_DIR)/elltick_core.magic_drc.txt
	@test -s $@

# ---- DRC -------------------------------------------------------------------

# The Magic count is printed and not judged, because its MIM.e rule also
# flags the top plates' own wiring, which the kit's KLayout deck accepts.
layout-drc: $(LAYOUT_GDS)
	rm -rf $(LAYOUT_DIR)/drc
	$(KLAYOUT_DRC) --path=$(LAYOUT_GDS) --topcell=elltick_core \
	    --run_dir=$(LAYOUT_DIR)/drc --mp=1 --density_thr=1 --no_density \
	    > $(LAYOUT_DIR)/drc.log 2>&1 || { tail -n 20 $(LAYOUT_DIR)/drc.log; exit 1; }
	grep "DRC Check Passed" $(LAYOUT_DIR)/drc.log
	@echo "Magic DRC:"; cat $(LAYOUT_DIR)/elltick_core.magic_drc.txt

# ---- LVS -------------------------------------------------------------------

# Run on its own, this file has the main Makefile write the leaf netlists.
# Included there, that Makefile's own rule applies.
ifeq ($(firstword $(MAKEFILE_LIST)),layout/layout.mk)
$(LAYOUT_LEAVES:%=build/elltick_%.spice): build/elltick_%.spice: cells/elltick_%.sch
	$(MAKE) -f Makefile $@
endif

# Schematic side, the core netlist with its leaf netlists read in place
$(LAYOUT_DIR)/elltick_core.ref.spice: spice/elltick_core.spice $(LAYOUT_LEAVES:%=build/elltick_%.spice)
	@mkdir -p $(LAYOUT_DIR)
	cat $(LAYOUT_LEAVES:%=build/elltick_%.spice) > $@
	sed '/^\.include/d' spice/elltick_core.spice >> $@

# Each dummy stage holds 38 transistors with every terminal on one net, so
# netgen drops shorted devices on both sides.
$(LAYOUT_DIR)/lvs_setup.tcl:
	@mkdir -p $(LAYOUT_DIR)
	printf '%s\n' \
	    'source $(NETGEN_SETUP)' \
	    'foreach device {sg13_lv_nmos sg13_lv_pmos} {' \
	    '    if {[lsearch $$cells1 $$device] >= 0} { ignore shorted "-circuit1 $$device" }' \
	    '    if {[lsearch $$cells2 $$device] >= 0} { ignore shorted "-circuit2 $$device" }' \
	    '}' > $@

# netgen prints a size or length mismatch after its final result line, which
# still reads as a match, so the property errors are checked apart.
layout-lvs: $(LAYOUT_GDS) $(LAYOUT_DIR)/elltick_core.ref.spice $(LAYOUT_DIR)/lvs_setup.tcl
	netgen -batch lvs "$(LAYOUT_DIR)/elltick_core.lvs.spice elltick_core" \
	    "$(LAYOUT_DIR)/elltick_core.ref.spice elltick_core" \
	    $(LAYOUT_DIR)/lvs_setup.tcl $(LAYOUT_DIR)/lvs.out > $(LAYOUT_DIR)/lvs.log 2>&1
	sed -n '/^Subcircuit summary/,/^Netlists/p' $(LAYOUT_DIR)/lvs.out | grep "^Number of"
	grep "Final result: Circuits match uniquely" $(LAYOUT_DIR)/lvs.out
	! grep -A 2 "Property errors were found" $(LAYOUT_DIR)/lvs.out

# ---- Picture ---------------------------------------------------------------

layout-png: doc/elltick_core_layout.png

doc/elltick_core_layout.png: $(LAYOUT_GDS) layout/elltick_core_png.tcl
	$(MAGIC) layout/elltick_core_png.tcl < /dev/null > $(LAYOUT_DIR)/elltick_core_png.log 2>&1
	grep "elltick_core_png: generated" $(LAYOUT_DIR)/elltick_core_png.log
