v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kgf_transconductor_t3.sch : termination t3, the core scaled by Gt3/G} -420 -560 0 0 0.4 0.4 {}

T {every device of kgf_transconductor scaled to Gt3/G = 0.394 at its length, so t3 runs
at the signal core's current density, overdrive and G-I law on the signal tail line.
Widths are 0.415 of the core's, set from its own extracted G against the ladder fit} -420 -520 0 0 0.2 0.2 {}
T {input pair: 0.415 of two fingers a side is under one finger, so two units a side
stay, in ABBA, at 1.45/1} -60 -120 0 0 0.2 0.2 {}
T {triode devices: one 1.45/4 finger per input. Two 0.77 um fingers a side let Gt3/G
spread 5.3% over the five corners (narrow-width bins), one finger 1.5%. At 0.415 of the
core's width (1.602) t3's static HD3 at 200 mV peak ran 4 dB over the core's at the
cold corners, so the finger is 9.5% narrower, which puts it within 1 dB} -60 200 0 0 0.2 0.2 {}
T {tails: 4 fingers of 14.94/4, the nearest finger count to 9 x 0.415 of the 16/4
unit, the finger width trimmed to the ratio} 380 200 0 0 0.2 0.2 {}
T {loads: 11 fingers of 1.52/1.5 lvt. W = 16.72 nf = 11 checked alone against nf = 1
and 11 single fingers (the kit's multi-finger pfet_01v8_lvt bins)} -60 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vtail}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=cmi}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A L=1 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1B L=1 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=s1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2A L=1 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2B L=1 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=s2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 300 0 0 {name=M3A L=4 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 0 {name=lt17 lab=s1}
C {devices/lab_pin.sym} -120 300 0 0 {name=lt18 lab=inp}
C {devices/lab_pin.sym} -80 330 0 0 {name=lt19 lab=s2}
C {devices/lab_pin.sym} -80 300 0 0 {name=lt20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M4A L=4 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=lt25 lab=s2}
C {devices/lab_pin.sym} 80 300 0 0 {name=lt26 lab=inn}
C {devices/lab_pin.sym} 120 330 0 0 {name=lt27 lab=s1}
C {devices/lab_pin.sym} 120 300 0 0 {name=lt28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MT1 L=4 W=59.76 nf=4 mult=1 ad=8.665 as=8.665 pd=60.92 ps=60.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=s1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=vtail}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT2 L=4 W=59.76 nf=4 mult=1 ad=8.665 as=8.665 pd=60.92 ps=60.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=vtail}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=ML1 L=1.5 W=16.72 nf=11 mult=1 ad=2.645 as=2.645 pd=21.72 ps=21.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l34 lab=cmi}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=ML2 L=1.5 W=16.72 nf=11 mult=1 ad=2.645 as=2.645 pd=21.72 ps=21.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l38 lab=cmi}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l40 lab=vdd}
