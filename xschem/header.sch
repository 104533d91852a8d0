v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: power gate of the sensor from VREF, and the sense-node holds at VH (about VCMP)} -220 -260 0 0 0.4 0.4 {}
T {ENB and RLSB are VDD-level logic (1.08-1.32 V), at or above VREF (1.0 V), so the PMOS gate is fully off.
Junction areas: left at 0, so the kit's subcircuit computes them from w and ng.} -220 -230 0 0 0.25 0.25 {}
T {MPH: 4/0.5 carries the array current and both copies, at most about 1 uA (ff, 85 C:
I_A = 0.32 uA, copies 0.64 uA while held) with 2.3 mV of drop (1.0 mV at 2/0.13).
Gated, its gate (ENB = VDD) sits only 80 mV above its source (VREF) at 1.08 V, as the
divider's top switch's did (doc/failures.md F17): the first cut's 2/0.13 leaked 1.1 nA
at ff, 85 C, 1.08 V; at L = 0.5u the lv PMOS leaks 0.022 nA per square there, so 4/0.5
leaks 0.17 nA (doc/failures.md F25). Counted in iref.i_vref_gated_na (the iref bench
carries this header on the same VREF pin).} -60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPH l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VS}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VREF}
T {MNR_LO, MNR_HI: hold the sense nodes at VH (about VCMP) until RLS, so that each node
departs from the comparators' threshold at release and moves only by its net current
(copy less sink): the decision does not wait for a node to charge from VSS. 0.3/0.5:
after release the node and VH differ by mV to a few 100 mV with the gate at VSS, so the
off-leakage is far below 0.5 I_L; while held, VGS = VDD - VH passes up to 0.6 uA (ff, 85 C).} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MNR_LO l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l5 lab=SNS_LO}
C {lab_pin.sym} 280 -80 0 0 {name=l6 lab=RLSB}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=VH}
C {lab_pin.sym} 320 -80 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MNR_HI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l9 lab=SNS_HI}
C {lab_pin.sym} 480 -80 0 0 {name=l10 lab=RLSB}
C {lab_pin.sym} 520 -50 0 1 {name=l11 lab=VH}
C {lab_pin.sym} 520 -80 0 1 {name=l12 lab=VSS}
T {MNVS: pulls VS to VSS while gated, so the gated sensor has no floating supply: the array starts each
calibration from 0 V and the operating point is defined. It hangs on VS, not VDDC, so its off-leakage
(enabled) is not sensed. 0.3/0.13.} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=MNVS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 680 -80 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 720 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -80 0 1 {name=l16 lab=VSS}
T {Hold divider: MPHV top switch (ENB; 1/0.5: 0.05 nA gated at ff, 85 C, 1.08 V against 0.41 nA at the first cut's 0.5/0.13,
and about 8 kOhm on, 2.4 mV at the string's 0.29 uA, close to the reference divider's top switch's 2.5 mV, so VH and VCMP
share the same top drop) and 25 equal rhigh units of 0.5/50 (about 0.14 MOhm each), 12 above VH and 13
below, so VH = VREF * 13/25 = VCMP at every rhigh corner, with its own string: the held nodes' difference currents
(up to about 0.6 uA at ff, 85 C) land on VH, not on the reference divider, whose tap V_B sets I_L.
About 0.29 uA while enabled; R_th 0.85 MOhm, so a held node starts within mV of VCMP at tt and the offset is
crossed in a few us (about 11 x 73 fF x R_th). Gated: switch off, VH at VSS through the lower string.
Both held nodes' net currents share this string: at ff, 85 C they lift VH to 0.85 V (0.5 uA more into the foot), at
tt, 85 C they pull it 26 mV below VCMP. Kept: the node held on its wrong side crosses back within about 2 x C x R_th
of release (doc/failures.md F27; decide_free_node_hot).} 900 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=MPHV l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=lh1 lab=VREF}
C {lab_pin.sym} 880 -80 0 0 {name=lh2 lab=ENB}
C {lab_pin.sym} 920 -50 0 1 {name=lh3 lab=HTOP}
C {lab_pin.sym} 920 -80 0 1 {name=lh4 lab=VREF}
C {sg13g2_pr/rhigh.sym} 1000 100 0 0 {name=RH_0 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 1 {name=lr0a lab=HTOP}
C {lab_pin.sym} 1000 130 0 1 {name=lr0b lab=H1}
C {sg13g2_pr/rhigh.sym} 1060 100 0 0 {name=RH_1 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 70 0 1 {name=lr1a lab=H1}
C {lab_pin.sym} 1060 130 0 1 {name=lr1b lab=H2}
C {sg13g2_pr/rhigh.sym} 1120 100 0 0 {name=RH_2 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 70 0 1 {name=lr2a lab=H2}
C {lab_pin.sym} 1120 130 0 1 {name=lr2b lab=H3}
C {sg13g2_pr/rhigh.sym} 1180 100 0 0 {name=RH_3 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 70 0 1 {name=lr3a lab=H3}
C {lab_pin.sym} 1180 130 0 1 {name=lr3b lab=H4}
C {sg13g2_pr/rhigh.sym} 1240 100 0 0 {name=RH_4 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 1 {name=lr4a lab=H4}
C {lab_pin.sym} 1240 130 0 1 {name=lr4b lab=H5}
C {sg13g2_pr/rhigh.sym} 1300 100 0 0 {name=RH_5 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 1 {name=lr5a lab=H5}
C {lab_pin.sym} 1300 130 0 1 {name=lr5b lab=H6}
C {sg13g2_pr/rhigh.sym} 1360 100 0 0 {name=RH_6 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 70 0 1 {name=lr6a lab=H6}
C {lab_pin.sym} 1360 130 0 1 {name=lr6b lab=H7}
C {sg13g2_pr/rhigh.sym} 1420 100 0 0 {name=RH_7 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 70 0 1 {name=lr7a lab=H7}
C {lab_pin.sym} 1420 130 0 1 {name=lr7b lab=H8}
C {sg13g2_pr/rhigh.sym} 1480 100 0 0 {name=RH_8 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 70 0 1 {name=lr8a lab=H8}
C {lab_pin.sym} 1480 130 0 1 {name=lr8b lab=H9}
C {sg13g2_pr/rhigh.sym} 1540 100 0 0 {name=RH_9 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 70 0 1 {name=lr9a lab=H9}
C {lab_pin.sym} 1540 130 0 1 {name=lr9b lab=H10}
C {sg13g2_pr/rhigh.sym} 1600 100 0 0 {name=RH_10 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 1 {name=lr10a lab=H10}
C {lab_pin.sym} 1600 130 0 1 {name=lr10b lab=H11}
C {sg13g2_pr/rhigh.sym} 1660 100 0 0 {name=RH_11 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 70 0 1 {name=lr11a lab=H11}
C {lab_pin.sym} 1660 130 0 1 {name=lr11b lab=VH}
C {sg13g2_pr/rhigh.sym} 1720 100 0 0 {name=RH_12 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 70 0 1 {name=lr12a lab=VH}
C {lab_pin.sym} 1720 130 0 1 {name=lr12b lab=H13}
C {sg13g2_pr/rhigh.sym} 1780 100 0 0 {name=RH_13 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 70 0 1 {name=lr13a lab=H13}
C {lab_pin.sym} 1780 130 0 1 {name=lr13b lab=H14}
C {sg13g2_pr/rhigh.sym} 1840 100 0 0 {name=RH_14 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 70 0 1 {name=lr14a lab=H14}
C {lab_pin.sym} 1840 130 0 1 {name=lr14b lab=H15}
C {sg13g2_pr/rhigh.sym} 1900 100 0 0 {name=RH_15 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 70 0 1 {name=lr15a lab=H15}
C {lab_pin.sym} 1900 130 0 1 {name=lr15b lab=H16}
C {sg13g2_pr/rhigh.sym} 1960 100 0 0 {name=RH_16 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 70 0 1 {name=lr16a lab=H16}
C {lab_pin.sym} 1960 130 0 1 {name=lr16b lab=H17}
C {sg13g2_pr/rhigh.sym} 2020 100 0 0 {name=RH_17 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 70 0 1 {name=lr17a lab=H17}
C {lab_pin.sym} 2020 130 0 1 {name=lr17b lab=H18}
C {sg13g2_pr/rhigh.sym} 2080 100 0 0 {name=RH_18 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 70 0 1 {name=lr18a lab=H18}
C {lab_pin.sym} 2080 130 0 1 {name=lr18b lab=H19}
C {sg13g2_pr/rhigh.sym} 2140 100 0 0 {name=RH_19 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 70 0 1 {name=lr19a lab=H19}
C {lab_pin.sym} 2140 130 0 1 {name=lr19b lab=H20}
C {sg13g2_pr/rhigh.sym} 2200 100 0 0 {name=RH_20 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 70 0 1 {name=lr20a lab=H20}
C {lab_pin.sym} 2200 130 0 1 {name=lr20b lab=H21}
C {sg13g2_pr/rhigh.sym} 2260 100 0 0 {name=RH_21 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 70 0 1 {name=lr21a lab=H21}
C {lab_pin.sym} 2260 130 0 1 {name=lr21b lab=H22}
C {sg13g2_pr/rhigh.sym} 2320 100 0 0 {name=RH_22 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 70 0 1 {name=lr22a lab=H22}
C {lab_pin.sym} 2320 130 0 1 {name=lr22b lab=H23}
C {sg13g2_pr/rhigh.sym} 2380 100 0 0 {name=RH_23 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 70 0 1 {name=lr23a lab=H23}
C {lab_pin.sym} 2380 130 0 1 {name=lr23b lab=H24}
C {sg13g2_pr/rhigh.sym} 2440 100 0 0 {name=RH_24 w=0.5e-6 l=50.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 70 0 1 {name=lr24a lab=H24}
C {lab_pin.sym} 2440 130 0 1 {name=lr24b lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=ENB}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=RLSB}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=SNS_LO}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=SNS_HI}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=VSS}
