v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: PMOS mirror from VS, input in series with the array supply, two 1:1 copies to the sense nodes} -220 -300 0 0 0.4 0.4 {}
T {Each device is two units of 2/2.5 (10 um2 per device): sigma(dVt) of a copy against the input is about 1 mV,
0.03 in ln r, against the 0.12 mismatch budget; L = 2.5u keeps DIBL small between the diode (VDS = VSG, about 0.3 V)
and the copies (VDS about VS - VCMP = 0.5 V); the gate area (30 um2 on VDDC) sets the VDDC settling at ss, 0 C.
Units are separate instances, so each draws its own mismatch; the layout places them A B C C B A ... (common centroid).
Junction areas: left at 0, so the kit's subcircuit computes them from w and ng. n-wells at VS.
VSS: the drawn block's substrate tap; no device of the mirror connects to it.} -220 -270 0 0 0.25 0.25 {}
T {MP_IN: diode; VDDC = VS - VSG(I_A)} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_IN_A l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDDC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDDC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP_IN_B l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VS}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VDDC}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VDDC}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_LO_A l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VS}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VDDC}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=SNS_LO}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_LO_B l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VDDC}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=SNS_LO}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_HI_A l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VDDC}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=SNS_HI}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP_HI_B l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VS}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VDDC}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=SNS_HI}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VS}
C {iopin.sym} -300 -220 0 0 {name=p25 lab=VS}
C {iopin.sym} -300 -200 0 0 {name=p26 lab=VDDC}
C {iopin.sym} -300 -180 0 0 {name=p27 lab=SNS_LO}
C {iopin.sym} -300 -160 0 0 {name=p28 lab=SNS_HI}
C {iopin.sym} -300 -140 0 0 {name=p29 lab=VSS}
