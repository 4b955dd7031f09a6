v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kgf_transconductor_t1.sch : termination t1, the core scaled by Gt1/G} -420 -560 0 0 0.4 0.4 {}

T {every device of kgf_transconductor scaled to Gt1/G = 1.308 at its length, so t1 runs
at the signal core's current density, overdrive and G-I law on the signal tail line.
Widths are 1.306 of the core's, set from its own extracted G against the ladder fit} -420 -520 0 0 0.2 0.2 {}
T {input pair: two units a side of 4.57/1, for the same common centroid} -60 -120 0 0 0.25 0.25 {}
T {triode devices: two 2.51/4 fingers per input, the core's ratio and length,
the width trimmed to the fitted Gt1/G} -60 200 0 0 0.25 0.25 {}
T {tails: 12 fingers of 15.68/4, the nearest finger count to 9 x 1.306 of the
16/4 unit, the finger width trimmed to the ratio} 380 200 0 0 0.2 0.2 {}
T {loads: 36 fingers of 1.47/1.5 lvt, W = 52.92 nf = 36 checked alone against nf = 1
and 36 single fingers (the kit's multi-finger pfet_01v8_lvt bins)} -60 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vtail}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=cmi}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A L=1 W=4.57 nf=1 mult=1 ad=1.325 as=1.325 pd=9.72 ps=9.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1B L=1 W=4.57 nf=1 mult=1 ad=1.325 as=1.325 pd=9.72 ps=9.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=s1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2A L=1 W=4.57 nf=1 mult=1 ad=1.325 as=1.325 pd=9.72 ps=9.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2B L=1 W=4.57 nf=1 mult=1 ad=1.325 as=1.325 pd=9.72 ps=9.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=s2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 300 0 0 {name=M3A L=4 W=2.51 nf=1 mult=1 ad=0.7279 as=0.7279 pd=5.6 ps=5.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 0 {name=lt17 lab=s1}
C {devices/lab_pin.sym} -120 300 0 0 {name=lt18 lab=inp}
C {devices/lab_pin.sym} -80 330 0 0 {name=lt19 lab=s2}
C {devices/lab_pin.sym} -80 300 0 0 {name=lt20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3B L=4 W=2.51 nf=1 mult=1 ad=0.7279 as=0.7279 pd=5.6 ps=5.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=lt21 lab=s1}
C {devices/lab_pin.sym} -20 300 0 0 {name=lt22 lab=inp}
C {devices/lab_pin.sym} 20 330 0 0 {name=lt23 lab=s2}
C {devices/lab_pin.sym} 20 300 0 0 {name=lt24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M4A L=4 W=2.51 nf=1 mult=1 ad=0.7279 as=0.7279 pd=5.6 ps=5.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=lt25 lab=s2}
C {devices/lab_pin.sym} 80 300 0 0 {name=lt26 lab=inn}
C {devices/lab_pin.sym} 120 330 0 0 {name=lt27 lab=s1}
C {devices/lab_pin.sym} 120 300 0 0 {name=lt28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M4B L=4 W=2.51 nf=1 mult=1 ad=0.7279 as=0.7279 pd=5.6 ps=5.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=lt29 lab=s2}
C {devices/lab_pin.sym} 180 300 0 0 {name=lt30 lab=inn}
C {devices/lab_pin.sym} 220 330 0 0 {name=lt31 lab=s1}
C {devices/lab_pin.sym} 220 300 0 0 {name=lt32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MT1 L=4 W=188.16 nf=12 mult=1 ad=27.28 as=27.28 pd=191.6 ps=191.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=s1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=vtail}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT2 L=4 W=188.16 nf=12 mult=1 ad=27.28 as=27.28 pd=191.6 ps=191.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=vtail}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=ML1 L=1.5 W=52.92 nf=36 mult=1 ad=7.673 as=7.673 pd=63.36 ps=63.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l34 lab=cmi}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=ML2 L=1.5 W=52.92 nf=36 mult=1 ad=7.673 as=7.673 pd=63.36 ps=63.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l38 lab=cmi}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l40 lab=vdd}
