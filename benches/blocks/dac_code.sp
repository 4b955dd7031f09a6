kgf_trim_dac code sweep into a tail of 9 units
* ============================================================================
* dac_code.sp : tail current against trim code at one corner
* ============================================================================

.include build/blocks/tt.spice
.include build/netlist/kgf_bias.spice
.include build/netlist/kgf_trim_dac.spice
.csparam vdd_nom={vdd}

* ---------------------------------------------------------------------------
* Bias, DAC and trim drive
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
xbias iref_out vdd 0 kgf_bias
vmeas iref_out iref 0
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac

vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 0
vbit3 drive3 0 0
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k

* ---------------------------------------------------------------------------
* Core tail, 9 units, drain held at 0.3 V
* ---------------------------------------------------------------------------
vdrain_hi tail_hi 0 0.3
xtail_hi1 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi2 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi3 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi4 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi5 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi6 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi7 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi8 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_hi9 tail_hi vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* ---------------------------------------------------------------------------
* Core tail, 9 units, drain held at 0.12 V
* ---------------------------------------------------------------------------
vdrain_lo tail_lo 0 0.12
xtail_lo1 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo2 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo3 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo4 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo5 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo6 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo7 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo8 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtail_lo9 tail_lo vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* ---------------------------------------------------------------------------
* One unit on each output, drain held at 0.3 V
* ---------------------------------------------------------------------------
vdrain_unit unit_d 0 0.3
vunit_tail unit_d unit_tail 0
vunit_cm unit_d unit_cm 0
xunit_tail unit_tail vtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xunit_cm unit_cm vbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Codes 0 to 15
* ---------------------------------------------------------------------------
let code = 0
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor((code - 8 * bit3) / 4)
  let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level0 = bit0 * vdd_nom
  let level1 = bit1 * vdd_nom
  let level2 = bit2 * vdd_nom
  let level3 = bit3 * vdd_nom
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  op

  let diode = @m.xdac.xmptail.msky130_fd_pr__pfet_01v8_lvt[id]
  let tail_hi = -i(vdrain_hi)
  let tail_lo = -i(vdrain_lo)
  let copy_hi = tail_hi / (9 * diode)
  let copy_lo = tail_lo / (9 * diode)
  echo "diode_code$&code = $&diode"
  echo "tail_300mv_code$&code = $&tail_hi"
  echo "tail_120mv_code$&code = $&tail_lo"
  echo "copy_300mv_code$&code = $&copy_hi"
  echo "copy_120mv_code$&code = $&copy_lo"
  if code eq 0
    set tail_code0 = $&tail_hi
  end
  if code eq 8
    set iref_code8 = $&i(vmeas)
    set supply_code8 = $&i(vsupply)
    set unit_tail = $&i(vunit_tail)
    set unit_cm = $&i(vunit_cm)
  end
  if code eq 15
    set tail_code15 = $&tail_hi
  end
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Summary
* ---------------------------------------------------------------------------
let range_15_0 = $tail_code15 / $tail_code0
print range_15_0

let iref_code8 = $iref_code8
let supply_code8 = -$supply_code8
let unit_tail = $unit_tail
let unit_cm = $unit_cm
let ratio_cm = unit_cm / unit_tail
print iref_code8 supply_code8 unit_tail unit_cm ratio_cm
.endc
.end
