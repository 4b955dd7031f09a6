* core_fit.sp : G, go and capacitances of the three cores at one code

* ---- corner, cells and trim code, written by the ladder fit
.include build/fit/corner.spice
.include build/fit/cells.spice
.include build/fit/code.spice

* ---- bias and DAC at that code
vdd vdd 0 {vdd}
vcm vcm 0 0.9
xbias iref vdd 0 kgf_bias
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac

.control
setcs core_raw = build/fit/core_sweep.raw
op
let unit_ua = @m.xdac.xmntail.msky130_fd_pr__nfet_01v8[id]*1e6
print unit_ua
.endc

.include benches/include/core_cells.inc
.end
