Bulseg hazard bench: critical row, race replica and 16 sense latches on REF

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

* the rows are extracted flat, so the replica controller's M1B is xctrl_m1b
.option klu
.save v(clk) v(sae) v(ml) v(ref) v(match15) v(xsa15.dp) v(xsa15.dn) v(vdd) v(xrow.m2) v(xrow.vg) v(m2r)
+ v(xsa0.dp) v(xsa0.dn) v(preb) v(slen) v(sl15) v(slb15) v(xreplica.m1) v(xreplica.xctrl_m1b) v(xtiming.det)

.control
set wr_singlescale
set wr_vecnames
run
let margin = v(ml) - v(ref)
let split = v(xsa15.dp) - v(xsa15.dn)
let split0 = v(xsa0.dp) - v(xsa0.dn)
let sline = v(sl15) + v(slb15)
let replica_m1 = v(xreplica.m1)
let replica_m1b = v(xreplica.xctrl_m1b)
wrdata hazard.dat v(clk) v(sae) margin split v(match15) v(vdd) v(ml) v(ref) v(xrow.m2) v(xrow.vg) v(m2r)
+ split0 v(preb) v(slen) sline replica_m1 replica_m1b v(xtiming.det)
.endc
.end
