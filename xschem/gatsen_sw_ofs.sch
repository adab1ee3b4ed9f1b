v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gatsen_sw_ofs: transmission gate of the offset tree} -700 -560 0 0 0.4 0.4 {}
T {A is the tap side, B the parent side. The switch is on while C is high and CB low; both come
from one gatsen_ls at VDD levels. Bodies on VSS and VDD. Junction areas are left at 0, so the
sg13_hv subcircuits compute them from w and ng. No DC current flows: every tree ends on an op amp gate.
One of 254 in the tree from the offset ladder's taps to INPT.} -700 -510 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -600 -200 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -600 -160 0 0 {name=p3 lab=C}
C {devices/ipin.sym} -600 -120 0 0 {name=p4 lab=CB}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 -30 -180 -60 {lab=B}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l1 lab=B}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=C}
N -180 30 -180 60 {lab=A}
C {devices/lab_pin.sym} -180 60 0 1 {name=l3 lab=A}
N -180 0 -100 0 {lab=VSS}
C {devices/lab_pin.sym} -100 0 0 1 {name=l4 lab=VSS}
T {1.0/0.45: sized for resistance. 1.7k at 0.3 V to 3.2k
at 1.5 V (tt, 27 C, VDD 3.0 V). 7 in series: 15k at 27 C,
under 30k at 125 C, against ladder taps of 10k to 130k.
Its tree hangs on INPT, outside C_INN.} -260 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -30 320 -60 {lab=A}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CB}
N 320 30 320 60 {lab=B}
C {devices/lab_pin.sym} 320 60 0 1 {name=l7 lab=B}
N 320 0 400 0 {lab=VDD}
C {devices/lab_pin.sym} 400 0 0 1 {name=l8 lab=VDD}
T {2.0/0.4: wide, for the top of the INPT range
(1.4 V at 125 C), where the NMOS weakens. Its well
leakage lands on ladder taps of at most 130k.} 240 90 0 0 0.15 0.15 {}
