v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* kgf_trim_dac.sch : 4-bit binary-weighted tail current trim DAC
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -440 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -420 -400 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -420 -370 0 0 {name=p2 lab=trim0}
C {devices/iopin.sym} -420 -340 0 0 {name=p3 lab=trim1}
C {devices/iopin.sym} -420 -310 0 0 {name=p4 lab=trim2}
C {devices/iopin.sym} -420 -280 0 0 {name=p5 lab=trim3}
C {devices/iopin.sym} -420 -250 0 0 {name=p6 lab=vtail}
C {devices/iopin.sym} -420 -160 0 0 {name=p7 lab=vbias}
C {devices/iopin.sym} -420 -130 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -420 -100 0 0 {name=p9 lab=vss}

T {Summing mirror and outputs} 160 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MPSUM[1:0] L=3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Two units, so every output unit
carries half the summed current.
lvt keeps sum near 0.7 V at ss_cold.} 40 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPTAIL L=3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPTAILPAR[2:0] L=3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l86 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l87 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {Output units, L=3 inside the 2 to 4 um bin.
The copy runs 2% high at tt, because the
copies see more Vds than their diodes.} 360 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MPCM L=3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l18 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l19 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {CMFB tails follow the trim on purpose} 1060 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MNTAIL L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l21 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l22 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MNTAILPAR[2:0] L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l89 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l90 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l92 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MNCM L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l33 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l34 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l36 sig_type=std_logic lab=vss}
T {The tail line's diode is four tail units (W=16 L=4),
each fed by its own output unit, so a core tail of
9 units copies 9/4 of the diode and the scaled
terminations copy their own finger counts. The CMFB
line keeps the 4/2 unit of the CMFB tails.} 440 -120 0 0 0.2 0.2 {}
T {Four units, not one, lower the line's impedance,
because every core's source-node 2f ripple reaches
vtail through the tails' drains. One unit left
190 uV there at 400 mVpp and tt, and 2.2 dB of HD3.
MNTAIL and MPTAIL stay single instances, because
ngspice cannot name an arrayed device's current and
the DAC and fit benches read theirs as the unit.} 1080 -130 0 0 0.2 0.2 {}

T {Bit switches} 160 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MSWBASE L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 1 {name=l37 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 180 40 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 70 0 1 {name=l39 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 220 40 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Always on. Gives the base the
same drain drop as the bits.} 40 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MSW0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 1 {name=l41 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 380 40 0 0 {name=l42 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l43 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 420 40 0 1 {name=l44 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MSW1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 1 {name=l45 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 580 40 0 0 {name=l46 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 620 70 0 1 {name=l47 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 620 40 0 1 {name=l48 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MSW2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 1 {name=l49 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 780 40 0 0 {name=l50 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 820 70 0 1 {name=l51 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 820 40 0 1 {name=l52 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MSW3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l53 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 980 40 0 0 {name=l54 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l55 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Switches in the unit drains. Their drop
(under 0.1 V at tt) only moves the units'
Vds, which L=6 tolerates.} 440 90 0 0 0.2 0.2 {}

T {Unit current sources} -40 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MREF[7:0] L=6 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l57 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l58 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Iref diode of 8 units, so a unit carries Iref/8.
W=2 L=6 gives 12 um2 a unit for matching, and
the long L holds the copy while bit nodes move.} -40 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MBASE[6:0] L=6 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l61 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 180 200 0 0 {name=l62 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Base of N0 units. N0 is the array size
(N0 = 7, x = 1/8). Edit the range to change it.
N0 = 7 widens fc(14)/fc(1) to 1.70 for a core
whose G goes as I^0.55.
Note that every code's current scales with N0 + k.} 160 320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MBIT0 L=6 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l65 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l66 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l68 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MBIT1[1:0] L=6 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l69 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l70 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l72 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MBIT2[3:0] L=6 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l73 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l74 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l76 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MBIT3[7:0] L=6 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l77 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l78 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Bits of 1, 2, 4 and 8 units. Instance arrays
netlist as separate devices, each with its own
mismatch draw.} 400 260 0 0 0.2 0.2 {}
