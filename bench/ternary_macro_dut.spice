* Bulseg ternary with its supplies and flag loads

.include ../netlist/ternary_dummy_column.spice
.include ../netlist/ternary_row.spice
.include ../netlist/ternary_replica_row.spice
.include ../netlist/ternary_array.spice
.include ../netlist/ternary_write_port.spice
.include ../netlist/bulseg_ternary.spice

vvdd vdd 0 {vdd}
* one source a VDDML branch, for a power bench's energy split
vvddml_row vddml_row 0 {vdd}
vvddml_replica vddml_replica 0 {vdd}
vvddml_ref vddml_ref 0 {vdd}
vvddml_preb vddml_preb 0 {vdd}

xdut vdd vddml_row vddml_replica vddml_ref vddml_preb 0
+ clk we waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wmask0 wmask1 wmask2 wmask3 wmask4 wmask5 wmask6 wmask7
+ wmask8 wmask9 wmask10 wmask11 wmask12 wmask13 wmask14 wmask15
+ se key0 key1 key2 key3 key4 key5 key6 key7
+ key8 key9 key10 key11 key12 key13 key14 key15
+ kmask0 kmask1 kmask2 kmask3 kmask4 kmask5 kmask6 kmask7
+ kmask8 kmask9 kmask10 kmask11 kmask12 kmask13 kmask14 kmask15
+ match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15
+ hit addr0 addr1 addr2 addr3
+ bulseg_ternary_core

* next-stage load on every flag and encoder output
cmatch0 match0 0 10f
cmatch1 match1 0 10f
cmatch2 match2 0 10f
cmatch3 match3 0 10f
cmatch4 match4 0 10f
cmatch5 match5 0 10f
cmatch6 match6 0 10f
cmatch7 match7 0 10f
cmatch8 match8 0 10f
cmatch9 match9 0 10f
cmatch10 match10 0 10f
cmatch11 match11 0 10f
cmatch12 match12 0 10f
cmatch13 match13 0 10f
cmatch14 match14 0 10f
cmatch15 match15 0 10f
chit hit 0 10f
caddr0 addr0 0 10f
caddr1 addr1 0 10f
caddr2 addr2 0 10f
caddr3 addr3 0 10f
