v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kgf_cmfb_t1.sch : common-mode feedback of t1, scaled by Gt1/G} -420 -560 0 0 0.4 0.4 {}

T {pairs 1.31/2, tails 5.22/2 on vbias, diode 4 x 1.47/1.5: the core's CMFB at 1.306 of
the width, so the load-to-diode ratio and the output common mode stay} -60 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=cmo}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=1.31 nf=1 mult=1 ad=0.3799 as=0.3799 pd=3.2 ps=3.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=2 W=1.31 nf=1 mult=1 ad=0.3799 as=0.3799 pd=3.2 ps=3.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=cmo}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=tail1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=2 W=1.31 nf=1 mult=1 ad=0.3799 as=0.3799 pd=3.2 ps=3.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=tail2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M4 L=2 W=1.31 nf=1 mult=1 ad=0.3799 as=0.3799 pd=3.2 ps=3.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=cmo}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=tail2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5 L=2 W=5.22 nf=1 mult=1 ad=1.514 as=1.514 pd=11.02 ps=11.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l17 lab=tail1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 lab=vbias}
C {devices/lab_pin.sym} 220 330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6 L=2 W=5.22 nf=1 mult=1 ad=1.514 as=1.514 pd=11.02 ps=11.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l21 lab=tail2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=vbias}
C {devices/lab_pin.sym} 620 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M7 L=1.5 W=5.88 nf=4 mult=1 ad=0.8526 as=0.8526 pd=7.04 ps=7.04 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l26 lab=cmo}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l27 lab=cmo}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l28 lab=vdd}
