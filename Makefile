# Bulseg build: schematic netlists, bench stimuli, simulation and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/bulseg.toml
comma := ,

# leaf schematics; in the binary macro cam10t, the tie cells and the row controllers reach
# signoff through the drawn rows
CELLS := cam10t cam_tie1 cam_tie0 ml_ctrl replica_ctrl ref_gen sense_latch sl_driver \
         write_driver wl_decoder timing_ctrl in_latch priority_encoder \
         cam16t ternary_ml_ctrl ternary_replica_ctrl ternary_sl_driver ternary_write_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/stim/macro.spice build/stim/power.spice build/stim/hazard.spice build/stim/array.spice \
           build/stim/compare.spice build/stim/ternary_macro.spice build/stim/ternary_hazard.spice \
           build/stim/ternary_power.spice build/stim/ternary_write.spice

.PHONY: all setup netlists stimuli sim test unit signoff plots layout-plots crossings hazard-step clean

all: setup netlists stimuli layout

# Debian packages the flow needs beyond the kit's tools; xschem wants $(HOME)/.xschem
setup:
	@for tool in ngspice xschem signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq --no-install-recommends tcl; }
	@mkdir -p "$(HOME)/.xschem"

netlists: $(NETLISTS)

# xschem exits 0 on a bad schematic, so an empty or subcircuit-less netlist fails here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

stimuli: $(STIMULI)

build/stim/%.spice: tests/cases/%_sequence.txt bench/stim.tcl bench/lib/sequence.tcl
	@mkdir -p build/stim
	tclsh bench/stim.tcl $< $@

# the hazard bench holds word 15 alone, as its critical row
build/stim/hazard.spice: tests/cases/hazard_sequence.txt bench/stim.tcl bench/lib/sequence.tcl
	@mkdir -p build/stim
	tclsh bench/stim.tcl $< $@ xrow. 15

# the array bench names cells as the flat extraction of cam_array does
build/stim/array.spice: tests/cases/array_sequence.txt bench/stim.tcl bench/lib/sequence.tcl
	@mkdir -p build/stim
	tclsh bench/stim.tcl $< $@ xarray.xw%d_

# the ternary macro holds the X and Y cells of its schematic rows and drives the mask pins
build/stim/ternary_macro.spice: tests/cases/ternary_macro_sequence.txt bench/stim.tcl bench/lib/sequence.tcl
	@mkdir -p build/stim
	tclsh bench/stim.tcl -ternary $< $@

# the ternary hazard bench holds word 15 alone, as the binary one
build/stim/ternary_hazard.spice: tests/cases/ternary_hazard_sequence.txt bench/stim.tcl bench/lib/sequence.tcl
	@mkdir -p build/stim
	tclsh bench/stim.tcl -ternary $< $@ xrow. 15

# the ternary write bench writes word 15 alone, through the write port
build/stim/ternary_write.spice: tests/cases/ternary_write_sequence.txt bench/stim.tcl bench/lib/sequence.tcl
	@mkdir -p build/stim
	tclsh bench/stim.tcl -ternary $< $@ xrow. 15

build/stim/ternary_power.spice: tests/cases/ternary_power_sequence.txt bench/stim.tcl bench/lib/sequence.tcl
	@mkdir -p build/stim
	tclsh bench/stim.tcl -ternary $< $@

# the hazard bench's stand-in rows follow the cell's compare width
build/stim/compare.spice: build/xschem/cam10t.spice bench/compare.tcl
	@mkdir -p build/stim
	tclsh bench/compare.tcl $< $@

# Macro bench at typical
sim: all
	signoff sim $(CONFIG) macro --corner tt

# datasheet plots (need Debian's gnuplot-nox): the race from the hazard bench at typical,
# and clock to flag and the power bench's energy ledger from the last signoff run of $(CONFIG)
plots: all
	signoff sim $(CONFIG) hazard --corner tt --samples 0
	gnuplot -c doc/plots/race.gp build/signoff/bulseg.sim.hazard/spec/hazard/tt/hazard.dat doc/plots/race_tt.png
	tclsh doc/plots/figures.tcl build/signoff/bulseg/spec/values.csv \
	    build/signoff/bulseg/spec/power/tt/post.log build/plots
	gnuplot -c doc/plots/clk_to_flag.gp build/plots/clk_to_flag.dat doc/plots/clk_to_flag.png
	gnuplot -c doc/plots/energy.gp build/plots/energy.dat doc/plots/energy.png

