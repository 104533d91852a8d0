v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram6t: replica 6T cell, standby leakage source of the array (16 x 16 in spice/replica_array.spice)} -220 -260 0 0 0.4 0.4 {}
T {Sized as the bank's own cell: the SRAM macros of the kit's sg13g2_sram library (the banks this monitor serves)
share one bitcell with pull-downs and pass gates of 0.3/0.13 and pull-ups of 0.15/0.13. The replica must leak as that
cell does, over corner and temperature: the first cut's all-minimum 0.15/0.13 cell leaked 1/1.62 to 1/0.97 of the bank
cell's (tt 0 C to ff 85 C), a misreading that moved with corner and temperature (doc/failures.md F30).
Junction areas: left at 0, so the kit's subcircuit computes as/ad/ps/pd from w and ng.
n-well (PU body) at VDDC, as in a real bank: well and junction leakage are part of the sensed current.} -220 -230 0 0 0.25 0.25 {}
T {PU: 0.15/0.13, the bank cell's; the 0.3u pass gate is twice as wide, so the one write at power-up overpowers it} -40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPU_Q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VDDC}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MPD_Q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MPU_QB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l9 lab=VDDC}
C {lab_pin.sym} 180 -80 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 220 -50 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 220 -80 0 1 {name=l12 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MPD_QB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 180 40 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l16 lab=VSS}
T {PD, PG: 0.3/0.13, the bank cell's (cell ratio 1); the pass gates leak from the precharged bit lines in standby} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MPG_Q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 380 40 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 420 70 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 420 40 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MPG_QB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 580 40 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 620 70 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 620 40 0 1 {name=l24 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VDDC}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
