* psrr.sp : 50 mV supply tone at 100 kHz to the differential output

.include benches/include/harness.inc

* ---- supply with its tone, idle source
vdd vdd 0 dc {vdd} sin({vdd} 0.05 100k)
vsigp sigp 0 dc 0.9
vsign sign 0 dc 0.9

* ---- code 8
* A 25 ns step reads the same rejection as 10 ns to 0.01 dB (tt and
* ff_hot_rchigh samples) in half the time, and the bench runs 100 times.
.control
set num_threads=1
alter etrim3 gain = 1
save v(outp) v(outn) v(vdd)
tran 25n 50u 0 25n
write psrr.raw v(outp) v(outn) v(vdd)
.endc
.end
