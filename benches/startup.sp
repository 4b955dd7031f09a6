* startup.sp : bias start-up from a slow supply ramp, then a 100 kHz tone

.include benches/include/harness.inc
.include benches/include/trim_search.inc

* The simulator's own leakage is made too small to start the beta
* multiplier, so only the start-up device can bring the bias up.
.option gmin=1e-15

* ---- supply ramp from 0 V and a 100 mV peak differential tone
vdd vdd 0 dc {vdd} pwl(0 0 200u {vdd})
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0.05 100k)
vsign sign 0 dc 0.9 ac -0.5 sin(0.9 -0.05 100k)

* uic starts every node at 0 V with the supply, with no operating point.
* The record is the last 3 periods, 205 to 235 us. It opens after the clean
* bias is up at ss_cold (157 us) and the ramp has ended, and it closes before
* a bias without its start-up device starts from leakage at ff_hot (487 us).
.control
set num_threads=1
save v(outp) v(outn) v(sigp) v(sign)
tran 50n 235u 0 50n uic
write startup.raw v(outp) v(outn) v(sigp) v(sign)
.endc
.end
