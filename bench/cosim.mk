# Self-test controller on the transistor macro through ngspice's d_cosim and Icarus Verilog

COSIM_SOURCES := tb/cosim_top.sv rtl/bist.sv

.PHONY: cosim cosim-logic

# the wrapper and controller compiled as bench/cosim.tcl compiles them
cosim-logic: build/cosim/cosim_top.vvp

build/cosim/cosim_top.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -s cosim_top -o $@ $(COSIM_SOURCES)

# one run of the whole macro at typical, about 4 GB
cosim: all
	signoff sim $(CONFIG) cosim --corner tt
