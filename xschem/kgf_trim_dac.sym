v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* kgf_trim_dac.sym : symbol of the tail current trim DAC
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=iref dir=inout}
L 4 -100 -80 -80 -80 {}
T {iref} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim0 dir=inout}
L 4 -100 0 -80 0 {}
T {trim0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim1 dir=inout}
L 4 -100 20 -80 20 {}
T {trim1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=inout}
L 4 -100 40 -80 40 {}
T {trim2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim3 dir=inout}
L 4 -100 60 -80 60 {}
T {trim3} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vtail dir=inout}
L 4 80 -80 100 -80 {}
T {vtail} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vbias dir=inout}
L 4 80 40 100 40 {}
T {vbias} 75 34 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
T {vdd} -8 -116 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} -8 104 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} 84 -140 0 0 0.2 0.2 {}
