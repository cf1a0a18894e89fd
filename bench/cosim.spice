* Bulseg under its self-test controller in Icarus, included by the deck of bench/cosim.tcl

vvdd vdd 0 {vdd}
vvddml vddml 0 {vdd}

xdut clk we waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ se key0 key1 key2 key3 key4 key5 key6 key7
+ key8 key9 key10 key11 key12 key13 key14 key15
+ match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15
+ hit addr0 addr1 addr2 addr3
+ vdd vddml 0 bulseg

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

* logic inputs
aclk [clk] [dclk] sense
actrl [test_en rst_n] [dtest_en drst_n] sense
amatch [match15 match14 match13 match12 match11 match10 match9 match8
+ match7 match6 match5 match4 match3 match2 match1 match0]
+ [dmatch15 dmatch14 dmatch13 dmatch12 dmatch11 dmatch10 dmatch9 dmatch8
+ dmatch7 dmatch6 dmatch5 dmatch4 dmatch3 dmatch2 dmatch1 dmatch0] sense

* controller, with each vector's MSB on the first node of its group
alogic [dmatch15 dmatch14 dmatch13 dmatch12 dmatch11 dmatch10 dmatch9 dmatch8
+ dmatch7 dmatch6 dmatch5 dmatch4 dmatch3 dmatch2 dmatch1 dmatch0 dtest_en drst_n dclk]
+ [ddone dpass dfail3 dfail2 dfail1 dfail0 dse
+ dkey15 dkey14 dkey13 dkey12 dkey11 dkey10 dkey9 dkey8
+ dkey7 dkey6 dkey5 dkey4 dkey3 dkey2 dkey1 dkey0
+ dwe dwaddr3 dwaddr2 dwaddr1 dwaddr0
+ dwdata15 dwdata14 dwdata13 dwdata12 dwdata11 dwdata10 dwdata9 dwdata8
+ dwdata7 dwdata6 dwdata5 dwdata4 dwdata3 dwdata2 dwdata1 dwdata0] controller

* macro pins through 2 kohm
adrive [dwe dse dwaddr0 dwaddr1 dwaddr2 dwaddr3
+ dwdata0 dwdata1 dwdata2 dwdata3 dwdata4 dwdata5 dwdata6 dwdata7
+ dwdata8 dwdata9 dwdata10 dwdata11 dwdata12 dwdata13 dwdata14 dwdata15
+ dkey0 dkey1 dkey2 dkey3 dkey4 dkey5 dkey6 dkey7
+ dkey8 dkey9 dkey10 dkey11 dkey12 dkey13 dkey14 dkey15]
+ [we_source se_source waddr0_source waddr1_source waddr2_source waddr3_source
+ wdata0_source wdata1_source wdata2_source wdata3_source
+ wdata4_source wdata5_source wdata6_source wdata7_source
+ wdata8_source wdata9_source wdata10_source wdata11_source
+ wdata12_source wdata13_source wdata14_source wdata15_source
+ key0_source key1_source key2_source key3_source key4_source key5_source key6_source key7_source
+ key8_source key9_source key10_source key11_source
+ key12_source key13_source key14_source key15_source] drive
rwe we_source we 2k
rse se_source se 2k
rwaddr0 waddr0_source waddr0 2k
rwaddr1 waddr1_source waddr1 2k
rwaddr2 waddr2_source waddr2 2k
rwaddr3 waddr3_source waddr3 2k
rwdata0 wdata0_source wdata0 2k
rwdata1 wdata1_source wdata1 2k
rwdata2 wdata2_source wdata2 2k
rwdata3 wdata3_source wdata3 2k
rwdata4 wdata4_source wdata4 2k
rwdata5 wdata5_source wdata5 2k
rwdata6 wdata6_source wdata6 2k
rwdata7 wdata7_source wdata7 2k
rwdata8 wdata8_source wdata8 2k
rwdata9 wdata9_source wdata9 2k
rwdata10 wdata10_source wdata10 2k
rwdata11 wdata11_source wdata11 2k
rwdata12 wdata12_source wdata12 2k
rwdata13 wdata13_source wdata13 2k
rwdata14 wdata14_source wdata14 2k
rwdata15 wdata15_source wdata15 2k
rkey0 key0_source key0 2k
rkey1 key1_source key1 2k
rkey2 key2_source key2 2k
rkey3 key3_source key3 2k
rkey4 key4_source key4 2k
rkey5 key5_source key5 2k
rkey6 key6_source key6 2k
rkey7 key7_source key7 2k
rkey8 key8_source key8 2k
rkey9 key9_source key9 2k
rkey10 key10_source key10 2k
rkey11 key11_source key11 2k
rkey12 key12_source key12 2k
rkey13 key13_source key13 2k
rkey14 key14_source key14 2k
rkey15 key15_source key15 2k

* result pins, read by the script
aresult [ddone dpass dfail0 dfail1 dfail2 dfail3] [done pass fail0 fail1 fail2 fail3] drive

* The logic's clock-to-output delay sits in the controller model, since dac_bridge
* has no delay of its own. 0.33 ns is the larger of cell_rise and cell_fall of
* sky130_fd_sc_hd__dfxtp_1 CLK to Q in sky130_fd_sc_hd__tt_025C_1v80.lib (0.333 and
* 0.323 ns at 0.12 ns clock slew into 3.4 fF). The bridges switch at half the supply.
.model controller d_cosim simulation="ivlng" sim_args=["cosim_top.vvp"] delay=0.33n
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
