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
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac

.control
setcs core_raw = build/fit/core_sweep.raw
op
let unit_ua = @m.xdac.xmntail.msky130_fd_pr__nfet_01v8[id]*1e6
let unit_cm_ua = @m.xdac.xmncm.msky130_fd_pr__nfet_01v8[id]*1e6
print unit_ua unit_cm_ua
.endc

.include benches/include/core_cells.inc
.end
