* ============================================================================
* core_cells.inc : signal, t1 and t3 cores on held outputs
* ============================================================================
* Needs kgf_core, kgf_core_t1, kgf_core_t3, vdd, vcm and the lines vtail and
* vbias. The caller sets the variable core_raw to the file that receives the
* wide differential sweep, with setcs, because set lowercases the path.

* ---- inputs at vcm plus and minus vd/2, AC on every core's inp
vd vd 0 0
vac ac_in 0 dc 0 ac 1
einp inp vcm vd 0 0.5
einn inn vcm vd 0 -0.5
eacs inp_s inp ac_in 0 1
eac1 inp_1 inp ac_in 0 1
eac3 inp_3 inp ac_in 0 1

* ---- outputs held at vcm plus and minus vx/2
* Each core's output current flows into its own pair of sources, so G is
* the current into a floating capacitor per differential input volt.
vx vx 0 0
vxac x_ac 0 dc 0 ac 0
esp sp vcm vx 0 0.5
esn sn vcm vx 0 -0.5
e1p t1p vcm vx 0 0.5
e1n t1n vcm vx 0 -0.5
e3p t3p vcm vx 0 0.5
e3n t3n vcm vx 0 -0.5
essp spx sp x_ac 0 0.5
essn snx sn x_ac 0 -0.5
e1sp t1px t1p x_ac 0 0.5
e1sn t1nx t1n x_ac 0 -0.5
e3sp t3px t3p x_ac 0 0.5
e3sn t3nx t3n x_ac 0 -0.5

* ---- the signal core and the two scaled terminations, on one tail line
xsig inp_s inn spx snx vcm vtail vbias cms cms vdd 0 kgf_core
xt1 inp_1 inn t1px t1nx vcm vtail vbias cm1 cm1 vdd 0 kgf_core_t1
xt3 inp_3 inn t3px t3nx vcm vtail vbias cm3 cm3 vdd 0 kgf_core_t3

.control
* ---- G of each core, from a 20 mV differential sweep
dc vd -0.01 0.01 0.001
let g_current = (i(esp) - i(esn))/2
let gt1_current = (i(e1p) - i(e1n))/2
let gt3_current = (i(e3p) - i(e3n))/2
let g_slope = deriv(g_current)
let gt1_slope = deriv(gt1_current)
let gt3_slope = deriv(gt3_current)
let g_us = g_slope[10]*1e6
let gt1_us = gt1_slope[10]*1e6
let gt3_us = gt3_slope[10]*1e6
print g_us gt1_us gt3_us

* ---- wide sweep for the cubic term
dc vd -0.3 0.3 0.002
let id_sig = (i(esp) - i(esn))/2
let id_t1 = (i(e1p) - i(e1n))/2
let id_t3 = (i(e3p) - i(e3n))/2
write $core_raw id_sig id_t1 id_t3

* ---- go at the outputs, inputs at vcm
dc vx -0.01 0.01 0.001
let go_current = (i(esp) - i(esn))/2
let go_t1_current = (i(e1p) - i(e1n))/2
let go_t3_current = (i(e3p) - i(e3n))/2
let go_slope = deriv(go_current)
let go_t1_slope = deriv(go_t1_current)
let go_t3_slope = deriv(go_t3_current)
let go_us = -go_slope[10]*1e6
let go_t1_us = -go_t1_slope[10]*1e6
let go_t3_us = -go_t3_slope[10]*1e6
print go_us go_t1_us go_t3_us

* ---- input capacitance per side and the phase of G, at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = imag(-i(eacs))/(2*pi*1meg)*1e15
let cin_t1_ff = imag(-i(eac1))/(2*pi*1meg)*1e15
let cin_t3_ff = imag(-i(eac3))/(2*pi*1meg)*1e15
let g_phase_deg = ph((i(essp) - i(essn))/2)*180/pi
print cin_ff cin_t1_ff cin_t3_ff g_phase_deg

* ---- output capacitance per side
alter vac ac = 0
alter vxac ac = 1
ac lin 1 1meg 1meg
let cout_ff = imag(-i(essp))/(0.5*2*pi*1meg)*1e15
let cout_t1_ff = imag(-i(e1sp))/(0.5*2*pi*1meg)*1e15
let cout_t3_ff = imag(-i(e3sp))/(0.5*2*pi*1meg)*1e15
print cout_ff cout_t1_ff cout_t3_ff
alter vac ac = 1
alter vxac ac = 0
.endc
