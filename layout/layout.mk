# Bulseg drawn core: the Magic layout and the LVS schematics of the rows and the array.
# Included by the Makefile.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := cam10t cam_tie1 cam_tie0 cam_row replica_row cam_array
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_SRC := layout/build.tcl layout/lib.tcl layout/cells.tcl layout/rows.tcl $(wildcard layout/ctrl.tcl)
ROW_SPICE := build/rows/cam_row.spice build/rows/replica_row.spice build/rows/cam_array.spice

.PHONY: layout

layout: $(LAYOUT_GDS) $(ROW_SPICE)

# one Magic run writes every cell; build.tcl exits 1 when a cell is missing
$(LAYOUT_GDS) &: $(LAYOUT_SRC)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/layout/build.log 2>&1 \
	    || { tail -20 build/layout/build.log; exit 1; }
	@grep '^layout ' build/layout/build.log

# LVS schematics: the leaf netlists from xschem, then the hand-written levels above them
build/rows/cam_row.spice: build/xschem/cam10t.spice build/xschem/ml_ctrl.spice netlist/cam_row.spice
	@mkdir -p build/rows
	cat $^ > $@

build/rows/replica_row.spice: build/xschem/cam_tie1.spice build/xschem/cam_tie0.spice \
        build/xschem/replica_ctrl.spice netlist/replica_row.spice
	@mkdir -p build/rows
	cat $^ > $@

build/rows/cam_array.spice: build/xschem/cam10t.spice build/xschem/cam_tie1.spice \
        build/xschem/cam_tie0.spice build/xschem/ml_ctrl.spice build/xschem/replica_ctrl.spice \
        netlist/cam_row.spice netlist/replica_row.spice netlist/cam_array.spice
	@mkdir -p build/rows
	cat $^ > $@
