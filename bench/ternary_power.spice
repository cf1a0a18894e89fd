Bulseg ternary power bench: 16 random ternary words, a quarter of their bits don't care, random keys at 200 MHz

.include ternary_macro_dut.spice
.include ../build/stim/ternary_power.spice

.option klu
.save v(clk) v(vdd) i(vvdd) i(vvddml_row) i(vvddml_replica) i(vvddml_ref) i(vvddml_preb) v(match0) v(match1) v(match2) v(match3) v(match4)
+ v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12)
+ v(match13) v(match14) v(match15)

.control
* Where the operating point's first iteration fails, find it by a 5 ns transient with
* the supplies ramped over 2 ns rather than by gmin and source stepping: at sf_cold
* gmin stepping ran for over 25 minutes without an operating point.
optran 1 0 0 10p 5n 2n
set wr_singlescale
set wr_vecnames
run
wrdata power.dat v(clk) v(vdd) i(vvdd) i(vvddml_row) i(vvddml_replica) i(vvddml_ref) i(vvddml_preb) v(match0) v(match1) v(match2) v(match3)
+ v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11)
+ v(match12) v(match13) v(match14) v(match15)
.endc
.end
