v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
L 4 -80 -180 -60 -180 {}
L 4 -80 -160 -60 -160 {}
L 4 -80 -140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 -80 180 -60 180 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=VDD dir=inout}
B 5 -82.5 -162.5 -77.5 -157.5 {name=VSS dir=inout}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VDDD dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VS dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VP dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=OUT dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=GAIN5 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GAIN4 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GAIN3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=GAIN2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=GAIN1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=GAIN0 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=OFS6 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=OFS5 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=OFS4 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=OFS3 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=OFS2 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=OFS1 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=OFS0 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=INPT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=INNT dir=out}
T {VDD} -55 -186 0 0 0.15 0.15 {}
T {VSS} -55 -166 0 0 0.15 0.15 {}
T {VDDD} -55 -146 0 0 0.15 0.15 {}
T {VS} -55 -126 0 0 0.15 0.15 {}
T {VP} -55 -106 0 0 0.15 0.15 {}
T {OUT} -55 -86 0 0 0.15 0.15 {}
T {GAIN5} -55 -66 0 0 0.15 0.15 {}
T {GAIN4} -55 -46 0 0 0.15 0.15 {}
T {GAIN3} -55 -26 0 0 0.15 0.15 {}
T {GAIN2} -55 -6 0 0 0.15 0.15 {}
T {GAIN1} -55 14 0 0 0.15 0.15 {}
T {GAIN0} -55 34 0 0 0.15 0.15 {}
T {OFS6} -55 54 0 0 0.15 0.15 {}
T {OFS5} -55 74 0 0 0.15 0.15 {}
T {OFS4} -55 94 0 0 0.15 0.15 {}
T {OFS3} -55 114 0 0 0.15 0.15 {}
T {OFS2} -55 134 0 0 0.15 0.15 {}
T {OFS1} -55 154 0 0 0.15 0.15 {}
T {OFS0} -55 174 0 0 0.15 0.15 {}
T {INPT} 55 -26 0 1 0.15 0.15 {}
T {INNT} 55 14 0 1 0.15 0.15 {}
T {@symname} -50 -218 0 0 0.2 0.2 {}
T {@name} -50 204 0 0 0.2 0.2 {}