# hazard, offset and macro benches once at each crossing of crossings/bulseg.toml, outside
# CI; at most four macro runs at once, since each holds about 4 GB
CROSSINGS := x_ss_cold_rclow x_ff_hot_lowv x_ss_hot_lowv x_ff_cold_highv x_ss_hot_highv x_sf_hot_highv \
             x_fs_cold_highv x_tt_hot_lowv x_tt_cold_highv
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in hazard offset; do \
	    signoff sim crossings/bulseg.toml $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1; \
	    tail -n 4 build/crossings/$$bench-$$corner.log; \
	done; done
	@echo $(CROSSINGS) | tr ' ' '\n' | xargs -P 4 -I CORNER sh -c \
	    'signoff sim crossings/bulseg.toml macro --corner CORNER --out build/crossings/macro-CORNER \
	        > build/crossings/macro-CORNER.log 2>&1; tail -n 4 build/crossings/macro-CORNER.log'

# the hazard deck at its own largest step and at a fifth of it, at every corner,
# outside CI, since the fine step takes about twice as long
hazard-step: all
	@mkdir -p build/sweeps
	signoff sim sweeps/hazard_step.toml hazard_step --samples 0 --out build/sweeps/hazard_step \
	    > build/sweeps/hazard_step.log 2>&1; status=$$?; cat build/sweeps/hazard_step.log; exit $$status

# layout pictures for the datasheet, with KLayout's own Python
layout-plots: layout
	klayout -zz -r doc/plots/layout.py -rd gds=build/layout/cam_row.gds -rd png=doc/plots/cam_row.png -rd width=1400
	klayout -zz -r doc/plots/layout.py -rd gds=build/layout/cam_array.gds -rd png=doc/plots/cam_array.png -rd width=480

unit: setup
	tclsh tests/all.tcl

# Every configuration in signoff/, each run to its verdict even after another has
# failed, so that one failing configuration hides none of the others; make stops
# with exit 1 once all have run if any of them ended FAIL or ERROR.
#
# The configurations run in lanes of job slots: bulseg_ternary, bulseg and cam_array
# one after the other on eight slots, and the short cam_row run beside them on one.
# Their logs follow one another in this order once every lane has ended. Every
# whole-macro run passes one start gate for memory (bench/lib/heavy.tcl). The
# ternary configuration goes first, while cam_row's hazard runs still hold memory,
# because its whole-macro runs go two at a time where the binary ones go five at a
# time. Side by side, the binary whole-macro runs waited at the gate until every
# ternary one had started. A configuration in signoff/ that is not in a lane stops
# the target.
SIGNOFF_LANES := signoff/bulseg_ternary.toml:8,signoff/bulseg.toml:8,signoff/cam_array.toml:8 signoff/cam_row.toml:1

# ngspice's heap on transparent huge pages where the kernel offers them (madvise):
# the same waveforms, byte for byte, in about a fifth less CPU time
signoff: export GLIBC_TUNABLES := glibc.malloc.hugetlb=1
signoff: all
	@listed=" $(subst $(comma), ,$(SIGNOFF_LANES)) "; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    case "$$listed" in *" $$config:"*) ;; *) echo "signoff: $$config is in no lane of SIGNOFF_LANES"; exit 1;; esac; \
	done
	@rm -f build/signoff-*.log build/signoff-*.status
	@index=0; \
	for lane in $(SIGNOFF_LANES); do \
	    index=$$((index + 1)); \
	    ( status=0; \
	      for run in $$(echo "$$lane" | tr , ' '); do \
	          signoff run $${run%:*} -j $${run##*:} || status=1; \
	      done; \
	      echo $$status > build/signoff-$$index.status ) > build/signoff-$$index.log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for index in $$(seq 1 $$index); do \
	    cat build/signoff-$$index.log; \
	    [ "$$(cat build/signoff-$$index.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

test: all
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

# layout of the drawn core
-include layout/layout.mk

# the timed model and the self-test controller
include model/model.mk
include rtl/bist.mk
include bench/cosim.mk
