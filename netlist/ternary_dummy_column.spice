* ternary_dummy_column: an unmasked searchline pair with a fixed key, loaded as a far column

* The replica's conducting cells take their searchlines from these, never from the
* key's drivers, so that a masked bit cannot remove the replica's miss (bit 15) or let
* its NAND tie cells conduct through both pairs and strobe early. SL rises in every
* search and SLB stays low, as the lines of a fixed key would.
.subckt ternary_dummy_column EN SL SLB VDD VSS
xdriver VDD VSS VSS EN SL SLB VDD VSS ternary_sl_driver

* 16 word rows of 1.5 um compare gates and 17 rows of column wire (6.1 um each at
* 0.2 fF/um), as ternary_array gives a key column; the replica's own cell is the 17th gate
xload_sl VSS SL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xload_slb VSS SLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl SL VSS 20.7f
cw_slb SLB VSS 20.7f
.ends ternary_dummy_column
