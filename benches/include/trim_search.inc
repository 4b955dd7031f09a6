* ============================================================================
* trim_search.inc : pick the trim code at 27 C, then hold it
* ============================================================================
* Needs the harness and an AC source on sigp and sign with a 1 V difference.
* Sets the trim pins to the code whose cutoff lies nearest 1 MHz at 27 C,
* prints every code's cutoff and the code, and restores the corner
* temperature.
.control
op
let corner_temp = v(temperature)
set corner_temp = "$&corner_temp"
option temp=27

* ---- sixteen codes at 27 C
setplot const
set trim_code = 0
set trim_error = 1e9
let code = 0
while code < 16
  alter etrim0 gain = trim_bit(code, 1)
  alter etrim1 gain = trim_bit(code, 2)
  alter etrim2 gain = trim_bit(code, 4)
  alter etrim3 gain = trim_bit(code, 8)
  set code_now = "$&code"
  ac dec 50 10k 5meg
.include benches/include/cutoff.inc
  echo "fc_code{$code_now}_hz = $&cutoff"
  let error = abs(cutoff - 1e6)
  if error < $trim_error
    set trim_code = "$code_now"
    let error_now = error
    set trim_error = "$&error_now"
  end
  setplot const
  let code = code + 1
end

* ---- hold the nearest code
alter etrim0 gain = trim_bit($trim_code, 1)
alter etrim1 gain = trim_bit($trim_code, 2)
alter etrim2 gain = trim_bit($trim_code, 4)
alter etrim3 gain = trim_bit($trim_code, 8)
option temp=$corner_temp
echo "trim_code = $trim_code"
destroy all
.endc
