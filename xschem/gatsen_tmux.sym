v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDD dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDDD dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IREF_T dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INPT dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=INNT dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=OUT dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=ATEST dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=INP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=INN dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=TM1 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=TM0 dir=in}
T {VDD} -55 -126 0 0 0.15 0.15 {}
T {VSS} -55 -106 0 0 0.15 0.15 {}
T {VDDD} -55 -86 0 0 0.15 0.15 {}
T {VS} -55 -66 0 0 0.15 0.15 {}
T {IREF_T} -55 -46 0 0 0.15 0.15 {}
T {INPT} -55 -26 0 0 0.15 0.15 {}
T {INNT} -55 -6 0 0 0.15 0.15 {}
T {OUT} -55 14 0 0 0.15 0.15 {}
T {ATEST} 55 54 0 1 0.15 0.15 {}
T {INP} 55 -26 0 1 0.15 0.15 {}
T {INN} 55 14 0 1 0.15 0.15 {}
T {TM1} -55 94 0 0 0.15 0.15 {}
T {TM0} -55 114 0 0 0.15 0.15 {}
T {@symname} -40 -156 0 0 0.2 0.2 {}
T {@name} -40 144 0 0 0.2 0.2 {}
