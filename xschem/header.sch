v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: power gate of the sensor from VREF, and the sense-node resets} -220 -260 0 0 0.4 0.4 {}
T {ENB and RLSB are VDD-level logic (1.08-1.32 V), at or above VREF (1.0 V), so the PMOS gate is fully off.
Junction areas: left at 0, so the kit's subcircuit computes them from w and ng.} -220 -230 0 0 0.25 0.25 {}
T {MPH: 2/0.13 carries the array current and both copies, at most
about 1 uA (ff, 85 C: I_A = 0.32 uA) with mV of drop; its off-leakage with VSG < 0 is
pA, inside the standby budget} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VS}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VREF}
T {MNR_LO, MNR_HI: hold the sense nodes at VSS until RLS, so a node
rises only if its copy beats its sink. L = 0.5u keeps their off-leakage
(added to the sinks after release) small against 0.5 I_L at 0 C.} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MNR_LO l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l5 lab=SNS_LO}
C {lab_pin.sym} 280 -80 0 0 {name=l6 lab=RLSB}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -80 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MNR_HI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l9 lab=SNS_HI}
C {lab_pin.sym} 480 -80 0 0 {name=l10 lab=RLSB}
C {lab_pin.sym} 520 -50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 -80 0 1 {name=l12 lab=VSS}
T {MNVS: pulls VS to VSS while gated, so the gated sensor has no floating supply: the array starts each
calibration from 0 V and the operating point is defined. It hangs on VS, not VDDC, so its off-leakage
(enabled) is not sensed. 0.3/0.13.} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=MNVS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 680 -80 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 720 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -80 0 1 {name=l16 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=ENB}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=RLSB}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=SNS_LO}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=SNS_HI}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=VSS}
