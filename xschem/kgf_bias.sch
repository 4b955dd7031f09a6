v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* kgf_bias.sch : beta-multiplier bias on res_high_po, with start-up
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -360 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -340 -400 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -340 -370 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -340 -340 0 0 {name=p3 lab=vss}

T {Beta multiplier} 120 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1 L=2.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Standard Vt, so the off-state leakage
into vbn stays far below the lvt
value. W=8 keeps Vsg near 1.26 V at
ss_cold, leaving 0.3 V on MN2.} 240 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2 L=2.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Mirrors MP1 into MN1} 440 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP3 L=2.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Iref out, sunk by the DAC. Same unit
as MP1 and MP2 for a 1:1 copy.} 640 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MN2[3:0] L=6 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 copies of MN1, drawn as
separate instances for matching} 40 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MN1 L=6 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt like the core input pair. L = 6
puts them deeper in strong inversion, as
the resized pair is, so the cutoff drifts
6 to 7% from 27 C, not 9 to 11% as at 2.5.} 460 -150 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 20 0 0 {name=R1 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l21 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 200 50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 20 0 0 {name=l23 sig_type=std_logic lab=vss}
T {About 33 kOhm. The ladder fit places the
typical corner on code 6 or 7 whatever Iref,
so L sets the current and the power only.} 240 10 0 0 0.2 0.2 {}

T {Start-up} 760 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MS1 L=16 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l26 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=MS2 L=16 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l28 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l30 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {Weak pull-up, 0.2 to 0.6 uA once the bias
is up. The gates sit on vss, never on vbn,
because a PMOS gate on vbn couples a supply
ramp into vbn and starts the loop by itself.
Two W=0.5 L=16 in series, because longer or
narrower single devices trip the model checks
at ss or ff (Pclm, A2).} 860 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -60 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l32 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l35 sig_type=std_logic lab=vss}
T {Senses vbn and pulls kick low once
the loop runs} 860 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MSTART L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l37 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l39 sig_type=std_logic lab=vss}
T {Start-up device. Pulls vbp low while kick
is high. Standard Vt keeps its leakage
out of the loop once kick is low.} 1160 -210 0 0 0.2 0.2 {}
