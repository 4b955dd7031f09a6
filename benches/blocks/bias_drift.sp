kgf_bias Iref against temperature and supply
* ============================================================================
* bias_drift.sp : kgf_bias Iref over temperature and supply, typical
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

* ---------------------------------------------------------------------------
* Temperature at 1.8 V
* ---------------------------------------------------------------------------
option temp=-40
op
let iref_m40c = i(vmeas)
let gm_r_m40c = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] * v(xbias.src) / @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
set iref_m40c = $&iref_m40c
set gm_r_m40c = $&gm_r_m40c

option temp=85
op
let iref_85c = i(vmeas)
let gm_r_85c = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] * v(xbias.src) / @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
set iref_85c = $&iref_85c
set gm_r_85c = $&gm_r_85c

option temp=27
op
let iref_27c = i(vmeas)
let gm_r_27c = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] * v(xbias.src) / @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
set iref_27c = $&iref_27c
set gm_r_27c = $&gm_r_27c

* ---------------------------------------------------------------------------
* Supply at 27 C
* ---------------------------------------------------------------------------
alter vsupply dc=1.62
op
set iref_1v62 = $&i(vmeas)

alter vsupply dc=1.98
op
set iref_1v98 = $&i(vmeas)

* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------
let iref_m40c = $iref_m40c
let iref_27c = $iref_27c
let iref_85c = $iref_85c
let gm_r_m40c = $gm_r_m40c
let gm_r_27c = $gm_r_27c
let gm_r_85c = $gm_r_85c
let iref_1v62 = $iref_1v62
let iref_1v98 = $iref_1v98
let temp_cold_pct = 100 * (iref_m40c / iref_27c - 1)
let temp_hot_pct = 100 * (iref_85c / iref_27c - 1)
let supply_pct = 100 * (iref_1v98 - iref_1v62) / iref_27c
let supply_pct_per_v = supply_pct / 0.36
print iref_m40c iref_27c iref_85c gm_r_m40c gm_r_27c gm_r_85c
print iref_1v62 iref_1v98 temp_cold_pct temp_hot_pct supply_pct supply_pct_per_v
.endc
.end
