v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 -60 20 -40 {}
L 4 20 40 20 60 {}
L 4 -30 0 30 0 {}
L 4 -10 -10 10 -10 {}
L 4 -10 10 10 10 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=C dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=CB dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {A} -36 4 0 0 0.12 0.12 {}
T {B} 36 4 0 1 0.12 0.12 {}
T {C} -24 -36 0 0 0.12 0.12 {}
T {CB} -24 26 0 0 0.12 0.12 {}
T {VDD} 24 -36 0 1 0.12 0.12 {}
T {VSS} 24 26 0 1 0.12 0.12 {}
T {@symname} -40 -78 0 0 0.15 0.15 {}
T {@name} -40 62 0 0 0.15 0.15 {}
