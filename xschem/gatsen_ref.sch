v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gatsen_ref: self-biased dVBE/R reference, I = NF*(kT/q)*ln 8 / R1, about 2 uA at 27 C} -560 -760 0 0 0.35 0.35 {}
T {Junction areas (as, ad, ps, pd) are computed by the kit's sg13_hv subcircuits from w and ng.} -560 -720 0 0 0.2 0.2 {}
T {Q1 and the eight Q8 units form a 3x3 common-centroid array, Q1 at its centre.} -560 -700 0 0 0.2 0.2 {}
C {devices/iopin.sym} -520 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -610 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -580 0 0 {name=p3 lab=IBS}
C {devices/iopin.sym} -520 -550 0 0 {name=p4 lab=IBO}
C {devices/iopin.sym} -520 -520 0 0 {name=p5 lab=IREF_T}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M1 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 lab=VPB}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l4 lab=A2}
T {16/8 ng=2: core mirror, long L for output resistance, wide for VSD headroom at 3.0 V} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=M3 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l5 lab=A2}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l6 lab=A2}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l8 lab=A}
T {64/2 ng=8: wide diode, low VGS for headroom at 3.0 V and -40 C, sets the M4 cascode gate above A} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M5 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l12 lab=E1}
T {32/8 ng=4: matched to M6, weak inversion for headroom, large area because its VGS offset adds to dVBE} 40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -140 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l13 lab=E1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l14 lab=E1}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l16 lab=VSS}
T {1 unit, diode, VCE = VBE} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M2 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l17 lab=VPB}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l20 lab=VPB}
T {16/8 ng=2: diode of the core mirror} 440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -380 0 0 {name=M4 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l21 lab=A2}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l22 lab=VPB}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l24 lab=A3}
T {8/4 ng=2: cascode, VGS above M3's, takes the supply swing off M6} 440 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -260 0 0 {name=M6 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l26 lab=A3}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l28 lab=E2}
T {32/8 ng=4: matched to M5} 440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -170 0 0 {name=R1 w=1e-6 l=52e-6 model=rppd spiceprefix=X b=1 m=1 body=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l29 lab=E2}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l30 lab=F}
T {1/52 b=1 (~27 kohm): 55 mV / 2 uA} 440 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -40 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l31 lab=F}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l32 lab=F}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -40 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l35 lab=F}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l36 lab=F}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -40 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l39 lab=F}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l40 lab=F}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -40 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l43 lab=F}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l44 lab=F}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 60 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 380 60 0 0 {name=l47 lab=F}
C {devices/lab_pin.sym} 420 30 0 1 {name=l48 lab=F}
C {devices/lab_pin.sym} 420 60 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 60 0 0 {name=l51 lab=F}
C {devices/lab_pin.sym} 520 30 0 1 {name=l52 lab=F}
C {devices/lab_pin.sym} 520 60 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 520 90 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 60 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 60 0 0 {name=l55 lab=F}
C {devices/lab_pin.sym} 620 30 0 1 {name=l56 lab=F}
C {devices/lab_pin.sym} 620 60 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 620 90 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 60 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 680 60 0 0 {name=l59 lab=F}
C {devices/lab_pin.sym} 720 30 0 1 {name=l60 lab=F}
C {devices/lab_pin.sym} 720 60 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 720 90 0 1 {name=l62 lab=VSS}
T {Q2..Q9: 8 units in parallel, repeated instances, diodes with VCE = VBE} 400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=M7 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l63 lab=VPB}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l66 lab=K1}
T {16/8 ng=2: 1:1 copy to the sensing cell} 940 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M15 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l111 lab=VPB}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l112 lab=K1}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l114 lab=IBS}
T {32/1 ng=4: self-cascode on VPB, W/L 16x M7's, so M7 keeps ~0.2 V of VSD} 940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=M8 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l67 lab=VPB}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l70 lab=K2}
T {16/8 ng=2: 1:1 copy to the op amp} 1240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M16 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l115 lab=VPB}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l116 lab=K2}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l118 lab=IBO}
T {32/1 ng=4: self-cascode} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=M9 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l71 lab=VPB}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l74 lab=K3}
T {16/8 ng=2: 1:1 copy for the test pin} 1540 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M17 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l119 lab=VPB}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l120 lab=K3}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l122 lab=IREF_T}
T {32/1 ng=4: self-cascode} 1540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -470 0 0 {name=C1 model=cap_cmim spiceprefix=X w=26e-6 l=26e-6 m=1}
C {devices/lab_pin.sym} 1800 -500 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1800 -440 0 1 {name=l76 lab=VPB}
T {26x26 (~1 pF): holds VSG of the mirrors against supply steps} 1820 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -360 0 0 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -360 0 0 {name=l77 lab=S1}
C {devices/lab_pin.sym} -380 -390 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} -380 -360 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l80 lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -260 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -260 0 0 {name=l81 lab=SU}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l82 lab=S1}
C {devices/lab_pin.sym} -380 -260 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l84 lab=SU}
T {0.3/10 x2 diodes: start-up pull-up, lifts SU to 1.6 V with the core off at ss, -40 C; 0.15 to 0.34 uA once M13 holds SU low} -360 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -40 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -40 0 0 {name=l89 lab=A}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l90 lab=SU}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} -380 -10 0 1 {name=l92 lab=VSS}
T {1/1: senses the running core (VGS = VBE + VGS(M5)) and pulls SU low} -360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -40 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l93 lab=SU}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l94 lab=VPB}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l96 lab=VSS}
T {4/1: start-up kick, pulls VPB down while the core is off} -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -140 0 0 {name=C2 model=cparasitic spiceprefix=X C=20f}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l97 lab=VPB}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 -140 0 0 {name=C3 model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 1180 -170 0 1 {name=l99 lab=A}
C {devices/lab_pin.sym} 1180 -110 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 -140 0 0 {name=C4 model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l101 lab=A2}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 -140 0 0 {name=C5 model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=l103 lab=E2}
C {devices/lab_pin.sym} 1340 -110 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 -140 0 0 {name=C6 model=cparasitic spiceprefix=X C=10f}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l105 lab=F}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -140 0 0 {name=C7 model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l107 lab=E1}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 -140 0 0 {name=C8 model=cparasitic spiceprefix=X C=2f}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l109 lab=SU}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l110 lab=VSS}
T {Estimated wire loads} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -160 0 0 {name=C9 model=cap_cmim spiceprefix=X w=12e-6 l=12e-6 m=1}
C {devices/lab_pin.sym} -600 -190 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} -600 -130 0 1 {name=l124 lab=SU}
T {12x12 (~0.2 pF): lifts SU with the supply ramp, so the kick acts at once in the cold} -580 -100 0 0 0.2 0.2 {}
