* core_fit.sp : G, Gt1, Gt3, go and capacitances of the cores at the typical code

* ---- corner, cells and fit parameters, written by the ladder fit
.include build/fit/corner.spice
.include build/fit/core.spice
.include build/netlist/kgf_bias.spice
.include build/netlist/kgf_trim_dac.spice
.include build/fit/terminations.spice

* ---- bias and DAC at the typical code 6
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vtrim0 trim0 0 0
vtrim1 trim1 vdd 0
vtrim2 trim2 vdd 0
vtrim3 trim3 0 0
xbias iref vdd 0 kgf_bias
xdac iref trim0 trim1 trim2 trim3 vtail vtail_t1 vtail_t3 vbias vdd 0 kgf_trim_dac

* ---- inputs at vcm plus and minus vd/2, AC on the signal core only
vd vd 0 0
vac ac_in 0 dc 0 ac 1
ein inp vcm vd 0 0.5
ein2 inn vcm vd 0 -0.5
eacp inp_s inp ac_in 0 1

* ---- outputs held at vcm plus and minus vx/2
* Each core's output current flows into its own pair of sources, so G is
* the current into a floating capacitor per differential input volt.
vx vx 0 0
vxac x_ac 0 dc 0 ac 0
esp sp vcm vx 0 0.5
esn sn vcm vx 0 -0.5
esac spx sp x_ac 0 0.5
esacn snx sn x_ac 0 -0.5
e1p t1p vcm vx 0 0.5
e1n t1n vcm vx 0 -0.5
e3p t3p vcm vx 0 0.5
e3n t3n vcm vx 0 -0.5
xsig inp_s inn spx snx vcm vtail vbias cms cms vdd 0 kgf_core
xt1 inp inn t1p t1n vcm vtail_t1 vtail_t1 cm1 cm1 vdd 0 kgf_core
xt3 inp inn t3p t3n vcm vtail_t3 vtail_t3 cm3 cm3 vdd 0 kgf_core

.control
op
let unit_ua = @m.xdac.xmntail.msky130_fd_pr__nfet_01v8[id]*1e6
let unit_cm_ua = @m.xdac.xmncm.msky130_fd_pr__nfet_01v8[id]*1e6
print unit_ua unit_cm_ua

* G of each core, from a 20 mV differential sweep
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

* go at the outputs, inputs at vcm
dc vx -0.01 0.01 0.001
let go_current = (i(esp) - i(esn))/2
let go_slope = deriv(go_current)
let go_us = -go_slope[10]*1e6
print go_us

* input capacitance per side and the phase of G, at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = imag(-i(eacp))/(2*pi*1meg)*1e15
let g_phase_deg = ph((i(esac) - i(esacn))/2)*180/pi
print cin_ff g_phase_deg

* output capacitance per side
alter vac ac = 0
alter vxac ac = 1
ac lin 1 1meg 1meg
let cout_ff = imag(-i(esac))/(0.5*2*pi*1meg)*1e15
print cout_ff
.endc
.end
