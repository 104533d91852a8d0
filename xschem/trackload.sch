v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trackload: the tracking load; stacked-diode input (I_L into NG) and cascoded sinks MN_LO (0.5 I_L), MN_HI (2 I_L)} -220 -300 0 0 0.4 0.4 {}
T {Bottom unit 2/4: MN_D = 2 units, MN_LO = 1, MN_HI = 4, same L and orientation, so the sink ratio does not depend on the NMOS corner:
the load's own Vt cancels. At nA the long lv NMOS sits at VGS = 20-100 mV, below saturation (about 4 V_T), so each bottom device's current
depends on its VDS. The cascodes (units of 0.15/2, a higher current density than the bottom units so that they saturate, in the same
2:1:4 counts) hold every bottom drain at the diode's own VGS (NB):
the bottom devices see equal VGS and equal VDS, so the ratio holds whether or not they are saturated. Without them the ratio was
wrong by +0.4 to +0.9 in ln, and by corner; with them at most 0.01 at tt and ss, 0.14 at ff, 0 C (doc/failures.md F1). sigma(dVt) of a sink against the diode about 1.7 mV, 0.05 in ln r.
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
T {MN_LO: 1 unit, 0.5 I_L} 340 -10 0 0 0.2 0.2 {}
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
T {MN_HI: 4 units, 2 I_L} 540 -10 0 0 0.2 0.2 {}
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
C {iopin.sym} -300 -220 0 0 {name=p57 lab=NG}
C {iopin.sym} -300 -200 0 0 {name=p58 lab=SNS_LO}
C {iopin.sym} -300 -180 0 0 {name=p59 lab=SNS_HI}
C {iopin.sym} -300 -160 0 0 {name=p60 lab=VSS}
