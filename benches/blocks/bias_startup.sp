kgf_bias start-up from a slow supply ramp
* ============================================================================
* bias_startup.sp : kgf_bias start-up, 200 us ramp, gmin 1e-15
* ============================================================================

.include build/blocks/tt.spice
.include build/netlist/kgf_bias.spice
.include build/netlist/kgf_trim_dac.spice

* gmin at 1e-15 keeps solver conductances from feeding the loop, so only the
* start-up device can bring the bias up.
.option gmin=1e-15

* ---------------------------------------------------------------------------
* Ramp, bias and DAC load at code 8
* ---------------------------------------------------------------------------
vsupply vdd 0 pwl(0 0 200u {vdd})
xbias iref_out vdd 0 kgf_bias
vmeas iref_out iref 0
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac

rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

.control
set num_threads=1
save i(vmeas) i(vsupply) v(xbias.vbn) v(xbias.kick) @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
tran 0.5u 400u

meas tran iref_final find i(vmeas) at=390u
meas tran supply_final find i(vsupply) at=390u
meas tran vbn_final find v(xbias.vbn) at=390u
meas tran kick_final find v(xbias.kick) at=390u
meas tran startup_final find @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id] at=390u
let supply_ua = -supply_final * 1e6
let iref_ua = iref_final * 1e6
print iref_ua supply_ua
.endc
.end
