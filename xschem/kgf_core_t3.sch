v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kgf_core_t3.sch : termination t3, transconductor and CMFB scaled from kgf_core} -420 -560 0 0 0.4 0.4 {}
T {cmo and cmi stay separate ports so a bench can open a node's whole loop} -420 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=vtail}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vbias}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=cmo}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=cmi}
C {devices/iopin.sym} -400 -210 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p11 lab=vss}
C {kgf_transconductor_t3.sym} 0 0 0 0 {name=XGM}
C {devices/lab_pin.sym} -120 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} -120 40 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} -120 60 0 0 {name=l4 lab=outn}
C {devices/lab_pin.sym} -120 80 0 0 {name=l5 lab=vtail}
C {devices/lab_pin.sym} -120 100 0 0 {name=l6 lab=cmi}
C {devices/lab_pin.sym} -120 120 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -120 140 0 0 {name=l8 lab=vss}
C {kgf_cmfb_t3.sym} 400 0 0 0 {name=XCM}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 280 20 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 280 40 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 280 60 0 0 {name=l12 lab=cmo}
C {devices/lab_pin.sym} 280 80 0 0 {name=l13 lab=vbias}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 280 120 0 0 {name=l15 lab=vss}
