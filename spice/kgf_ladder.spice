* ============================================================================
* kgf_ladder.spice : third-order leapfrog of eight Gm-C cores
* ============================================================================
* Hand-written. Element values come from kgf_ladder_params.spice, which the
* ladder fit writes; the including deck reads that file first.

.subckt kgf_ladder inp inn outp outn vcm vtail vbias
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd vss

* The terminations t1 and t3 are the core scaled by Gt1/G and Gt3/G, on the
* signal tail line, so their G ratio is set by geometry at every corner.

* ---- node 1: input pair of cores (2G), termination t1, feedback from node 2
xin1 inp inn n1p n1n vcm vtail vbias cmo1 cmi1 vdd vss kgf_core
xin2 inp inn n1p n1n vcm vtail vbias cmo1 cmi1 vdd vss kgf_core
xt1 n1n n1p n1p n1n vcm vtail vbias cmo1 cmi1 vdd vss kgf_core_t1
x21 n2n n2p n1p n1n vcm vtail vbias cmo1 cmi1 vdd vss kgf_core

* ---- node 2: forward from node 1, feedback from node 3
x12 n1p n1n n2p n2n vcm vtail vbias cmo2 cmi2 vdd vss kgf_core
x32 outn outp n2p n2n vcm vtail vbias cmo2 cmi2 vdd vss kgf_core

* ---- node 3: forward from node 2, termination t3
x23 n2p n2n outp outn vcm vtail vbias cmo3 cmi3 vdd vss kgf_core
xt3 outn outp outp outn vcm vtail vbias cmo3 cmi3 vdd vss kgf_core_t3

* ---- integrating capacitors
* Each floating bank is two halves with their bottom plates on opposite
* sides, so the bottom-plate load stays balanced. The grounded part sets the
* node's common-mode capacitance, which the CMFB loop of the node needs.
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 W={kgf_c1f_side} L={kgf_c1f_side}
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 W={kgf_c1f_side} L={kgf_c1f_side}
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 W={kgf_c1g_side} L={kgf_c1g_side}
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 W={kgf_c1g_side} L={kgf_c1g_side}
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 W={kgf_c2f_side} L={kgf_c2f_side}
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 W={kgf_c2f_side} L={kgf_c2f_side}
xc2p n2p vss sky130_fd_pr__cap_mim_m3_1 W={kgf_c2g_side} L={kgf_c2g_side}
xc2n n2n vss sky130_fd_pr__cap_mim_m3_1 W={kgf_c2g_side} L={kgf_c2g_side}
xc3a outp outn sky130_fd_pr__cap_mim_m3_1 W={kgf_c3f_side} L={kgf_c3f_side}
xc3b outn outp sky130_fd_pr__cap_mim_m3_1 W={kgf_c3f_side} L={kgf_c3f_side}
xc3p outp vss sky130_fd_pr__cap_mim_m3_1 W={kgf_c3g_side} L={kgf_c3g_side}
xc3n outn vss sky130_fd_pr__cap_mim_m3_1 W={kgf_c3g_side} L={kgf_c3g_side}

* ---- estimated wire loads
* Routing between the cores plus MIM bottom plate to substrate, per side, and
* the routing of each node's common-mode net, half on cmo and half on cmi.
* The cores' own wiring comes from their extracted layout. These stand in for
* extraction until the ladder is drawn.
cw1p n1p vss {kgf_cw1}
cw1n n1n vss {kgf_cw1}
cw2p n2p vss {kgf_cw2}
cw2n n2n vss {kgf_cw2}
cw3p outp vss {kgf_cw3}
cw3n outn vss {kgf_cw3}
cwc1o cmo1 vss {kgf_cwc1/2}
cwc1i cmi1 vss {kgf_cwc1/2}
cwc2o cmo2 vss {kgf_cwc2/2}
cwc2i cmi2 vss {kgf_cwc2/2}
cwc3o cmo3 vss {kgf_cwc3/2}
cwc3i cmi3 vss {kgf_cwc3/2}
.ends kgf_ladder
