v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gatsen_sense: PTAT-minus-VBE sensing cell} -1400 -760 0 0 0.5 0.5 {}
T {VS = a*dVBE - VBE2, VP = (a + b)*dVBE with a = RC/RB = 16.5 and b = (RA + RB)/RB = 5.
The loop forces IC1 = IC2, so B1 - B2 = dVBE of Q1 (1 unit) against Q2 (21 units).
VPD (feed drain) and VP (divider top) are joined one level up, where the loop can be broken.
Q2 runs at about 0.14 uA a unit, where VBE2 (0.46 V at 125 C to 0.71 V at -40 C) lies below
the npn13G2 model's stated VBE range of 0.65 to 0.96 V, so the model is extrapolated there.
Junction areas: as, ad, ps and pd are left at 0, so the kit's sg13_hv subcircuits compute them
from w and ng. Wire loads are cparasitic estimates, 5 f local, 10 to 20 f for long nets.} -1400 -720 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1400 -520 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -480 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -440 0 0 {name=p3 lab=IBT}
C {devices/iopin.sym} -1400 -400 0 0 {name=p4 lab=VS}
C {devices/iopin.sym} -1400 -360 0 0 {name=p5 lab=VP}
C {devices/opin.sym} -1400 -320 0 0 {name=p6 lab=VPD}
T {start-up} -1040 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -300 0 0 {name=MSU3 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -980 -300 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l3 lab=D1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -100 0 0 {name=MSK l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -980 -70 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -1020 -100 0 0 {name=l6 lab=IBT}
N -980 -270 -980 -130 {lab=SU}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l7 lab=SU}
T {5/5: 1/8 copy of IC1,
pulls SU high once
the pair conducts} -1180 -260 0 0 0.2 0.2 {}
T {0.5/8: 50 nA sink, the only
start-up current in operation} -1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -300 0 0 {name=MPI l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -780 -300 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -100 0 0 {name=MNI l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -100 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -780 -70 0 1 {name=l11 lab=VSS}
N -820 -300 -820 -100 {lab=SU}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l12 lab=SU}
N -780 -270 -780 -130 {lab=SUB}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l13 lab=SUB}
T {0.5/2: inverter,
no static current} -760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -200 0 0 {name=MINJ l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l16 lab=VP}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l17 lab=SUB}
T {2/1: feeds VP from VDD until
IC1 passes 0.4 uA, then VGS < 0} -600 -300 0 0 0.2 0.2 {}
T {bias} -1040 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 400 0 0 {name=MN0 l=2u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 370 0 1 {name=l18 lab=IBT}
C {devices/lab_pin.sym} -980 400 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -980 430 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -1020 400 0 0 {name=l21 lab=IBT}
T {5/2 ng=2: IBT diode,
two 1 uA unit fingers} -1100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 400 0 0 {name=MT l=2u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 1 {name=l22 lab=VS}
C {devices/lab_pin.sym} -780 400 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -780 430 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -820 400 0 0 {name=l25 lab=IBT}
T {20/2 ng=8: tail, 8 units = 8 uA,
Vdsat 0.13 V, 0.18 V below VS at -40 C} -880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 400 0 0 {name=MN1 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 370 0 1 {name=l26 lab=PB}
C {devices/lab_pin.sym} -580 400 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -580 430 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} -620 400 0 0 {name=l29 lab=IBT}
T {2.5/2: one unit, 1 uA} -640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 100 0 0 {name=MP0 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -580 100 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -580 130 0 1 {name=l32 lab=PB}
C {devices/lab_pin.sym} -620 100 0 0 {name=l33 lab=PB}
T {16/2 ng=2: 1 uA diode,
weak inversion} -680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 100 0 0 {name=MPB l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -380 100 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -380 130 0 1 {name=l36 lab=VCAS}
C {devices/lab_pin.sym} -420 100 0 0 {name=l37 lab=PB}
T {16/2 ng=2: 1 uA into the cascode bias,
Vdsat 0.17 V, VSD 0.20 V at 3.0 V 125 C} -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=MB l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=l38 lab=VCAS}
C {devices/lab_pin.sym} -380 300 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -380 330 0 1 {name=l40 lab=NB}
C {devices/lab_pin.sym} -420 300 0 0 {name=l41 lab=VCAS}
T {16/1 ng=2: VCAS = E + VBE3 + VGS,
so VCE = 0.48 V (125 C) to 0.75 V (-40 C)} -320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -380 470 0 1 {name=l42 lab=NB}
C {devices/lab_pin.sym} -420 500 0 0 {name=l43 lab=NB}
C {devices/lab_pin.sym} -380 500 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -380 530 0 1 {name=l45 lab=VS}
T {1 unit: VBE above E
for the cascode gates} -320 520 0 0 0.2 0.2 {}
T {mirror, cascodes and feed} -40 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MM1 l=5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l48 lab=D1}
N 20 -270 20 -130 {lab=D1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l49 lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MM2 l=5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l52 lab=D1}
N 320 -270 320 -130 {lab=X}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l53 lab=X}
T {40/5 ng=4: collector mirror, 200 um2 each
for flicker, VSG 0.8 V, gm 30 uS} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MF l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l56 lab=VPD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l57 lab=X}
T {80/2 ng=8: feeds the divider, 7 uA,
gm 95 uS keeps the output pole high} 520 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l58 lab=X}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l59 lab=VPD}
T {30x30 (1.35 pF): Miller, crossover
0.6 MHz, PM 80 deg; top plate on X} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MC1 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l61 lab=VCAS}
N 20 -70 20 70 {lab=C1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l62 lab=C1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MC2 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l64 lab=VCAS}
N 320 -70 320 70 {lab=C2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l65 lab=C2}
T {16/1 ng=2: collector cascodes,
weak inversion, VGS 0.95 V with body effect} 360 -120 0 0 0.2 0.2 {}
T {pair} -40 180 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l66 lab=B1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l68 lab=VS}
T {Q1: 1 unit, 2.9 uA} -60 220 0 0 0.2 0.2 {}
T {Q2: 21 separate units on one collector, base and emitter, 0.14 uA each} 280 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 100 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 100 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 540 100 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 620 100 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 100 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 780 100 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 860 100 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 940 100 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 100 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 100 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1180 100 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1260 100 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1340 100 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1420 100 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1580 100 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1660 100 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1740 100 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1820 100 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1900 100 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
N 320 70 400 70 {lab=C2}
N 400 70 480 70 {lab=C2}
N 480 70 560 70 {lab=C2}
N 560 70 640 70 {lab=C2}
N 640 70 720 70 {lab=C2}
N 720 70 800 70 {lab=C2}
N 800 70 880 70 {lab=C2}
N 880 70 960 70 {lab=C2}
N 960 70 1040 70 {lab=C2}
N 1040 70 1120 70 {lab=C2}
N 1120 70 1200 70 {lab=C2}
N 1200 70 1280 70 {lab=C2}
N 1280 70 1360 70 {lab=C2}
N 1360 70 1440 70 {lab=C2}
N 1440 70 1520 70 {lab=C2}
N 1520 70 1600 70 {lab=C2}
N 1600 70 1680 70 {lab=C2}
N 1680 70 1760 70 {lab=C2}
N 1760 70 1840 70 {lab=C2}
N 1840 70 1920 70 {lab=C2}
N 320 130 400 130 {lab=VS}
N 400 130 480 130 {lab=VS}
N 480 130 560 130 {lab=VS}
N 560 130 640 130 {lab=VS}
N 640 130 720 130 {lab=VS}
N 720 130 800 130 {lab=VS}
N 800 130 880 130 {lab=VS}
N 880 130 960 130 {lab=VS}
N 960 130 1040 130 {lab=VS}
N 1040 130 1120 130 {lab=VS}
N 1120 130 1200 130 {lab=VS}
N 1200 130 1280 130 {lab=VS}
N 1280 130 1360 130 {lab=VS}
N 1360 130 1440 130 {lab=VS}
N 1440 130 1520 130 {lab=VS}
N 1520 130 1600 130 {lab=VS}
N 1600 130 1680 130 {lab=VS}
N 1680 130 1760 130 {lab=VS}
N 1760 130 1840 130 {lab=VS}
N 1840 130 1920 130 {lab=VS}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l69 lab=VS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l70 lab=B2}
C {devices/lab_pin.sym} 360 100 0 0 {name=l71 lab=B2}
C {devices/lab_pin.sym} 440 100 0 0 {name=l72 lab=B2}
C {devices/lab_pin.sym} 520 100 0 0 {name=l73 lab=B2}
C {devices/lab_pin.sym} 600 100 0 0 {name=l74 lab=B2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l75 lab=B2}
C {devices/lab_pin.sym} 760 100 0 0 {name=l76 lab=B2}
C {devices/lab_pin.sym} 840 100 0 0 {name=l77 lab=B2}
C {devices/lab_pin.sym} 920 100 0 0 {name=l78 lab=B2}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l79 lab=B2}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l80 lab=B2}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l81 lab=B2}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l82 lab=B2}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l83 lab=B2}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l84 lab=B2}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l85 lab=B2}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l86 lab=B2}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l87 lab=B2}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l88 lab=B2}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l89 lab=B2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l90 lab=B2}
C {devices/lab_pin.sym} 320 100 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 400 100 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 480 100 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 560 100 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 640 100 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 800 100 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 880 100 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 960 100 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1440 100 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1760 100 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1840 100 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l111 lab=VSS}
T {divider} 2160 -560 0 0 0.4 0.4 {}
T {rppd 1/26 units, 6.75 k each:
RA = 8, RB = 2 (13.5 k, 6 uA at 27 C),
RC = 33, so a = 16.5 and b = 5} 2160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=RA1 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -320 0 0 {name=RA2 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -240 0 0 {name=RA3 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -160 0 0 {name=RA4 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -80 0 0 {name=RA5 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RA6 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 80 0 0 {name=RA7 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 160 0 0 {name=RA8 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 240 0 0 {name=RB1 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 320 0 0 {name=RB2 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -430 0 1 {name=l112 lab=VP}
N 2200 -370 2200 -350 {}
N 2200 -290 2200 -270 {}
N 2200 -210 2200 -190 {}
N 2200 -130 2200 -110 {}
N 2200 -50 2200 -30 {}
N 2200 30 2200 50 {}
N 2200 110 2200 130 {}
N 2200 190 2200 210 {lab=B1}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l113 lab=B1}
N 2200 270 2200 290 {}
C {devices/lab_pin.sym} 2200 350 0 1 {name=l114 lab=B2}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=RC1 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -320 0 0 {name=RC2 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -240 0 0 {name=RC3 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -160 0 0 {name=RC4 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -80 0 0 {name=RC5 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RC6 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 80 0 0 {name=RC7 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 160 0 0 {name=RC8 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 240 0 0 {name=RC9 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 320 0 0 {name=RC10 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RC11 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -430 0 1 {name=l115 lab=B2}
N 2400 -370 2400 -350 {}
N 2400 -290 2400 -270 {}
N 2400 -210 2400 -190 {}
N 2400 -130 2400 -110 {}
N 2400 -50 2400 -30 {}
N 2400 30 2400 50 {}
N 2400 110 2400 130 {}
N 2400 190 2400 210 {}
N 2400 270 2400 290 {}
N 2400 350 2400 370 {}
N 2400 430 2600 430 {}
C {sg13g2_pr/rppd.sym} 2600 400 0 0 {name=RC12 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 320 0 0 {name=RC13 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 240 0 0 {name=RC14 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 160 0 0 {name=RC15 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 80 0 0 {name=RC16 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RC17 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -80 0 0 {name=RC18 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -160 0 0 {name=RC19 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -240 0 0 {name=RC20 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -320 0 0 {name=RC21 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 -400 0 0 {name=RC22 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2600 -370 2600 -350 {}
N 2600 -290 2600 -270 {}
N 2600 -210 2600 -190 {}
N 2600 -130 2600 -110 {}
N 2600 -50 2600 -30 {}
N 2600 30 2600 50 {}
N 2600 110 2600 130 {}
N 2600 190 2600 210 {}
N 2600 270 2600 290 {}
N 2600 350 2600 370 {}
N 2600 -430 2800 -430 {}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=RC23 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -320 0 0 {name=RC24 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -240 0 0 {name=RC25 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -160 0 0 {name=RC26 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -80 0 0 {name=RC27 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RC28 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 80 0 0 {name=RC29 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 160 0 0 {name=RC30 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 240 0 0 {name=RC31 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 320 0 0 {name=RC32 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RC33 w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2800 -370 2800 -350 {}
N 2800 -290 2800 -270 {}
N 2800 -210 2800 -190 {}
N 2800 -130 2800 -110 {}
N 2800 -50 2800 -30 {}
N 2800 30 2800 50 {}
N 2800 110 2800 130 {}
N 2800 190 2800 210 {}
N 2800 270 2800 290 {}
N 2800 350 2800 370 {}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l116 lab=VSS}
T {wire loads} -1240 660 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -1200 800 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -1200 770 0 1 {name=l117 lab=X}
C {devices/lab_pin.sym} -1200 830 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -1080 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -1080 770 0 1 {name=l119 lab=D1}
C {devices/lab_pin.sym} -1080 830 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -960 800 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -960 770 0 1 {name=l121 lab=C1}
C {devices/lab_pin.sym} -960 830 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -840 800 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -840 770 0 1 {name=l123 lab=C2}
C {devices/lab_pin.sym} -840 830 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -720 800 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -720 770 0 1 {name=l125 lab=VS}
C {devices/lab_pin.sym} -720 830 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -600 800 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -600 770 0 1 {name=l127 lab=VP}
C {devices/lab_pin.sym} -600 830 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -480 800 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -480 770 0 1 {name=l129 lab=VPD}
C {devices/lab_pin.sym} -480 830 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -360 800 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -360 770 0 1 {name=l131 lab=B1}
C {devices/lab_pin.sym} -360 830 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -240 800 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -240 770 0 1 {name=l133 lab=B2}
C {devices/lab_pin.sym} -240 830 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -120 800 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -120 770 0 1 {name=l135 lab=VCAS}
C {devices/lab_pin.sym} -120 830 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l137 lab=NB}
C {devices/lab_pin.sym} 0 830 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 800 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l139 lab=IBT}
C {devices/lab_pin.sym} 120 830 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 1 {name=l141 lab=PB}
C {devices/lab_pin.sym} 240 830 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 800 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 1 {name=l143 lab=SU}
C {devices/lab_pin.sym} 360 830 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 1 {name=l145 lab=SUB}
C {devices/lab_pin.sym} 480 830 0 1 {name=l146 lab=VSS}
T {20 f: C2, VS, B2 and VP span the Q2 row or the divider} -1240 880 0 0 0.2 0.2 {}
