v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=IBT dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VP dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VPD dir=out}
T {VDD} -55 -37 0 0 0.15 0.15 {}
T {VSS} -55 -7 0 0 0.15 0.15 {}
T {IBT} -55 23 0 0 0.15 0.15 {}
T {VS} 55 -37 0 1 0.15 0.15 {}
T {VP} 55 -7 0 1 0.15 0.15 {}
T {VPD} 55 23 0 1 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}
