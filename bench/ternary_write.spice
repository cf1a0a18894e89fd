Bulseg ternary write bench: word 15 written with don't cares and searched right after each write

.include ../netlist/ternary_row.spice
.include ../netlist/ternary_replica_row.spice
.include ../netlist/ternary_dummy_column.spice
.include ../netlist/ternary_write_port.spice
.include ../build/xschem/cam16t.spice
.include ../build/xschem/cam_tie1.spice
.include ../build/xschem/cam_tie0.spice
.include ../build/xschem/ternary_ml_ctrl.spice
.include ../build/xschem/ternary_replica_ctrl.spice
.include ../build/xschem/timing_ctrl.spice
.include ../build/xschem/wl_decoder.spice
.include ../build/xschem/ternary_write_driver.spice
.include ../build/xschem/sl_driver.spice
.include ../build/xschem/ternary_sl_driver.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/ref_gen.spice
.include ../build/stim/ternary_write.spice

vvdd vdd 0 {vdd}
vvddml_timing vddml_timing 0 {vdd}
vvddml_row vddml_row 0 {vdd}
vvddml_replica vddml_replica 0 {vdd}
vvddml_ref vddml_ref 0 {vdd}

.include ternary_write_dut.spice

.option klu
.save v(clk) v(vdd) v(match15) v(ml15) v(wl15) v(sae)

.control
set wr_singlescale
set wr_vecnames
run
wrdata ternary_write.dat v(clk) v(vdd) v(match15) v(ml15) v(wl15) v(sae)
.endc
.end
