v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gatsen_sense: PTAT-minus-VBE sensing cell} -1400 -760 0 0 0.5 0.5 {}
T {VS = a*dVBE - VBE2, VP = (a + b)*dVBE with a = RC/RB = 15.5 and b = (RA + RB)/RB = 5.5.
The loop forces IC1 = IC2, so B1 - B2 = dVBE of Q1 (4 units) against Q2 (84 units).
VPD (feed drain) and VP (divider top) are joined one level up, where the loop can be broken.
Q2 runs at about 35 nA a unit, where VBE2 lies below the npn13G2 model's stated VBE range of
0.65 to 0.96 V over most of the temperature range, so the model is extrapolated there.
Junction areas: as, ad, ps and pd are left at 0, so the kit's sg13_hv subcircuits compute them
from w and ng. No estimated wire loads: the core is drawn, and its extraction carries the
wiring capacitance, so the schematic has none and LVS compares like with like.} -1400 -720 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=MB l=1u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=l38 lab=VCAS}
C {devices/lab_pin.sym} -380 300 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -380 330 0 1 {name=l40 lab=NB}
C {devices/lab_pin.sym} -420 300 0 0 {name=l41 lab=VCAS}
T {96/1 ng=12: VCAS = E + VBE3 + VGS, wide so that
XMPB keeps 0.14 V over saturation at ss, 3.0 V, 125 C;
VCE = 0.49 V (125 C) to 0.74 V (-40 C)} -320 250 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 800 -330 0 1 {name=l58 lab=VPD}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l59 lab=C2}
T {30x30 (1.35 pF): compensation through the
Q2 cascode source (C2), not X, so that X
follows VDD at high frequency and MF does
not pass supply ripple to VP; bottom plate
on the low-impedance C2} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MC1 l=1u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l61 lab=VCASF}
N 20 -70 20 70 {lab=C1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l62 lab=C1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MC2 l=1u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l64 lab=VCASF}
N 320 -70 320 70 {lab=C2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l65 lab=C2}
T {96/1 ng=12: collector cascodes,
weak inversion, matched to MB} 360 -120 0 0 0.2 0.2 {}
T {pair} -40 180 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l66 lab=B1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l68 lab=VS}
T {Q1: 4 units, 0.7 uA each.
The kit draws one 10 % area factor
a unit, so the Q1:Q2 ratio has a
sigma of 10 % * sqrt(1/4 + 1/84) = 5.1 %.
More units cost array area, not noise,
current or headroom} -60 220 0 0 0.2 0.2 {}
T {Q2: 84 separate units on one collector, base and emitter, 35 nA each} 280 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=Q2[83:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 130 0 1 {name=l69 lab=VS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l70 lab=B2}
C {devices/lab_pin.sym} 320 100 0 1 {name=l91 lab=VSS}
T {divider} 2160 -560 0 0 0.4 0.4 {}
T {rppd 1/26 units, 6.75 k each:
RA = 9, RB = 2 (13.5 k, 6 uA at 27 C),
RC = 31, so a = 15.5 and b = 5.5.
a sets the ladder's centre fraction near 0.09,
b keeps VD within 0.1 mV/K} 2160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=RA[8:0] w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l112 lab=VP,DA[7:0]}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l113 lab=DA[7:0],B1}
C {sg13g2_pr/rppd.sym} 2200 -100 0 0 {name=RB[1:0] w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -130 0 1 {name=l114 lab=B1,DB}
C {devices/lab_pin.sym} 2200 -70 0 1 {name=l115 lab=DB,B2}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=RC[30:0] w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 70 0 1 {name=l116 lab=B2,DC[29:0]}
C {devices/lab_pin.sym} 2200 130 0 1 {name=l117 lab=DC[29:0],VSS}
T {9 units} 2260 -310 0 0 0.2 0.2 {}
T {2 units} 2260 -110 0 0 0.2 0.2 {}
T {31 units} 2260 90 0 0 0.2 0.2 {}
T {cascode gate filter} -40 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -540 0 0 {name=RG[9:0] w=0.5u l=58.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l147 lab=VCAS,DG[8:0]}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l148 lab=DG[8:0],VCASF}
T {10 x 30 k: the cascode gates follow E at DC
but not at the loop's crossover, because
through C2 and CC they would feed VS
straight to VPD (PM 33 deg without it)} 60 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -540 0 0 {name=CG model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l149 lab=VCASF}
C {devices/lab_pin.sym} 300 -510 0 1 {name=l150 lab=VSS}
T {36x36 (2 pF): 270 kHz with RG} 360 -550 0 0 0.2 0.2 {}
