Bulseg hazard bench at its own largest step and at a fifth of it

.include ../netlist/cam_row.spice
.include ../netlist/replica_row.spice
.include ../build/xschem/timing_ctrl.spice
.include ../build/xschem/sl_driver.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/ref_gen.spice
.include ../build/stim/hazard.spice
.include ../build/stim/compare.spice

vvdd vdd 0 {vdd}
vvddml_timing vddml_timing 0 {vdd}
vvddml_row vddml_row 0 {vdd}
vvddml_replica vddml_replica 0 {vdd}
vvddml_ref vddml_ref 0 {vdd}

.include hazard_dut.spice

.option klu
.save v(clk) v(sae) v(ml) v(ref) v(xsa15.dp) v(xsa15.dn) v(vdd)

* The margin is the least ML - REF inside a sense window of 100 to 150 ps, so the
* second run shows whether the stimulus's own step resolves it.
.control
set wr_singlescale
set wr_vecnames
run
let margin = v(ml) - v(ref)
let split = v(xsa15.dp) - v(xsa15.dn)
wrdata hazard.dat v(clk) v(sae) margin split v(vdd)
let fine = largest_step / 5
tran $&fine $&stop_time
let margin = v(ml) - v(ref)
let split = v(xsa15.dp) - v(xsa15.dn)
wrdata hazard_fine.dat v(clk) v(sae) margin split v(vdd)
.endc
.end
