v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kgf_transconductor.sch : Krummenacher-Joehl degenerated transconductor} -420 -560 0 0 0.4 0.4 {}
T {input pair, two units a side for a common-centroid layout} -60 -120 0 0 0.25 0.25 {}
T {W/L 7/1 a side: Vov near 0.15 V at 27 uA, which the triode devices share} -60 -95 0 0 0.2 0.2 {}
T {triode devices in parallel between the sources, two 1.93/4 fingers per input} -60 200 0 0 0.25 0.25 {}
T {(W/L)t / (W/L)in = 0.1375 gives the lowest worst filter HD3 at 400 mVpp over the five corners
that keeps HD3 at tt under -63 dBc from 50 to 400 mVpp at codes 6 and 7 (1.925 um, drawn
at 1.93 on the 0.01 um grid). L = 4 halves the kit model's conductance corner at Vds = 0
against L = 2 at the same W/L, and 1.93 um fingers keep the triode's threshold near the
pair's over process} -60 225 0 0 0.2 0.2 {}
T {tails: 9 fingers of the DAC's 16/4 unit. L = 4 quarters their flicker noise, the largest
share of the core's, and W/L = 4 keeps 50 mV over Vdsat at ss_cold} 380 200 0 0 0.2 0.2 {}
T {loads: 27 fingers of 1.5/1.5 lvt, sized at ff_hot_rchigh's 37 uA and 1.62 V, where
9 x 1.5/1 left Vsdsat at 0.36 V and go/G 1.9% over the other corners. Now go/G spreads
0.84% over the five corners. The CMFB diode is 3 fingers of the same 1.5/1.5, so the
ratio of 9 tracks over process and puts the output common mode nearest vcm} -60 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vtail}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=cmi}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A L=1 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1B L=1 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=s1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2A L=1 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2B L=1 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=s2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 300 0 0 {name=M3A L=4 W=1.93 nf=1 mult=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 0 {name=lt17 lab=s1}
C {devices/lab_pin.sym} -120 300 0 0 {name=lt18 lab=inp}
C {devices/lab_pin.sym} -80 330 0 0 {name=lt19 lab=s2}
C {devices/lab_pin.sym} -80 300 0 0 {name=lt20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3B L=4 W=1.93 nf=1 mult=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=lt21 lab=s1}
C {devices/lab_pin.sym} -20 300 0 0 {name=lt22 lab=inp}
C {devices/lab_pin.sym} 20 330 0 0 {name=lt23 lab=s2}
C {devices/lab_pin.sym} 20 300 0 0 {name=lt24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M4A L=4 W=1.93 nf=1 mult=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=lt25 lab=s2}
C {devices/lab_pin.sym} 80 300 0 0 {name=lt26 lab=inn}
C {devices/lab_pin.sym} 120 330 0 0 {name=lt27 lab=s1}
C {devices/lab_pin.sym} 120 300 0 0 {name=lt28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M4B L=4 W=1.93 nf=1 mult=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=lt29 lab=s2}
C {devices/lab_pin.sym} 180 300 0 0 {name=lt30 lab=inn}
C {devices/lab_pin.sym} 220 330 0 0 {name=lt31 lab=s1}
C {devices/lab_pin.sym} 220 300 0 0 {name=lt32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MT1 L=4 W=144 nf=9 mult=1 ad=23.2 as=23.2 pd=162.9 ps=162.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=s1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=vtail}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT2 L=4 W=144 nf=9 mult=1 ad=23.2 as=23.2 pd=162.9 ps=162.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=vtail}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=ML1 L=1.5 W=40.5 nf=27 mult=1 ad=6.09 as=6.09 pd=50.12 ps=50.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l34 lab=cmi}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=ML2 L=1.5 W=40.5 nf=27 mult=1 ad=6.09 as=6.09 pd=50.12 ps=50.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l38 lab=cmi}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l40 lab=vdd}
