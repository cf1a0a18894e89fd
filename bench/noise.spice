* sense_latch input-referred noise, estimate from .noise of its input pair

* ngspice has no periodic noise analysis, and a StrongARM held strobed at DC sits
* with its input pair in triode, where no gain is left to refer noise through. We
* therefore take the input device on its own (5/0.24 um, as in sense_latch) at the
* bias it has while it integrates: gate at the REF level, source at ground through
* the on tail, drain high. Its input-referred noise is integrated over 1 kHz to
* 5 GHz, about the noise bandwidth of a 0.1 ns integration, and the pair counts
* twice. The drain resistor is noiseless so that only the device is counted.
.param vref = {0.6*vdd}

vvdd vdd 0 {vdd}
vin gate 0 dc {vref} ac 1
xinput drain gate 0 0 sky130_fd_pr__nfet_01v8 l=0.24 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
rload vdd drain 1k noisy=0

.noise v(drain) vin dec 20 1k 5g

.control
run
setplot noise2
let noise_uv = sqrt(2) * inoise_total * 1e6
print noise_uv
.endc

.end
