#!/usr/bin/env bash
# ============================================================================
# run.sh : bias and DAC block benches at every corner
# ============================================================================
set -euo pipefail
mkdir -p build/blocks
export SPICE_USERINIT_DIR="$PWD/benches/spiceinit"

# Start-up device cut from the PMOS gate, on a copy of the netlist only
sed 's/^XMSTART vbp /XMSTART startup_open /' build/netlist/kgf_bias.spice > build/netlist/kgf_bias_nostart.spice
grep -q '^XMSTART startup_open ' build/netlist/kgf_bias_nostart.spice

corners=$(python3 benches/corner.py --names)
for corner in $corners; do
  python3 benches/corner.py "$corner" > "build/blocks/$corner.spice"
  for deck in bias_op bias_startup dac_code; do
    sed "s#build/blocks/tt.spice#build/blocks/$corner.spice#" "benches/blocks/$deck.sp" > "build/blocks/${deck}_$corner.sp"
    ngspice -b "build/blocks/${deck}_$corner.sp" > "build/blocks/${deck}_$corner.log" 2>&1
  done
  sed "s#build/blocks/tt.spice#build/blocks/$corner.spice#; s#build/netlist/kgf_bias.spice#build/netlist/kgf_bias_nostart.spice#" \
    benches/blocks/bias_startup.sp > "build/blocks/bias_nostart_$corner.sp"
  ngspice -b "build/blocks/bias_nostart_$corner.sp" > "build/blocks/bias_nostart_$corner.log" 2>&1
done
python3 benches/corner.py tt > build/blocks/tt.spice
ngspice -b benches/blocks/bias_drift.sp > build/blocks/bias_drift_tt.log 2>&1

# ---- summary
for log in build/blocks/bias_op_*.log build/blocks/bias_startup_*.log build/blocks/bias_nostart_*.log build/blocks/dac_code_*.log build/blocks/bias_drift_tt.log; do
  if grep -q '^Error' "$log"; then echo "$log: ngspice error"; exit 1; fi
  echo "== $log"
  grep -E '^[a-z_0-9]+ *= ' "$log" || { echo "$log: no figures"; exit 1; }
done
