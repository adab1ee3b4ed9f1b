v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDD dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VDDD dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=VSS dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=A dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=Y dir=out}
B 5 57.5 7.5 62.5 12.5 {name=YB dir=out}
T {VDD} -35 -36 0 0 0.15 0.15 {}
T {VDDD} -35 -16 0 0 0.15 0.15 {}
T {VSS} -35 4 0 0 0.15 0.15 {}
T {A} -35 24 0 0 0.15 0.15 {}
T {Y} 35 -16 0 1 0.15 0.15 {}
T {YB} 35 4 0 1 0.15 0.15 {}
T {@symname} -30 -66 0 0 0.2 0.2 {}
T {@name} -30 54 0 0 0.2 0.2 {}
