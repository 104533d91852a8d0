v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref: the tracking load's reference current: npn13G2 at a fixed V_BE from an rhigh divider on VREF} -220 -300 0 0 0.4 0.4 {}
T {Divider: 25 equal rhigh units (w = 2u, l = 24u, about 17 kOhm each, 2.3 uA from 1.0 V): R1 = 9, R2 = 3, R3 = 13 units, so
V_B = VREF * 16/25 and VCMP = VREF * 13/25; equal units make the ratio independent of the rhigh corner and its mean shift.
Each unit's sheet mismatch is 5 %/sqrt(W L) (kit card): 0.72 % for 48 um2, so V_B's ratio moves by 0.11 % (sigma), 0.03 in
ln I_C. The Thevenin resistance at V_B is about 0.1 MOhm, 0.4 of the first cut's (1u/30u units): the npn's base current
sags V_B by at most about 1.5 mV at ss, 85 C (D3, doc/failures.md F4), at 1.4 uA more of calibration current.
The collector current rises with temperature at about the rate of the array's subthreshold leakage and carries no MOS corner;
the PMOS down-mirror (105:1) brings it to the array's level as I_L into the load's diode (NG).
Gated (EN = 0, ENB = 1): the top switch MPS opens the divider, VB and NG are clamped to VSS and the down-mirror gate is pulled
to VREF, so nothing conducts from VREF (D1). There is no switch in the emitter. Junction areas: computed by the kit's subcircuit.
VE: the npn's emitter is a port of its own, tied to VSS by the sensor; a bench reads the emitter current there with a 0 V
ammeter, or lifts VE to VREF (the junction then reverse-biased) for an unloaded copy of the same divider.} -220 -270 0 0 0.25 0.25 {}
T {MPS: top switch, 8/0.3. Gated, its gate (ENB = VDD) sits only 80 mV above its source (VREF) at 1.08 V: the first cut's
4/0.13 leaked 2.1 nA at ff, 85 C, 1.08 V (doc/failures.md F16); L = 0.3u cuts that to about 0.6 nA. R_on about 1 kOhm,
2.5 mV of drop at the divider's 2.3 uA, a fixed offset shared by every corner to within about 1 mV} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=RTOP}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VREF}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R1_0 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l6 lab=RTOP}
C {lab_pin.sym} 200 30 0 1 {name=l7 lab=R1_1}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=R1_1 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=R1_1}
C {lab_pin.sym} 260 30 0 1 {name=l10 lab=R1_2}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=R1_2 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=R1_2}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=R1_3}
C {sg13g2_pr/rhigh.sym} 380 0 0 0 {name=R1_3 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -30 0 1 {name=l15 lab=R1_3}
C {lab_pin.sym} 380 30 0 1 {name=l16 lab=R1_4}
C {sg13g2_pr/rhigh.sym} 440 0 0 0 {name=R1_4 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l18 lab=R1_4}
C {lab_pin.sym} 440 30 0 1 {name=l19 lab=R1_5}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=R1_5 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l21 lab=R1_5}
C {lab_pin.sym} 500 30 0 1 {name=l22 lab=R1_6}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R1_6 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l24 lab=R1_6}
C {lab_pin.sym} 560 30 0 1 {name=l25 lab=R1_7}
C {sg13g2_pr/rhigh.sym} 620 0 0 0 {name=R1_7 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=R1_7}
C {lab_pin.sym} 620 30 0 1 {name=l28 lab=R1_8}
C {sg13g2_pr/rhigh.sym} 680 0 0 0 {name=R1_8 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 1 {name=l30 lab=R1_8}
C {lab_pin.sym} 680 30 0 1 {name=l31 lab=VB}
C {sg13g2_pr/rhigh.sym} 740 0 0 0 {name=R2_0 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -30 0 1 {name=l33 lab=VB}
C {lab_pin.sym} 740 30 0 1 {name=l34 lab=R2_1}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R2_1 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l36 lab=R2_1}
C {lab_pin.sym} 800 30 0 1 {name=l37 lab=R2_2}
C {sg13g2_pr/rhigh.sym} 860 0 0 0 {name=R2_2 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l39 lab=R2_2}
C {lab_pin.sym} 860 30 0 1 {name=l40 lab=VCMP}
C {sg13g2_pr/rhigh.sym} 920 0 0 0 {name=R3_0 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -30 0 1 {name=l42 lab=VCMP}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=R3_1}
C {sg13g2_pr/rhigh.sym} 980 0 0 0 {name=R3_1 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 1 {name=l45 lab=R3_1}
C {lab_pin.sym} 980 30 0 1 {name=l46 lab=R3_2}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R3_2 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l48 lab=R3_2}
C {lab_pin.sym} 1040 30 0 1 {name=l49 lab=R3_3}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=R3_3 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l51 lab=R3_3}
C {lab_pin.sym} 1100 30 0 1 {name=l52 lab=R3_4}
C {sg13g2_pr/rhigh.sym} 1160 0 0 0 {name=R3_4 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -30 0 1 {name=l54 lab=R3_4}
C {lab_pin.sym} 1160 30 0 1 {name=l55 lab=R3_5}
C {sg13g2_pr/rhigh.sym} 1220 0 0 0 {name=R3_5 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=R3_5}
C {lab_pin.sym} 1220 30 0 1 {name=l58 lab=R3_6}
C {sg13g2_pr/rhigh.sym} 1280 0 0 0 {name=R3_6 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l60 lab=R3_6}
C {lab_pin.sym} 1280 30 0 1 {name=l61 lab=R3_7}
C {sg13g2_pr/rhigh.sym} 1340 0 0 0 {name=R3_7 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l63 lab=R3_7}
C {lab_pin.sym} 1340 30 0 1 {name=l64 lab=R3_8}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=R3_8 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l66 lab=R3_8}
C {lab_pin.sym} 1400 30 0 1 {name=l67 lab=R3_9}
C {sg13g2_pr/rhigh.sym} 1460 0 0 0 {name=R3_9 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -30 0 1 {name=l69 lab=R3_9}
C {lab_pin.sym} 1460 30 0 1 {name=l70 lab=R3_10}
C {sg13g2_pr/rhigh.sym} 1520 0 0 0 {name=R3_10 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l72 lab=R3_10}
C {lab_pin.sym} 1520 30 0 1 {name=l73 lab=R3_11}
C {sg13g2_pr/rhigh.sym} 1580 0 0 0 {name=R3_11 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l75 lab=R3_11}
C {lab_pin.sym} 1580 30 0 1 {name=l76 lab=R3_12}
C {sg13g2_pr/rhigh.sym} 1640 0 0 0 {name=R3_12 w=2e-6 l=24.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -30 0 1 {name=l78 lab=R3_12}
C {lab_pin.sym} 1640 30 0 1 {name=l79 lab=VSS}
T {QN: one npn13G2, Nx = 1 (smallest IS): least collector current at the V_BE that tracks. selft = 0: it dissipates under 5 uW (under 0.1 K of self-heating), and the thermal node stalls ngspice at low current.
Not several in parallel: at the same total current each sits lower in V_BE and I_C's temperature slope steepens; four at the
15/25 tap doubled the typical die's fall of ln r from 0 to 85 C with the bank's cell (0.41 -> 0.82; doc/failures.md F16)} 1740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QN model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l80 lab=PDG}
C {lab_pin.sym} 1780 0 0 0 {name=l81 lab=VB}
C {lab_pin.sym} 1820 30 0 1 {name=l82 lab=VE}
C {lab_pin.sym} 1820 0 0 1 {name=l83 lab=VSS}
T {MPD: down-mirror diode, 105 units of 1/2 in one device (I_C / 105 per unit, subthreshold like MPO). 105 centres the
typical die's mismatch mean over 0-85 C with the bank's cell in the replica: the block mismatch runs (30 samples) put the
array's lognormal leakage at 1.13 x its nominal at 0 and 27 C, 1.11 x at 85 C (design review R7, R21); the mean curve of
ln r then spans +0.23 (0 C) to -0.24 (65 C), and the nominal die sits 0.12 below it. 148 centred the first cut's cell.} 1990 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -300 0 0 {name=MPD l=2u w=1u ng=1 m=105 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -330 0 1 {name=l84 lab=VREF}
C {lab_pin.sym} 2030 -300 0 0 {name=l85 lab=PDG}
C {lab_pin.sym} 2070 -270 0 1 {name=l86 lab=PDG}
C {lab_pin.sym} 2070 -300 0 1 {name=l87 lab=VREF}
T {MPO: one unit, 1/2 (sigma(dVt) 1.6 mV, 0.045 in ln I_L); long L against DIBL (VDS about 0.8 V against the diode 0.3 V)} 2240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MPO l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l88 lab=VREF}
C {lab_pin.sym} 2280 -300 0 0 {name=l89 lab=PDG}
C {lab_pin.sym} 2320 -270 0 1 {name=l90 lab=NG}
C {lab_pin.sym} 2320 -300 0 1 {name=l91 lab=VREF}
T {MPCG: pulls the down-mirror gate to VREF while gated} 2490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -300 0 0 {name=MPCG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 -330 0 1 {name=l92 lab=VREF}
C {lab_pin.sym} 2530 -300 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 2570 -270 0 1 {name=l94 lab=PDG}
C {lab_pin.sym} 2570 -300 0 1 {name=l95 lab=VREF}
T {MNCB: clamps VB to VSS while gated; L = 0.5u: its off-leakage is small against the base current} 2740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNCB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l96 lab=VB}
C {lab_pin.sym} 2780 0 0 0 {name=l97 lab=ENB}
C {lab_pin.sym} 2820 30 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l99 lab=VSS}
T {MNCG: clamps NG to VSS while gated; L = 0.5u: its off-leakage is small against I_L} 2990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 0 0 0 {name=MNCG l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 -30 0 1 {name=l100 lab=NG}
C {lab_pin.sym} 3030 0 0 0 {name=l101 lab=ENB}
C {lab_pin.sym} 3070 30 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 3070 0 0 1 {name=l103 lab=VSS}
C {iopin.sym} -300 -220 0 0 {name=p104 lab=VREF}
C {ipin.sym} -300 -200 0 0 {name=p105 lab=EN}
C {ipin.sym} -300 -180 0 0 {name=p106 lab=ENB}
C {iopin.sym} -300 -160 0 0 {name=p107 lab=NG}
C {iopin.sym} -300 -140 0 0 {name=p108 lab=VCMP}
C {iopin.sym} -300 -120 0 0 {name=p109 lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p110 lab=VE}
