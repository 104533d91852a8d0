v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trackload: the tracking load; stacked-diode input (I_L into NG) and cascoded sinks MN_LO (0.5 I_L), MN_HI (2 I_L)} -220 -300 0 0 0.4 0.4 {}
T {Bottom unit 2/4: MN_D = 4 units, MN_LO = 2, MN_HI = 8, same L and orientation, so the sink ratio does not depend on the NMOS corner:
the load's own Vt cancels. At nA the long lv NMOS sits at VGS = 20-100 mV, below saturation (about 4 V_T), so each bottom device's current
depends on its VDS. The cascodes (units of 0.15/2, a higher current density than the bottom units so that they saturate, in the same
4:2:8 counts) hold every bottom drain at the diode's own VGS (NB):
the bottom devices see equal VGS and equal VDS, so the ratio holds whether or not they are saturated. Without them the ratio was
wrong by +0.4 to +0.9 in ln, and by corner; with them at most 0.01 at tt and ss, 0.14 at ff, 0 C (doc/failures.md F1). sigma(dVt) of a unit about 1.7 mV: two LO units against four diode units halve the LO sink's share of ln r's spread against
one against two (6 mismatch samples, margin bench, schematic, tt: sigma of ln r through the LO pair 0.21 -> 0.14 at 0 C,
0.16 -> 0.13 at 85 C; doc/failures.md F16). Cascodes at 0.3/4 (four times the area) moved it by under 0.01: kept at 0.15/2.
Headroom: NG is two VGS, 0.1-0.3 V, below VCMP. Units are separate instances (own mismatch draws). Junction areas: computed by the kit's subcircuit.} -220 -270 0 0 0.25 0.25 {}
T {MC_D: cascode diode (G = D = NG)} -60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MC_D_A l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=NG}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=NG}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {MN_D: bottom diode (G = D = NB)} -60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_D_A l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=NB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MC_D_B l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=NG}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN_D_B l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
T {MC_LO: cascode of the 0.5 I_L sink} 340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MC_LO_A l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=SNS_LO}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=NLO}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VSS}
T {MN_LO: 2 units (A, B), 0.5 I_L} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN_LO_A l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=NLO}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
T {MC_HI: cascode of the 2 I_L sink} 540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MC_HI_A l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=SNS_HI}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=NHI}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VSS}
T {MN_HI: 8 units (A-H), 2 I_L} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN_HI_A l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=NHI}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MC_HI_B l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=SNS_HI}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=NHI}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN_HI_B l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=NHI}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MC_HI_C l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=SNS_HI}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=NG}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 lab=NHI}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN_HI_C l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l45 lab=NHI}
C {lab_pin.sym} 980 100 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1020 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MC_HI_D l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=SNS_HI}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=NHI}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN_HI_D l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l53 lab=NHI}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1220 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MC_D_C l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l57 lab=NG}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=NG}
C {lab_pin.sym} 1420 -170 0 1 {name=l59 lab=NB}
C {lab_pin.sym} 1420 -200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN_D_C l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l61 lab=NB}
C {lab_pin.sym} 1380 100 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 1420 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MC_D_D l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l65 lab=NG}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 lab=NG}
C {lab_pin.sym} 1620 -170 0 1 {name=l67 lab=NB}
C {lab_pin.sym} 1620 -200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN_D_D l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l69 lab=NB}
C {lab_pin.sym} 1580 100 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 1620 130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MC_LO_B l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l73 lab=SNS_LO}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=NG}
C {lab_pin.sym} 1820 -170 0 1 {name=l75 lab=NLO}
C {lab_pin.sym} 1820 -200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN_LO_B l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l77 lab=NLO}
C {lab_pin.sym} 1780 100 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 1820 130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MC_HI_E l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l81 lab=SNS_HI}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=NG}
C {lab_pin.sym} 2020 -170 0 1 {name=l83 lab=NHI}
C {lab_pin.sym} 2020 -200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN_HI_E l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l85 lab=NHI}
C {lab_pin.sym} 1980 100 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 2020 130 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MC_HI_F l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l89 lab=SNS_HI}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=NG}
C {lab_pin.sym} 2220 -170 0 1 {name=l91 lab=NHI}
C {lab_pin.sym} 2220 -200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MN_HI_F l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l93 lab=NHI}
C {lab_pin.sym} 2180 100 0 0 {name=l94 lab=NB}
C {lab_pin.sym} 2220 130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MC_HI_G l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l97 lab=SNS_HI}
C {lab_pin.sym} 2380 -200 0 0 {name=l98 lab=NG}
C {lab_pin.sym} 2420 -170 0 1 {name=l99 lab=NHI}
C {lab_pin.sym} 2420 -200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MN_HI_G l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l101 lab=NHI}
C {lab_pin.sym} 2380 100 0 0 {name=l102 lab=NB}
C {lab_pin.sym} 2420 130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=MC_HI_H l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l105 lab=SNS_HI}
C {lab_pin.sym} 2580 -200 0 0 {name=l106 lab=NG}
C {lab_pin.sym} 2620 -170 0 1 {name=l107 lab=NHI}
C {lab_pin.sym} 2620 -200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MN_HI_H l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l109 lab=NHI}
C {lab_pin.sym} 2580 100 0 0 {name=l110 lab=NB}
C {lab_pin.sym} 2620 130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 100 0 1 {name=l112 lab=VSS}
C {iopin.sym} -300 -220 0 0 {name=p57 lab=NG}
C {iopin.sym} -300 -200 0 0 {name=p58 lab=SNS_LO}
C {iopin.sym} -300 -180 0 0 {name=p59 lab=SNS_HI}
C {iopin.sym} -300 -160 0 0 {name=p60 lab=VSS}
