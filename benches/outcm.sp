* outcm.sp : output common mode and offset at codes 0, 8 and 15

.include benches/include/harness.inc

* ---- supply and idle source
vdd vdd 0 {vdd}
vsigp sigp 0 dc 0.9
vsign sign 0 dc 0.9

.control
set num_threads=1
set worst = 0
set worst_offset = 0
foreach code 0 8 15
  alter etrim0 gain = trim_bit($code, 1)
  alter etrim1 gain = trim_bit($code, 2)
  alter etrim2 gain = trim_bit($code, 4)
  alter etrim3 gain = trim_bit($code, 8)
  op
  let common_mode = (v(outp) + v(outn))/2
  let error_mv = abs(common_mode - 0.9)*1000
  let offset_now = abs(v(outp) - v(outn))*1000
  echo "cm_code{$code}_v = $&common_mode"
  echo "offset_code{$code}_mv = $&offset_now"
  if error_mv > $worst
    set worst = "$&error_mv"
  end
  if offset_now > $worst_offset
    set worst_offset = "$&offset_now"
  end
end
echo "cm_err_mv = $worst"
echo "offset_mv = $worst_offset"
.endc
.end
