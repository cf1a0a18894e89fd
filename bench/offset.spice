* sense_latch input offset, slow differential ramp with one decision per strobe

.param vcm = {vdd/2}
.param dstart = -40m
.param dstop = 40m
.param period = 2n
.param strobes = 161
.param tfirst = 2n
.param tend = {tfirst + strobes*period}

* supply
vvdd vdd 0 {vdd}

* inputs ramp from dstart at the first strobe to dstop at the last
vinp inp_src 0 pwl(0 {vcm + dstart/2} {tfirst} {vcm + dstart/2} {tfirst + (strobes - 1)*period} {vcm + dstop/2} {tend} {vcm + dstop/2})
vinn inn_src 0 pwl(0 {vcm - dstart/2} {tfirst} {vcm - dstart/2} {tfirst + (strobes - 1)*period} {vcm - dstop/2} {tend} {vcm - dstop/2})
rinp inp_src inp 2k
rinn inn_src inn 2k

* strobe with 100 ps edges, 50% points at tfirst + k*period
vsae sae_src 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rsae sae_src sae 2k

x1 inp inn sae q qn vdd 0 sense_latch
cq q 0 10f

.option interp
.save v(inp) v(inn) v(sae) v(q)
.tran 10p {tend}

.control
set wr_singlescale
set wr_vecnames
run
wrdata offset.txt v(inp) v(inn) v(sae) v(q)
.endc

.end
