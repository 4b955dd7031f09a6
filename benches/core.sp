* core.sp : one kgf_core, 400 mVpp differential at 100 kHz into its next stage

* ---- typical trimmed tail current
.include spice/kgf_ladder_params.spice
.subckt tail_unit d g s
x1 d g s s sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
.subckt cmfb_unit d g s
x1 d g s s sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iunit vdd vtail {kgf_unit_typ}
xdiode vtail vtail 0 tail_unit
iunitcm vdd vbias {kgf_unit_typ}
xdiodecm vbias vbias 0 cmfb_unit

* ---- 400 mVpp differential source, 1 kOhm a side
vsigp sigp 0 dc 0.9 sin(0.9 0.1 100k)
vsign sign 0 dc 0.9 sin(0.9 -0.1 100k)
rsp sigp inp 1k
rsn sign inn 1k

* ---- core into its bench load
* A res_high_po of about 1/G across the outputs sets unity gain with a linear
* load, and 1 pF a side stands for the next stage's capacitance. A second core
* as the load would cancel the core's own third harmonic.
xdut inp inn outp outn vcm vtail vbias cm cm vdd 0 kgf_core
xload outp outn 0 sky130_fd_pr__res_high_po W=1 L=60
xcapp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xcapn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ---- a third core with its outputs held at vcm, for G
vd vd 0 0
egp gp vcm vd 0 0.5
egn gn vcm vd 0 -0.5
vheldp heldp vcm 0
vheldn heldn vcm 0
xg gp gn heldp heldn vcm vtail vbias cmg cmg vdd 0 kgf_core

.control
dc vd -0.01 0.01 0.001
let held_current = (i(vheldp) - i(vheldn))/2
let slope = deriv(held_current)
let g_us = abs(slope[10])*1e6
print g_us
tran 10n 50u 0 10n
write core.raw v(outp) v(outn)
.endc
.end
