v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 60 0 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -40 {}
L 4 -20 40 -20 80 {}
L 4 20 20 20 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -52 -20 -42 -20 {}
L 4 -47 -25 -47 -15 {}
L 4 -52 20 -42 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=IB dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {VDD} -15 -75 0 0 0.15 0.15 {}
T {VSS} -15 62 0 0 0.15 0.15 {}
T {IB} 25 62 0 0 0.15 0.15 {}
T {INP} -100 -35 0 0 0.15 0.15 {}
T {INN} -100 5 0 0 0.15 0.15 {}
T {OUT} 65 -15 0 0 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
