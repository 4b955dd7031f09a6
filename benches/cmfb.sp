* cmfb.sp : phase margin of each node's common-mode loop, codes 0, 8, 15

* ---- filter blocks with the three loops brought out
.include spice/kgf_ladder_params.spice
.include spice/kgf_ladder.spice
vdd vdd 0 {vdd}
vcm vcm 0 0.9
.include benches/include/trim_pins.inc
xbias iref vdd 0 kgf_bias
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd 0 kgf_trim_dac
xladder inp inn outp outn vcm vtail vbias
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd 0 kgf_ladder
rsp vcm inp 1k
rsn vcm inn 1k
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ---- Tian probes, one per node: voltage in series from cmo to cmi, current into cmi
vprobe1 cmi1 cmo1 dc 0 ac 0
iprobe1 0 cmi1 dc 0 ac 0
vprobe2 cmi2 cmo2 dc 0 ac 0
iprobe2 0 cmi2 dc 0 ac 0
vprobe3 cmi3 cmo3 dc 0 ac 0
iprobe3 0 cmi3 dc 0 ac 0

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(cmo)/v(cmi) with the voltage probe on,
* Ti = i(vprobe)/(1 - i(vprobe)) with the current probe on.
.control
set num_threads=1
set worst = 360
foreach code 0 8 15
  alter etrim0 gain = trim_bit($code, 1)
  alter etrim1 gain = trim_bit($code, 2)
  alter etrim2 gain = trim_bit($code, 4)
  alter etrim3 gain = trim_bit($code, 8)
  foreach node 1 2 3
    alter vprobe$node ac = 1
    ac dec 20 10k 1g
    set voltage_plot = $curplot
    alter vprobe$node ac = 0
    alter iprobe$node ac = 1
    ac dec 20 10k 1g
    alter iprobe$node ac = 0
    let current_in = i(vprobe$node)
    let tv = -{$voltage_plot}.v(cmo$node)/{$voltage_plot}.v(cmi$node)
    let ti = current_in/(1 - current_in)
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop_gain)
    let loop_phase = 180 + 180/pi*cph(loop_gain)
    meas ac unity_hz when loop_db=0 fall=1
    meas ac margin find loop_phase when loop_db=0 fall=1
    echo "pm_code{$code}_node{$node} = $&margin"
    if margin < $worst
      let margin_now = margin
      set worst = "$&margin_now"
    end
  end
end
echo "pm_deg = $worst"
.endc
.end
