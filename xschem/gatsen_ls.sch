v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gatsen_ls: level shifter from VDDD logic to VDD} -1100 -760 0 0 0.4 0.4 {}
T {A cross-coupled pair has no defined state while VDDD is off, because A and AB are then both low.
The leg M7 to M10 makes PULL a slow VDD-level copy of NOT A, and M11 then holds X low.
With VDDD off, A is 0 V, PULL sits near VDD, and Y = 0, YB = VDD is the only DC solution.
M9 is gated by 1.2 V logic and so never turns off. The two diodes above it keep its current
to a few nA when A is high. That leg current is the only static cost (A = 1 only).
M16 and M17 short the diodes while X is low. Without them the diodes sit at zero current,
and the ngspice operating point failed at -40 C.
Junction areas: as, ad, ps and pd are left at 0, so the sg13_hv subcircuits compute them from w and ng.} -1100 -720 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1000 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 -420 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -1000 -380 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -1000 -340 0 0 {name=p4 lab=A}
C {devices/opin.sym} -1000 -300 0 0 {name=p5 lab=Y}
C {devices/opin.sym} -1000 -260 0 0 {name=p6 lab=YB}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -200 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -580 -230 -580 -260 {lab=VDDD}
C {devices/lab_pin.sym} -580 -260 0 1 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l2 lab=A}
N -580 -170 -580 -140 {lab=AB}
C {devices/lab_pin.sym} -580 -140 0 1 {name=l3 lab=AB}
N -580 -200 -460 -200 {lab=VDDD}
C {devices/lab_pin.sym} -460 -200 0 1 {name=l4 lab=VDDD}
T {1/0.4: input inverter on VDDD,
only drives the M4 gate} -660 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -580 70 -580 40 {lab=AB}
C {devices/lab_pin.sym} -580 40 0 1 {name=l5 lab=AB}
C {devices/lab_pin.sym} -620 100 0 0 {name=l6 lab=A}
N -580 130 -580 160 {lab=VSS}
C {devices/lab_pin.sym} -580 160 0 1 {name=l7 lab=VSS}
N -580 100 -460 100 {lab=VSS}
C {devices/lab_pin.sym} -460 100 0 1 {name=l8 lab=VSS}
T {0.5/0.45: input inverter,
minimum length} -660 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=M5 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -180 -230 -180 -260 {lab=VDD}
C {devices/lab_pin.sym} -180 -260 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l10 lab=X}
N -180 -170 -180 -140 {lab=XB}
C {devices/lab_pin.sym} -180 -140 0 1 {name=l11 lab=XB}
N -180 -200 -60 -200 {lab=VDD}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l12 lab=VDD}
T {0.5/3: latch load, long so that
M3 wins at 1.08 V, ss, -40 C} -260 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 70 -180 40 {lab=XB}
C {devices/lab_pin.sym} -180 40 0 1 {name=l13 lab=XB}
C {devices/lab_pin.sym} -220 100 0 0 {name=l14 lab=A}
N -180 130 -180 160 {lab=VSS}
C {devices/lab_pin.sym} -180 160 0 1 {name=l15 lab=VSS}
N -180 100 -60 100 {lab=VSS}
C {devices/lab_pin.sym} -60 100 0 1 {name=l16 lab=VSS}
T {2/0.45: pull-down, 4.8x the M5
current at 1.08 V, ss, -40 C} -260 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M6 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -230 220 -260 {lab=VDD}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l18 lab=XB}
N 220 -170 220 -140 {lab=X}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l19 lab=X}
N 220 -200 340 -200 {lab=VDD}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l20 lab=VDD}
T {0.5/3: latch load, as M5} 140 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 70 220 40 {lab=X}
C {devices/lab_pin.sym} 220 40 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 lab=AB}
N 220 130 220 160 {lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l23 lab=VSS}
N 220 100 340 100 {lab=VSS}
C {devices/lab_pin.sym} 340 100 0 1 {name=l24 lab=VSS}
T {2/0.45: pull-down, as M3} 140 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 70 520 40 {lab=X}
C {devices/lab_pin.sym} 520 40 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l26 lab=PULL}
N 520 130 520 160 {lab=VSS}
C {devices/lab_pin.sym} 520 160 0 1 {name=l27 lab=VSS}
N 520 100 640 100 {lab=VSS}
C {devices/lab_pin.sym} 640 100 0 1 {name=l28 lab=VSS}
T {1/0.45: default pull-down on X,
gate near VDD without VDDD} 440 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -230 820 -260 {lab=VDD}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=XB}
N 820 -170 820 -140 {lab=Y}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l31 lab=Y}
N 820 -200 940 -200 {lab=VDD}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l32 lab=VDD}
T {2/0.4: output, 64 switch gates
(0.3 pF) in a few ns; the offset LSB
line carries twice that} 740 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 70 820 40 {lab=Y}
C {devices/lab_pin.sym} 820 40 0 1 {name=l33 lab=Y}
C {devices/lab_pin.sym} 780 100 0 0 {name=l34 lab=XB}
N 820 130 820 160 {lab=VSS}
C {devices/lab_pin.sym} 820 160 0 1 {name=l35 lab=VSS}
N 820 100 940 100 {lab=VSS}
C {devices/lab_pin.sym} 940 100 0 1 {name=l36 lab=VSS}
T {1/0.45: output, matches M12} 740 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -230 1120 -260 {lab=VDD}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l38 lab=X}
N 1120 -170 1120 -140 {lab=YB}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l39 lab=YB}
N 1120 -200 1240 -200 {lab=VDD}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l40 lab=VDD}
T {2/0.4: output, as M12} 1040 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 70 1120 40 {lab=YB}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l41 lab=YB}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l42 lab=X}
N 1120 130 1120 160 {lab=VSS}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l43 lab=VSS}
N 1120 100 1240 100 {lab=VSS}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l44 lab=VSS}
T {1/0.45: output, as M13} 1040 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -530 1520 -560 {lab=VDD}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l46 lab=LEG1}
N 1520 -470 1520 -440 {lab=LEG1}
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l47 lab=LEG1}
N 1520 -500 1640 -500 {lab=VDD}
C {devices/lab_pin.sym} 1640 -500 0 1 {name=l48 lab=VDD}
T {0.3/10: diode, the leg splits
VDD - A over three devices} 1720 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -350 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -380 1520 -410 {lab=LEG1}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l49 lab=LEG1}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l50 lab=LEG2}
N 1520 -320 1520 -290 {lab=LEG2}
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l51 lab=LEG2}
N 1520 -350 1640 -350 {lab=VDD}
C {devices/lab_pin.sym} 1640 -350 0 1 {name=l52 lab=VDD}
T {0.3/10: diode, as M7} 1720 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -230 1520 -260 {lab=LEG2}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l57 lab=LEG2}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l58 lab=A}
N 1520 -170 1520 -140 {lab=PULL}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l59 lab=PULL}
N 1520 -200 1640 -200 {lab=VDD}
C {devices/lab_pin.sym} 1640 -200 0 1 {name=l60 lab=VDD}
T {0.3/10: weak pull-up on PULL,
a few nA at most with A high} 1720 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=M16 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -530 2020 -560 {lab=VDD}
C {devices/lab_pin.sym} 2020 -560 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l78 lab=X}
N 2020 -470 2020 -440 {lab=LEG1}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l79 lab=LEG1}
N 2020 -500 2140 -500 {lab=VDD}
C {devices/lab_pin.sym} 2140 -500 0 1 {name=l80 lab=VDD}
T {0.3/1: shorts M7 while X is low,
so that LEG1 is not left floating} 2220 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -350 0 0 {name=M17 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -380 2020 -410 {lab=LEG1}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l81 lab=LEG1}
N 2020 -320 2020 -290 {lab=LEG2}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l83 lab=LEG2}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l82 lab=X}
N 2020 -350 2140 -350 {lab=VDD}
C {devices/lab_pin.sym} 2140 -350 0 1 {name=l84 lab=VDD}
T {0.3/1: shorts M8, as M16} 2220 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 70 1520 40 {lab=PULL}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l61 lab=PULL}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l62 lab=A}
N 1520 130 1520 160 {lab=VSS}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l63 lab=VSS}
N 1520 100 1640 100 {lab=VSS}
C {devices/lab_pin.sym} 1640 100 0 1 {name=l64 lab=VSS}
T {0.5/0.45: clears PULL when A is high,
far stronger than the leg} 1720 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -500 400 0 0 {name=C1 model=cparasitic spiceprefix=X C=2f}
N -500 370 -500 350 {lab=AB}
C {devices/lab_pin.sym} -500 350 0 1 {name=l65 lab=AB}
N -500 430 -500 450 {lab=VSS}
C {devices/lab_pin.sym} -500 450 0 1 {name=l66 lab=VSS}
T {wire 2f} -540 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=C2 model=cparasitic spiceprefix=X C=3f}
N -100 370 -100 350 {lab=X}
C {devices/lab_pin.sym} -100 350 0 1 {name=l67 lab=X}
N -100 430 -100 450 {lab=VSS}
C {devices/lab_pin.sym} -100 450 0 1 {name=l68 lab=VSS}
T {wire 3f} -140 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C3 model=cparasitic spiceprefix=X C=3f}
N 100 370 100 350 {lab=XB}
C {devices/lab_pin.sym} 100 350 0 1 {name=l69 lab=XB}
N 100 430 100 450 {lab=VSS}
C {devices/lab_pin.sym} 100 450 0 1 {name=l70 lab=VSS}
T {wire 3f} 60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C4 model=cparasitic spiceprefix=X C=2f}
N 400 370 400 350 {lab=PULL}
C {devices/lab_pin.sym} 400 350 0 1 {name=l71 lab=PULL}
N 400 430 400 450 {lab=VSS}
C {devices/lab_pin.sym} 400 450 0 1 {name=l72 lab=VSS}
T {wire 2f} 360 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
N 700 370 700 350 {lab=Y}
C {devices/lab_pin.sym} 700 350 0 1 {name=l73 lab=Y}
N 700 430 700 450 {lab=VSS}
C {devices/lab_pin.sym} 700 450 0 1 {name=l74 lab=VSS}
T {wire 3f, the long run is
loaded where Y is used} 660 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C6 model=cparasitic spiceprefix=X C=3f}
N 1000 370 1000 350 {lab=YB}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l75 lab=YB}
N 1000 430 1000 450 {lab=VSS}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l76 lab=VSS}
T {wire 3f, as Y} 960 480 0 0 0.15 0.15 {}
