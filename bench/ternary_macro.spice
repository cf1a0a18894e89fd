Bulseg ternary macro bench: 16 writes and 14 searches at 200 MHz

.include ternary_macro_dut.spice
.include ../build/stim/ternary_macro.spice

.option klu
.save v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14)
+ v(match15) v(xdut.ml0) v(xdut.ml1) v(xdut.ml2) v(xdut.ml3) v(xdut.ml4) v(xdut.ml5)
+ v(xdut.ml6) v(xdut.ml7) v(xdut.ml8) v(xdut.ml9) v(xdut.ml10) v(xdut.ml11) v(xdut.ml12)
+ v(xdut.ml13) v(xdut.ml14) v(xdut.ml15) v(xdut.sae) v(xdut.ref) v(vdd)
+ v(hit) v(addr0) v(addr1) v(addr2) v(addr3)

.control
* Where the operating point's first iteration fails, find it by a 5 ns transient with
* the supplies ramped over 2 ns rather than by gmin and source stepping: at sf_cold
* gmin stepping ran for over 25 minutes without an operating point.
optran 1 0 0 10p 5n 2n
set wr_singlescale
set wr_vecnames
run
wrdata ternary_macro.dat v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5)
+ v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13)
+ v(match14) v(match15) v(xdut.ml0) v(xdut.ml1) v(xdut.ml2) v(xdut.ml3) v(xdut.ml4)
+ v(xdut.ml5) v(xdut.ml6) v(xdut.ml7) v(xdut.ml8) v(xdut.ml9) v(xdut.ml10) v(xdut.ml11)
+ v(xdut.ml12) v(xdut.ml13) v(xdut.ml14) v(xdut.ml15) v(xdut.sae) v(xdut.ref) v(vdd)
+ v(hit) v(addr0) v(addr1) v(addr2) v(addr3)
.endc
.end
