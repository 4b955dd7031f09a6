* ============================================================================
* kgf_filter.spice : 1 MHz Gm-C anti-aliasing filter, top level
* ============================================================================
* Hand-written. Each node's cmo and cmi are joined here, so one common-mode
* loop closes per node.

.subckt kgf_filter inp inn outp outn vcm trim0 trim1 trim2 trim3 vdd vss
xbias iref vdd vss kgf_bias
xdac iref trim0 trim1 trim2 trim3 vtail vbias vdd vss kgf_trim_dac
xladder inp inn outp outn vcm vtail vbias
+ cm1 cm1 cm2 cm2 cm3 cm3 vdd vss kgf_ladder
.ends kgf_filter
