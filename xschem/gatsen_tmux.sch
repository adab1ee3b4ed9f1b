v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gatsen_tmux: analog test mux, TM = 00 off, 01 VS to ATEST through 2 Mohm, 10 IREF_T to ATEST, 11 follower from ATEST} -600 -900 0 0 0.35 0.35 {}
T {Junction areas (as, ad, ps, pd) are computed by the kit's sg13_hv subcircuits from w and ng.} -600 -860 0 0 0.2 0.2 {}
T {Every switch is a transmission gate that ends on an op amp gate, a pin or a current source, so no DC current flows in it.} -600 -840 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 -750 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -560 -720 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -560 -690 0 0 {name=p4 lab=VS}
C {devices/iopin.sym} -560 -660 0 0 {name=p5 lab=IREF_T}
C {devices/iopin.sym} -560 -630 0 0 {name=p6 lab=INPT}
C {devices/iopin.sym} -560 -600 0 0 {name=p7 lab=INNT}
C {devices/iopin.sym} -560 -570 0 0 {name=p8 lab=OUT}
C {devices/iopin.sym} -560 -540 0 0 {name=p9 lab=ATEST}
C {devices/iopin.sym} -560 -510 0 0 {name=p10 lab=INP}
C {devices/iopin.sym} -560 -480 0 0 {name=p11 lab=INN}
C {devices/ipin.sym} -560 -450 0 0 {name=p12 lab=TM1}
C {devices/ipin.sym} -560 -420 0 0 {name=p13 lab=TM0}
T {Decode: FOL = T1 & T0, VSE = T0 & !T1, IRE = T1 & !T0, each with its complement} 0 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l1 lab=T1}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l4 lab=FOLB}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -700 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -700 0 0 {name=l5 lab=T0}
C {devices/lab_pin.sym} 140 -730 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 140 -700 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 140 -670 0 1 {name=l8 lab=FOLB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l9 lab=T1}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l10 lab=FOLB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l12 lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l13 lab=T0}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l14 lab=N1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l16 lab=VSS}
T {M1..M4 1/0.5: NAND2, logic only, minimum sizes} 160 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l17 lab=FOLB}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l20 lab=FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l21 lab=FOLB}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l22 lab=FOL}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l24 lab=VSS}
T {M5, M6 1/0.5: inverter} 340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -700 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l25 lab=T0}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l28 lab=VSEB}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -700 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l29 lab=T1B}
C {devices/lab_pin.sym} 640 -730 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l32 lab=VSEB}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -600 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l33 lab=T0}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l34 lab=VSEB}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l36 lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -500 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l37 lab=T1B}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l38 lab=N2}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l40 lab=VSS}
T {M7..M10 1/0.5: NAND2} 660 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l41 lab=VSEB}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l44 lab=VSE}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -600 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l45 lab=VSEB}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l46 lab=VSE}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l48 lab=VSS}
T {M11, M12 1/0.5: inverter} 840 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l49 lab=T1}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l52 lab=IREB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -700 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -700 0 0 {name=l53 lab=T0B}
C {devices/lab_pin.sym} 1140 -730 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1140 -700 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1140 -670 0 1 {name=l56 lab=IREB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -600 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l57 lab=T1}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l58 lab=IREB}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l60 lab=N3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l61 lab=T0B}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l62 lab=N3}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l64 lab=VSS}
T {M13..M16 1/0.5: NAND2} 1160 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l65 lab=IREB}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l68 lab=IRE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -600 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l69 lab=IREB}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l70 lab=IRE}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l72 lab=VSS}
T {M17, M18 1/0.5: inverter} 1340 -560 0 0 0.2 0.2 {}
T {Signal switches} 0 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l73 lab=FOLB}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l74 lab=INPT}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l76 lab=INP}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l77 lab=FOL}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l78 lab=INPT}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l80 lab=INP}
T {M19, M20 2/0.5 and 4/0.5: INPT to INP, a few kohm into a gate, small for C at INP} 140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l81 lab=FOLB}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l82 lab=INNT}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l84 lab=INN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l85 lab=FOL}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l86 lab=INNT}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l88 lab=INN}
T {M21, M22 2/0.5 and 4/0.5: INNT to INN, small to keep C_INN within 0.5 pF} 140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l89 lab=FOL}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l90 lab=ATEST}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l92 lab=INP}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M24 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l93 lab=FOLB}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l94 lab=ATEST}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l96 lab=INP}
T {M23, M24 2/0.5 and 4/0.5: follower input from ATEST} 740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M25 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l97 lab=FOL}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l98 lab=OUT}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l100 lab=INN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M26 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l101 lab=FOLB}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l102 lab=OUT}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l104 lab=INN}
T {M25, M26 2/0.5 and 4/0.5: follower feedback OUT to INN} 740 -220 0 0 0.2 0.2 {}
T {Test pin switches} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 30 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd spiceprefix=X b=37 m=1 body=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l105 lab=VS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l106 lab=VSR}
T {0.5/100 b=37 (~2 Mohm): a pin forced to 0 V or VDD moves the emitter node by under 2 uA} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 30 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 0 {name=l107 lab=VSE}
C {devices/lab_pin.sym} 320 0 0 1 {name=l108 lab=VSR}
C {devices/lab_pin.sym} 320 30 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 320 60 0 1 {name=l110 lab=ATEST}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 30 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l111 lab=VSEB}
C {devices/lab_pin.sym} 420 0 0 1 {name=l112 lab=VSR}
C {devices/lab_pin.sym} 420 30 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 420 60 0 1 {name=l114 lab=ATEST}
T {M27, M28 1/0.5: in series with 2 Mohm, small for low leakage on ATEST} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 30 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 30 0 0 {name=l115 lab=IRE}
C {devices/lab_pin.sym} 820 0 0 1 {name=l116 lab=IREF_T}
C {devices/lab_pin.sym} 820 30 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 820 60 0 1 {name=l118 lab=ATEST}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 30 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 30 0 0 {name=l119 lab=IREB}
C {devices/lab_pin.sym} 920 0 0 1 {name=l120 lab=IREF_T}
C {devices/lab_pin.sym} 920 30 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 920 60 0 1 {name=l122 lab=ATEST}
T {M29, M30 1/0.5: reference current copy to ATEST, carries 2 uA} 940 10 0 0 0.2 0.2 {}
T {Estimated wire loads} 1200 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=C1 model=cparasitic spiceprefix=X C=10f}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l123 lab=INP}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 -200 0 0 {name=C2 model=cparasitic spiceprefix=X C=10f}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l125 lab=INN}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 -200 0 0 {name=C3 model=cparasitic spiceprefix=X C=50f}
C {devices/lab_pin.sym} 1360 -230 0 1 {name=l127 lab=ATEST}
C {devices/lab_pin.sym} 1360 -170 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 -200 0 0 {name=C4 model=cparasitic spiceprefix=X C=5f}
C {devices/lab_pin.sym} 1440 -230 0 1 {name=l129 lab=VSR}
C {devices/lab_pin.sym} 1440 -170 0 1 {name=l130 lab=VSS}
T {ATEST: 50 fF of route to the pad} 1360 -140 0 0 0.2 0.2 {}
T {Level shifters, one a mode bit; with VDDD at 0 V both give 0, so the mode is 00} -400 -320 0 0 0.25 0.25 {}
C {gatsen_ls.sym} -300 -220 0 0 {name=x1}
C {devices/lab_pin.sym} -360 -250 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} -360 -230 0 0 {name=l132 lab=VDDD}
C {devices/lab_pin.sym} -360 -210 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} -360 -190 0 0 {name=l134 lab=TM1}
C {devices/lab_pin.sym} -240 -230 0 1 {name=l135 lab=T1}
C {devices/lab_pin.sym} -240 -210 0 1 {name=l136 lab=T1B}
C {gatsen_ls.sym} -300 -60 0 0 {name=x2}
C {devices/lab_pin.sym} -360 -90 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} -360 -70 0 0 {name=l138 lab=VDDD}
C {devices/lab_pin.sym} -360 -50 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} -360 -30 0 0 {name=l140 lab=TM0}
C {devices/lab_pin.sym} -240 -70 0 1 {name=l141 lab=T0}
C {devices/lab_pin.sym} -240 -50 0 1 {name=l142 lab=T0B}
