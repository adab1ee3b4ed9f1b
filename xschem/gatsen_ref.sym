v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=IBS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IBO dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=IREF_T dir=inout}
T {VDD} -55 -46 0 0 0.15 0.15 {}
T {VSS} -55 34 0 0 0.15 0.15 {}
T {IBS} 55 -26 0 1 0.15 0.15 {}
T {IBO} 55 -6 0 1 0.15 0.15 {}
T {IREF_T} 55 14 0 1 0.15 0.15 {}
T {@symname} -40 -76 0 0 0.2 0.2 {}
T {@name} -40 64 0 0 0.2 0.2 {}
