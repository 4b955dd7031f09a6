kgf_bias operating point
* ============================================================================
* bias_op.sp : Iref and gm times R of kgf_bias at one corner
* ============================================================================

.include build/blocks/tt.spice
.include build/netlist/kgf_bias.spice
.include build/netlist/kgf_trim_dac.spice

* ---------------------------------------------------------------------------
* Bias loaded by the DAC at code 8
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
xbias iref_out vdd 0 kgf_bias
vmeas iref_out iref 0
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac

rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

.control
set num_threads=1
op

let iref = i(vmeas)
let gm_mn1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_mn1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_over_id = gm_mn1 / id_mn1
let r_loop = v(xbias.src) / @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let gm_r = gm_mn1 * r_loop
let i_startup = @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
let vbn = v(xbias.vbn)
let vbp = v(xbias.vbp)
let vds_mn2 = v(xbias.vbp) - v(xbias.src)
print iref gm_mn1 gm_over_id r_loop gm_r i_startup vbn vbp vds_mn2
.endc
.end
