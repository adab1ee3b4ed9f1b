v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gatsen_opamp: folded cascode first stage, PMOS output, cascode-node (Ahuja) compensation} -2100 -960 0 0 0.4 0.4 {}
T {CC returns the Miller current into FOLDR, and MC2 carries it up to GATE. GATE has no capacitor to OUT,
so CX and the gate capacitance of MO hold it to VDD at high frequency, which gives the supply rejection.
Every bias comes from the 2 uA that MN0 sinks from IB.
Junction areas: as, ad, ps and pd are left at 0, so the kit's subcircuits compute them from w and ng.} -2100 -900 0 0 0.25 0.25 {}

C {devices/iopin.sym} -2100 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -2100 -550 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -2100 -500 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -2100 -450 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -2100 -400 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -2100 -350 0 0 {name=p6 lab=OUT}

C {sg13g2_pr/sg13_hv_nmos.sym} -1700 0 0 0 {name=MN0 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1720 0 -1720 -30 {lab=IB}
N -1720 -30 -1680 -30 {lab=IB}
N -1680 -30 -1680 -80 {lab=IB}
C {devices/lab_pin.sym} -1680 -80 0 1 {name=l1 lab=IB}
N -1680 0 -1680 30 {lab=VSS}
N -1680 30 -1680 60 {lab=VSS}
C {devices/lab_pin.sym} -1680 60 0 1 {name=l2 lab=VSS}
T {4/8: IB diode and the NMOS
unit, Vov 0.3 V at 2 uA} -1590 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -600 0 0 {name=MP0 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1380 -600 -1380 -630 {lab=VDD}
N -1380 -630 -1380 -660 {lab=VDD}
C {devices/lab_pin.sym} -1380 -660 0 1 {name=l3 lab=VDD}
N -1420 -600 -1420 -570 {lab=VBP}
N -1420 -570 -1380 -570 {lab=VBP}
N -1380 -570 -1380 -300 {lab=VBP}
N -1380 -300 -1380 -30 {lab=VBP}
N -1380 -300 -1340 -300 {lab=VBP}
C {devices/lab_pin.sym} -1340 -300 0 1 {name=l4 lab=VBP}
T {20/4 ng=2: PMOS unit diode,
Vov 0.12 V at 2 uA} -1290 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1400 0 0 0 {name=MN1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1420 0 0 0 {name=l5 lab=IB}
N -1380 0 -1380 30 {lab=VSS}
N -1380 30 -1380 60 {lab=VSS}
C {devices/lab_pin.sym} -1380 60 0 1 {name=l6 lab=VSS}
T {4/8: one unit,
2 uA into MP0} -1290 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -600 0 0 {name=MP2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1120 -600 0 0 {name=l7 lab=VBP}
N -1080 -600 -1080 -630 {lab=VDD}
N -1080 -630 -1080 -660 {lab=VDD}
C {devices/lab_pin.sym} -1080 -660 0 1 {name=l8 lab=VDD}
N -1080 -570 -1080 -300 {lab=VCN}
N -1080 -300 -1080 -30 {lab=VCN}
N -1080 -300 -1040 -300 {lab=VCN}
C {devices/lab_pin.sym} -1040 -300 0 1 {name=l9 lab=VCN}
T {10/4: one finger of the
unit, 1 uA into MN3} -990 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1100 0 0 0 {name=MN3 l=18u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1120 0 -1120 -30 {lab=VCN}
N -1120 -30 -1080 -30 {lab=VCN}
N -1080 0 -1080 30 {lab=VSS}
N -1080 30 -1080 60 {lab=VSS}
C {devices/lab_pin.sym} -1080 60 0 1 {name=l10 lab=VSS}
T {1/18: VCN diode, holds FOLDL
and FOLDR near 0.5 V} -990 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -800 -600 0 0 {name=MP1 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -820 -600 0 0 {name=l11 lab=VCP}
N -780 -600 -780 -630 {lab=VDD}
N -780 -630 -780 -660 {lab=VDD}
C {devices/lab_pin.sym} -780 -660 0 1 {name=l12 lab=VDD}
N -780 -570 -780 -525 {lab=VCPM}
N -780 -525 -780 -480 {lab=VCPM}
N -780 -525 -740 -525 {lab=VCPM}
C {devices/lab_pin.sym} -740 -525 0 1 {name=l13 lab=VCPM}
T {1/5: triode, its VSD (0.33 V cold,
0.45 V hot) sets the VSD of ML1, ML2} -690 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -800 -450 0 0 {name=MP3 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -450 0 1 {name=l14 lab=VDD}
N -820 -450 -820 -420 {lab=VCP}
N -820 -420 -780 -420 {lab=VCP}
N -780 -420 -780 -300 {lab=VCP}
N -780 -300 -780 -30 {lab=VCP}
N -780 -300 -740 -300 {lab=VCP}
C {devices/lab_pin.sym} -740 -300 0 1 {name=l15 lab=VCP}
T {8/1 ng=2: replica of MLC1
at half its current} -690 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -800 0 0 0 {name=MN2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 0 0 0 {name=l16 lab=IB}
N -780 0 -780 30 {lab=VSS}
N -780 30 -780 60 {lab=VSS}
C {devices/lab_pin.sym} -780 60 0 1 {name=l17 lab=VSS}
T {2/8: half unit,
1 uA for VCP} -690 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 -600 0 0 {name=MT1 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l18 lab=VBP}
N -380 -600 -380 -630 {lab=VDD}
N -380 -630 -380 -660 {lab=VDD}
C {devices/lab_pin.sym} -380 -660 0 1 {name=l19 lab=VDD}
N -380 -570 -380 -500 {lab=TAIL}
N -380 -500 -380 -430 {lab=TAIL}
N -380 -500 -340 -500 {lab=TAIL}
C {devices/lab_pin.sym} -340 -500 0 1 {name=l20 lab=TAIL}
T {20/4 ng=2 x2: tail 4 uA, Vdsat 0.16 V,
stays saturated up to INP 1.55 V} -290 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MT2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l21 lab=VBP}
N 20 -600 20 -630 {lab=VDD}
N 20 -630 20 -660 {lab=VDD}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l22 lab=VDD}
N 20 -570 20 -500 {lab=TAIL}
N 20 -500 20 -430 {lab=TAIL}
N 20 -500 60 -500 {lab=TAIL}
C {devices/lab_pin.sym} 60 -500 0 1 {name=l23 lab=TAIL}
T {20/4 ng=2: second tail unit} 110 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=M2 l=7u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l24 lab=INN}
N -380 -400 -380 -430 {lab=TAIL}
N -380 -370 -380 -330 {lab=FOLDL}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l25 lab=FOLDL}
T {14/7 ng=2: 98 um2 each for 1/f noise
and offset, gm 14 uS at 2 uA} -290 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=7u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 lab=INP}
N 20 -400 20 -430 {lab=TAIL}
N 20 -370 20 -330 {lab=FOLDR}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l27 lab=FOLDR}
T {14/7 ng=2: matched to M2} 110 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=ML1 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l28 lab=MIRR}
N 520 -600 520 -630 {lab=VDD}
N 520 -630 520 -660 {lab=VDD}
C {devices/lab_pin.sym} 520 -660 0 1 {name=l29 lab=VDD}
N 520 -570 520 -525 {lab=PL}
N 520 -525 520 -480 {lab=PL}
N 520 -525 560 -525 {lab=PL}
C {devices/lab_pin.sym} 560 -525 0 1 {name=l30 lab=PL}
T {8/4 ng=2: load, 2 uA, long for
1/f noise and output resistance} 610 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 500 -450 0 0 {name=MLC1 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l31 lab=VCP}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l32 lab=VDD}
N 520 -420 520 -330 {lab=MIRR}
N 520 -330 520 -230 {lab=MIRR}
N 520 -330 560 -330 {lab=MIRR}
C {devices/lab_pin.sym} 560 -330 0 1 {name=l33 lab=MIRR}
T {16/1 ng=4: Vdsat 0.13 V leaves
room below VDD - VSG(MO)} 610 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MC1 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l34 lab=VCN}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l35 lab=VSS}
N 520 -170 520 -100 {lab=FOLDL}
N 520 -100 520 -30 {lab=FOLDL}
N 520 -100 560 -100 {lab=FOLDL}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l36 lab=FOLDL}
T {20/1 ng=4: gm 47 uS at 2 uA
damps the pole pair of CC} 610 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MS1 l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l37 lab=IB}
N 520 0 520 30 {lab=VSS}
N 520 30 520 60 {lab=VSS}
C {devices/lab_pin.sym} 520 60 0 1 {name=l38 lab=VSS}
T {8/8 ng=2: two units,
4 uA, Vov 0.3 V} 610 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=ML2 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l39 lab=MIRR}
N 1020 -600 1020 -630 {lab=VDD}
N 1020 -630 1020 -660 {lab=VDD}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l40 lab=VDD}
N 1020 -570 1020 -525 {lab=PR}
N 1020 -525 1020 -480 {lab=PR}
N 1020 -525 1060 -525 {lab=PR}
C {devices/lab_pin.sym} 1060 -525 0 1 {name=l41 lab=PR}
T {8/4 ng=2: matched to ML1} 1110 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -450 0 0 {name=MLC2 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l42 lab=VCP}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l43 lab=VDD}
N 1020 -420 1020 -330 {lab=GATE}
N 1020 -330 1020 -230 {lab=GATE}
N 1020 -330 1060 -330 {lab=GATE}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l44 lab=GATE}
T {16/1 ng=4: as MLC1} 1110 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MC2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l45 lab=VCN}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l46 lab=VSS}
N 1020 -170 1020 -100 {lab=FOLDR}
N 1020 -100 1020 -30 {lab=FOLDR}
N 1020 -100 1060 -100 {lab=FOLDR}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l47 lab=FOLDR}
T {20/1 ng=4: as MC1, also
carries the CC current} 1110 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MS2 l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l48 lab=IB}
N 1020 0 1020 30 {lab=VSS}
N 1020 30 1020 60 {lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l49 lab=VSS}
T {8/8 ng=2: matched to MS1} 1110 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1500 -500 0 0 {name=CX model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
N 1500 -530 1500 -570 {lab=GATE}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l50 lab=GATE}
N 1500 -470 1500 -430 {lab=VDD}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l51 lab=VDD}
T {32x32: 1.5 pF, holds GATE
to VDD, damps the pole pair} 1600 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=CC model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
N 1500 -180 1500 -220 {lab=FOLDR}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l52 lab=FOLDR}
N 1500 -120 1500 -80 {lab=OUT}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l53 lab=OUT}
T {68x68: 6.9 pF, gm(M1)/CC
sets GBW near 0.3 MHz} 1600 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -600 0 0 {name=MO l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l54 lab=GATE}
N 1920 -600 1920 -630 {lab=VDD}
N 1920 -630 1920 -660 {lab=VDD}
C {devices/lab_pin.sym} 1920 -660 0 1 {name=l55 lab=VDD}
N 1920 -570 1920 -300 {lab=OUT}
N 1920 -300 1920 -30 {lab=OUT}
N 1920 -300 1960 -300 {lab=OUT}
C {devices/lab_pin.sym} 1960 -300 0 1 {name=l56 lab=OUT}
T {12/2 ng=2: output, 7 uA, VSG 0.93 V
keeps MLC2 and ML2 saturated} 2010 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=MOS l=8u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l57 lab=IB}
N 1920 0 1920 30 {lab=VSS}
N 1920 30 1920 60 {lab=VSS}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l58 lab=VSS}
T {12/8 ng=3: three units,
6 uA output sink} 2010 -20 0 0 0.2 0.2 {}

T {No estimated wire loads: the core is drawn, and its extraction carries the wiring capacitance,
so the schematic has none and LVS compares like with like.} -1750 170 0 0 0.25 0.25 {}
