v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {blcond: bit-line conditioning of the replica array (one for all 16 columns; shared BLN/BLBN nets)} -220 -260 0 0 0.4 0.4 {}
T {Standby: both bit-line nets precharged from VDDC, so each cell's pass gate leaks as in a real bank.
WR high (VDD level, above VDDC): the BLBN precharge turns off and MNW pulls BLBN low; with WL high
this writes the whole array at once (odd columns swap BL and BLB, so the array holds a column checkerboard).
Junction areas: left at 0, so the kit's subcircuit computes them from w and ng.} -220 -230 0 0 0.25 0.25 {}
T {MPC_BL: always on (gate at VSS); 0.5/0.13 holds 16 bit lines
against nA of cell leakage and sources the write's high side} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPC_BL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VDDC}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=BLN}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDDC}
T {MPC_BLB: precharge of BLBN, off while WR} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPC_BLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l5 lab=VDDC}
C {lab_pin.sym} 280 -80 0 0 {name=l6 lab=WR}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=BLBN}
C {lab_pin.sym} 320 -80 0 1 {name=l8 lab=VDDC}
T {MNW: write pull-down, 1.0/0.13: pulls 256 cells' QB nodes low through their pass gates
within the two write cycles (20 us); its off-leakage in standby is part of the sensed current} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MNW l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l9 lab=BLBN}
C {lab_pin.sym} 280 80 0 0 {name=l10 lab=WR}
C {lab_pin.sym} 320 110 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 80 0 1 {name=l12 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=BLN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=BLBN}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=WR}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
