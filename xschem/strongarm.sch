v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: StrongARM comparator with sampled inputs and an SR output latch} 0 -500 0 0 0.4 0.4 {}
T {OUT = 1 when V(INP) > V(INN) at the last rising CLK; CLR high clears OUT to 0 and holds off the strobe.} 0 -440 0 0 0.25 0.25 {}
T {While CLK is low the gates MSPN/MSPP and MSNN/MSNP track INP and INN onto CSP and CSN. On the rising CLK they open,} 0 -400 0 0 0.25 0.25 {}
T {then the tail turns on: the input pair's channel charge lands on the hold capacitors (common mode), not on the} 0 -360 0 0 0.25 0.25 {}
T {high-impedance sense node. On the falling CLK the tail turns off and TS is reset before the gates close again.} 0 -320 0 0 0.25 0.25 {}
T {No static current: every node is reset or driven by static CMOS; idle current is leakage.} 0 -280 0 0 0.25 0.25 {}
T {as/ad/ps/pd are left at 0: the kit's subcircuit computes them from w, l and ng. Matched devices are separate instances.} 0 -240 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=CLK}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=CLR}
C {opin.sym} -400 -40 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p6 lab=VSS}
T {clock and clear logic: non-overlapping track (PT, TB) and evaluate (TAILB) phases} -20 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MCRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=p100 lab=VDD}
C {lab_pin.sym} 20 150 0 1 {name=p101 lab=CLRB}
C {lab_pin.sym} -20 120 0 0 {name=p102 lab=CLR}
C {lab_pin.sym} 20 120 0 1 {name=p103 lab=VDD}
T {CLR inverter, minimum size} -40 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 120 0 0 {name=MCRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 90 0 1 {name=p104 lab=CLRB}
C {lab_pin.sym} 360 150 0 1 {name=p105 lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=p106 lab=CLR}
C {lab_pin.sym} 360 120 0 1 {name=p107 lab=VSS}
T {CLR inverter} 300 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 120 0 0 {name=MEP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 90 0 1 {name=p108 lab=VDD}
C {lab_pin.sym} 700 150 0 1 {name=p109 lab=EVB}
C {lab_pin.sym} 660 120 0 0 {name=p110 lab=CLK}
C {lab_pin.sym} 700 120 0 1 {name=p111 lab=VDD}
T {EVB = NAND(CLK, CLRB): no strobe
while clearing} 640 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 120 0 0 {name=MEP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 90 0 1 {name=p112 lab=VDD}
C {lab_pin.sym} 1040 150 0 1 {name=p113 lab=EVB}
C {lab_pin.sym} 1000 120 0 0 {name=p114 lab=CLRB}
C {lab_pin.sym} 1040 120 0 1 {name=p115 lab=VDD}
T {EVB NAND} 980 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 120 0 0 {name=MEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 90 0 1 {name=p116 lab=EVB}
C {lab_pin.sym} 1380 150 0 1 {name=p117 lab=EX}
C {lab_pin.sym} 1340 120 0 0 {name=p118 lab=CLK}
C {lab_pin.sym} 1380 120 0 1 {name=p119 lab=VSS}
T {EVB NAND; CLK arrives through 1
kOhm, 5 ns edges} 1320 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=p120 lab=EX}
C {lab_pin.sym} 1720 150 0 1 {name=p121 lab=VSS}
C {lab_pin.sym} 1680 120 0 0 {name=p122 lab=CLRB}
C {lab_pin.sym} 1720 120 0 1 {name=p123 lab=VSS}
T {EVB NAND} 1660 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 120 0 0 {name=MVP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 90 0 1 {name=p124 lab=VDD}
C {lab_pin.sym} 2060 150 0 1 {name=p125 lab=EV}
C {lab_pin.sym} 2020 120 0 0 {name=p126 lab=EVB}
C {lab_pin.sym} 2060 120 0 1 {name=p127 lab=VDD}
T {EV = not EVB} 2000 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 120 0 0 {name=MVN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 90 0 1 {name=p128 lab=EV}
C {lab_pin.sym} 2400 150 0 1 {name=p129 lab=VSS}
C {lab_pin.sym} 2360 120 0 0 {name=p130 lab=EVB}
C {lab_pin.sym} 2400 120 0 1 {name=p131 lab=VSS}
T {EV inverter} 2340 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MTP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=p132 lab=VDD}
C {lab_pin.sym} 20 410 0 1 {name=p133 lab=TX}
C {lab_pin.sym} -20 380 0 0 {name=p134 lab=EV}
C {lab_pin.sym} 20 380 0 1 {name=p135 lab=VDD}
T {PT = NOR(EV, E1): track only once
evaluation is over} -40 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 380 0 0 {name=MTP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 350 0 1 {name=p136 lab=TX}
C {lab_pin.sym} 360 410 0 1 {name=p137 lab=PT}
C {lab_pin.sym} 320 380 0 0 {name=p138 lab=E1}
C {lab_pin.sym} 360 380 0 1 {name=p139 lab=VDD}
T {slow pull-up (L = 1 um): sampling
closes ~0.3 ns after TS is reset;
gate low at idle} 300 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 380 0 0 {name=MTN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 350 0 1 {name=p140 lab=PT}
C {lab_pin.sym} 700 410 0 1 {name=p141 lab=VSS}
C {lab_pin.sym} 660 380 0 0 {name=p142 lab=EV}
C {lab_pin.sym} 700 380 0 1 {name=p143 lab=VSS}
T {PT NOR} 640 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 380 0 0 {name=MTN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 350 0 1 {name=p144 lab=PT}
C {lab_pin.sym} 1040 410 0 1 {name=p145 lab=VSS}
C {lab_pin.sym} 1000 380 0 0 {name=p146 lab=E1}
C {lab_pin.sym} 1040 380 0 1 {name=p147 lab=VSS}
T {PT NOR} 980 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 380 0 0 {name=MBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 1 {name=p148 lab=VDD}
C {lab_pin.sym} 1380 410 0 1 {name=p149 lab=TB}
C {lab_pin.sym} 1340 380 0 0 {name=p150 lab=PT}
C {lab_pin.sym} 1380 380 0 1 {name=p151 lab=VDD}
T {TB = not PT: gates of the sampling
PMOS} 1320 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 380 0 0 {name=MBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 350 0 1 {name=p152 lab=TB}
C {lab_pin.sym} 1720 410 0 1 {name=p153 lab=VSS}
C {lab_pin.sym} 1680 380 0 0 {name=p154 lab=PT}
C {lab_pin.sym} 1720 380 0 1 {name=p155 lab=VSS}
T {TB inverter} 1660 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 380 0 0 {name=MB2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 350 0 1 {name=p156 lab=VDD}
C {lab_pin.sym} 2060 410 0 1 {name=p157 lab=T2}
C {lab_pin.sym} 2020 380 0 0 {name=p158 lab=TB}
C {lab_pin.sym} 2060 380 0 1 {name=p159 lab=VDD}
T {T2 = PT delayed, after both
sampling gates} 2000 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 380 0 0 {name=MB2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 350 0 1 {name=p160 lab=T2}
C {lab_pin.sym} 2400 410 0 1 {name=p161 lab=VSS}
C {lab_pin.sym} 2360 380 0 0 {name=p162 lab=TB}
C {lab_pin.sym} 2400 380 0 1 {name=p163 lab=VSS}
T {T2 inverter} 2340 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=p164 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=p165 lab=PX}
C {lab_pin.sym} -20 640 0 0 {name=p166 lab=EVB}
C {lab_pin.sym} 20 640 0 1 {name=p167 lab=VDD}
T {PE = NOR(EVB, T2): evaluate only
once sampling is open} -40 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 640 0 0 {name=MPP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 610 0 1 {name=p168 lab=PX}
C {lab_pin.sym} 360 670 0 1 {name=p169 lab=PE}
C {lab_pin.sym} 320 640 0 0 {name=p170 lab=T2}
C {lab_pin.sym} 360 640 0 1 {name=p171 lab=VDD}
T {slow pull-up (L = 1 um): the tail
turns on ~0.3 ns after sampling
opens; off at idle} 300 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 640 0 0 {name=MPN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 610 0 1 {name=p172 lab=PE}
C {lab_pin.sym} 700 670 0 1 {name=p173 lab=VSS}
C {lab_pin.sym} 660 640 0 0 {name=p174 lab=EVB}
C {lab_pin.sym} 700 640 0 1 {name=p175 lab=VSS}
T {PE NOR} 640 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 640 0 0 {name=MPN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 610 0 1 {name=p176 lab=PE}
C {lab_pin.sym} 1040 670 0 1 {name=p177 lab=VSS}
C {lab_pin.sym} 1000 640 0 0 {name=p178 lab=T2}
C {lab_pin.sym} 1040 640 0 1 {name=p179 lab=VSS}
T {PE NOR} 980 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 640 0 0 {name=MAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 610 0 1 {name=p180 lab=VDD}
C {lab_pin.sym} 1380 670 0 1 {name=p181 lab=TAILB}
C {lab_pin.sym} 1340 640 0 0 {name=p182 lab=PE}
C {lab_pin.sym} 1380 640 0 1 {name=p183 lab=VDD}
T {TAILB = not PE: drives the tail and
five resets} 1320 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 640 0 0 {name=MAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 610 0 1 {name=p184 lab=TAILB}
C {lab_pin.sym} 1720 670 0 1 {name=p185 lab=VSS}
C {lab_pin.sym} 1680 640 0 0 {name=p186 lab=PE}
C {lab_pin.sym} 1720 640 0 1 {name=p187 lab=VSS}
T {TAILB inverter} 1660 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 640 0 0 {name=MDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 610 0 1 {name=p188 lab=VDD}
C {lab_pin.sym} 2060 670 0 1 {name=p189 lab=E1}
C {lab_pin.sym} 2020 640 0 0 {name=p190 lab=TAILB}
C {lab_pin.sym} 2060 640 0 1 {name=p191 lab=VDD}
T {E1 = not TAILB: sampling may close
only once the tail is off} 2000 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 640 0 0 {name=MDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 610 0 1 {name=p192 lab=E1}
C {lab_pin.sym} 2400 670 0 1 {name=p193 lab=VSS}
C {lab_pin.sym} 2360 640 0 0 {name=p194 lab=TAILB}
C {lab_pin.sym} 2400 640 0 1 {name=p195 lab=VSS}
T {E1 inverter; minimum gate area on
TAILB (NMOS gate tunnelling at
idle)} 2340 685 0 0 0.15 0.15 {}
T {sampling gates and hold capacitors: the strobe moves GP and GN, not INP and INN} -20 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MSPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=p196 lab=GP}
C {lab_pin.sym} 20 1090 0 1 {name=p197 lab=INP}
C {lab_pin.sym} -20 1060 0 0 {name=p198 lab=PT}
C {lab_pin.sym} 20 1060 0 1 {name=p199 lab=VSS}
T {INP sampling gate, NMOS half:
minimum size for least charge and
leakage} -40 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1060 0 0 {name=MSPP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1030 0 1 {name=p200 lab=INP}
C {lab_pin.sym} 360 1090 0 1 {name=p201 lab=GP}
C {lab_pin.sym} 320 1060 0 0 {name=p202 lab=TB}
C {lab_pin.sym} 360 1060 0 1 {name=p203 lab=VDD}
T {INP sampling gate, PMOS half:
passes 0 to 1 V with the NMOS} 300 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1060 0 0 {name=MSNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1030 0 1 {name=p204 lab=GN}
C {lab_pin.sym} 700 1090 0 1 {name=p205 lab=INN}
C {lab_pin.sym} 660 1060 0 0 {name=p206 lab=PT}
C {lab_pin.sym} 700 1060 0 1 {name=p207 lab=VSS}
T {INN sampling gate, matched to INP's} 640 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1060 0 0 {name=MSNP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1030 0 1 {name=p208 lab=INN}
C {lab_pin.sym} 1040 1090 0 1 {name=p209 lab=GN}
C {lab_pin.sym} 1000 1060 0 0 {name=p210 lab=TB}
C {lab_pin.sym} 1040 1060 0 1 {name=p211 lab=VDD}
T {INN sampling gate} 980 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1060 0 0 {name=CSP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1030 0 1 {name=p212 lab=GP}
C {lab_pin.sym} 1360 1090 0 1 {name=p213 lab=VSS}
T {hold capacitor of GP, 38 fF MIM:
takes the pair's channel charge;
larger loads the sense node} 1320 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1060 0 0 {name=CSN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=p214 lab=GN}
C {lab_pin.sym} 1700 1090 0 1 {name=p215 lab=VSS}
T {hold capacitor of GN, matched to
CSP} 1660 1105 0 0 0.15 0.15 {}
T {StrongARM core: PMOS input pair (0 to 1 V against 0.5 V at 1.08 V), outputs XP XN reset low} -20 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MT l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=p216 lab=VDD}
C {lab_pin.sym} 20 1510 0 1 {name=p217 lab=TS}
C {lab_pin.sym} -20 1480 0 0 {name=p218 lab=TAILB}
C {lab_pin.sym} 20 1480 0 1 {name=p219 lab=VDD}
T {weak tail (L = 2 um): the pair
integrates in weak inversion, so
more gain ahead of the latch and
less kick on GP/GN} -40 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1480 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1450 0 1 {name=p220 lab=TS}
C {lab_pin.sym} 360 1510 0 1 {name=p221 lab=DP}
C {lab_pin.sym} 320 1480 0 0 {name=p222 lab=GP}
C {lab_pin.sym} 360 1480 0 1 {name=p223 lab=VDD}
T {input device, PMOS: WL = 1 um2,
sigma(VT) = 2.2 mV; larger area
adds gate tunnelling and kick} 300 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1480 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1450 0 1 {name=p224 lab=TS}
C {lab_pin.sym} 700 1510 0 1 {name=p225 lab=DN}
C {lab_pin.sym} 660 1480 0 0 {name=p226 lab=GN}
C {lab_pin.sym} 700 1480 0 1 {name=p227 lab=VDD}
T {input device, matched to M1 (own
instance, own mismatch)} 640 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1480 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1450 0 1 {name=p228 lab=DP}
C {lab_pin.sym} 1040 1510 0 1 {name=p229 lab=XP}
C {lab_pin.sym} 1000 1480 0 0 {name=p230 lab=XN}
C {lab_pin.sym} 1040 1480 0 1 {name=p231 lab=VDD}
T {cross-coupled PMOS, 1 um2: first
latch pair to conduct, so its
mismatch counts most} 980 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1480 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1450 0 1 {name=p232 lab=DN}
C {lab_pin.sym} 1380 1510 0 1 {name=p233 lab=XN}
C {lab_pin.sym} 1340 1480 0 0 {name=p234 lab=XP}
C {lab_pin.sym} 1380 1480 0 1 {name=p235 lab=VDD}
T {cross-coupled PMOS, matched to M3} 1320 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1480 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1450 0 1 {name=p236 lab=XP}
C {lab_pin.sym} 1720 1510 0 1 {name=p237 lab=VSS}
C {lab_pin.sym} 1680 1480 0 0 {name=p238 lab=XN}
C {lab_pin.sym} 1720 1480 0 1 {name=p239 lab=VSS}
T {cross-coupled NMOS, 1 um2 (NMOS
matches worse: 3.9 mV um)} 1660 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1480 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1450 0 1 {name=p240 lab=XN}
C {lab_pin.sym} 2060 1510 0 1 {name=p241 lab=VSS}
C {lab_pin.sym} 2020 1480 0 0 {name=p242 lab=XP}
C {lab_pin.sym} 2060 1480 0 1 {name=p243 lab=VSS}
T {cross-coupled NMOS, matched to M5} 2000 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1480 0 0 {name=MRT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1450 0 1 {name=p244 lab=TS}
C {lab_pin.sym} 2400 1510 0 1 {name=p245 lab=VSS}
C {lab_pin.sym} 2360 1480 0 0 {name=p246 lab=TAILB}
C {lab_pin.sym} 2400 1480 0 1 {name=p247 lab=VSS}
T {resets TS: the input channels are
gone before sampling closes} 2340 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=p248 lab=DP}
C {lab_pin.sym} 20 1770 0 1 {name=p249 lab=VSS}
C {lab_pin.sym} -20 1740 0 0 {name=p250 lab=TAILB}
C {lab_pin.sym} 20 1740 0 1 {name=p251 lab=VSS}
T {reset, minimum: gate high at idle} -40 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1740 0 0 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1710 0 1 {name=p252 lab=DN}
C {lab_pin.sym} 360 1770 0 1 {name=p253 lab=VSS}
C {lab_pin.sym} 320 1740 0 0 {name=p254 lab=TAILB}
C {lab_pin.sym} 360 1740 0 1 {name=p255 lab=VSS}
T {reset, minimum: gate high at idle} 300 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1740 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1710 0 1 {name=p256 lab=XP}
C {lab_pin.sym} 700 1770 0 1 {name=p257 lab=VSS}
C {lab_pin.sym} 660 1740 0 0 {name=p258 lab=TAILB}
C {lab_pin.sym} 700 1740 0 1 {name=p259 lab=VSS}
T {reset, minimum: gate high at idle} 640 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1740 0 0 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1710 0 1 {name=p260 lab=XN}
C {lab_pin.sym} 1040 1770 0 1 {name=p261 lab=VSS}
C {lab_pin.sym} 1000 1740 0 0 {name=p262 lab=TAILB}
C {lab_pin.sym} 1040 1740 0 1 {name=p263 lab=VSS}
T {reset, minimum: gate high at idle} 980 1785 0 0 0.15 0.15 {}
T {set and reset inverters, NAND SR latch with clear, output inverter} -20 2070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MIPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=p264 lab=VDD}
C {lab_pin.sym} 20 2190 0 1 {name=p265 lab=SB}
C {lab_pin.sym} -20 2160 0 0 {name=p266 lab=XN}
C {lab_pin.sym} 20 2160 0 1 {name=p267 lab=VDD}
T {SB = not XN: same load as RB on XP} -40 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2160 0 0 {name=MIPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2130 0 1 {name=p268 lab=SB}
C {lab_pin.sym} 360 2190 0 1 {name=p269 lab=VSS}
C {lab_pin.sym} 320 2160 0 0 {name=p270 lab=XN}
C {lab_pin.sym} 360 2160 0 1 {name=p271 lab=VSS}
T {set inverter} 300 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2160 0 0 {name=MIRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2130 0 1 {name=p272 lab=VDD}
C {lab_pin.sym} 700 2190 0 1 {name=p273 lab=RB}
C {lab_pin.sym} 660 2160 0 0 {name=p274 lab=XP}
C {lab_pin.sym} 700 2160 0 1 {name=p275 lab=VDD}
T {RB = not XP} 640 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2160 0 0 {name=MIRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2130 0 1 {name=p276 lab=RB}
C {lab_pin.sym} 1040 2190 0 1 {name=p277 lab=VSS}
C {lab_pin.sym} 1000 2160 0 0 {name=p278 lab=XP}
C {lab_pin.sym} 1040 2160 0 1 {name=p279 lab=VSS}
T {reset inverter} 980 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2160 0 0 {name=MLA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2130 0 1 {name=p280 lab=VDD}
C {lab_pin.sym} 1380 2190 0 1 {name=p281 lab=Q}
C {lab_pin.sym} 1340 2160 0 0 {name=p282 lab=SB}
C {lab_pin.sym} 1380 2160 0 1 {name=p283 lab=VDD}
T {Q = NAND(SB, QB)} 1320 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2160 0 0 {name=MLA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2130 0 1 {name=p284 lab=VDD}
C {lab_pin.sym} 1720 2190 0 1 {name=p285 lab=Q}
C {lab_pin.sym} 1680 2160 0 0 {name=p286 lab=QB}
C {lab_pin.sym} 1720 2160 0 1 {name=p287 lab=VDD}
T {Q NAND} 1660 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2160 0 0 {name=MLA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2130 0 1 {name=p288 lab=Q}
C {lab_pin.sym} 2060 2190 0 1 {name=p289 lab=LA}
C {lab_pin.sym} 2020 2160 0 0 {name=p290 lab=SB}
C {lab_pin.sym} 2060 2160 0 1 {name=p291 lab=VSS}
T {Q NAND} 2000 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2160 0 0 {name=MLA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2130 0 1 {name=p292 lab=LA}
C {lab_pin.sym} 2400 2190 0 1 {name=p293 lab=VSS}
C {lab_pin.sym} 2360 2160 0 0 {name=p294 lab=QB}
C {lab_pin.sym} 2400 2160 0 1 {name=p295 lab=VSS}
T {Q NAND} 2340 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MLB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=p296 lab=VDD}
C {lab_pin.sym} 20 2450 0 1 {name=p297 lab=QB}
C {lab_pin.sym} -20 2420 0 0 {name=p298 lab=RB}
C {lab_pin.sym} 20 2420 0 1 {name=p299 lab=VDD}
T {QB = NAND(RB, Q, CLRB)} -40 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2420 0 0 {name=MLB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2390 0 1 {name=p300 lab=VDD}
C {lab_pin.sym} 360 2450 0 1 {name=p301 lab=QB}
C {lab_pin.sym} 320 2420 0 0 {name=p302 lab=Q}
C {lab_pin.sym} 360 2420 0 1 {name=p303 lab=VDD}
T {QB NAND} 300 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2420 0 0 {name=MLB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2390 0 1 {name=p304 lab=VDD}
C {lab_pin.sym} 700 2450 0 1 {name=p305 lab=QB}
C {lab_pin.sym} 660 2420 0 0 {name=p306 lab=CLRB}
C {lab_pin.sym} 700 2420 0 1 {name=p307 lab=VDD}
T {CLR high: QB = 1, Q = 0 (no .ic, no
metastable start)} 640 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2420 0 0 {name=MLB4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2390 0 1 {name=p308 lab=QB}
C {lab_pin.sym} 1040 2450 0 1 {name=p309 lab=LB1}
C {lab_pin.sym} 1000 2420 0 0 {name=p310 lab=RB}
C {lab_pin.sym} 1040 2420 0 1 {name=p311 lab=VSS}
T {QB NAND, three in series} 980 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2420 0 0 {name=MLB5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2390 0 1 {name=p312 lab=LB1}
C {lab_pin.sym} 1380 2450 0 1 {name=p313 lab=LB2}
C {lab_pin.sym} 1340 2420 0 0 {name=p314 lab=Q}
C {lab_pin.sym} 1380 2420 0 1 {name=p315 lab=VSS}
T {QB NAND} 1320 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2420 0 0 {name=MLB6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2390 0 1 {name=p316 lab=LB2}
C {lab_pin.sym} 1720 2450 0 1 {name=p317 lab=VSS}
C {lab_pin.sym} 1680 2420 0 0 {name=p318 lab=CLRB}
C {lab_pin.sym} 1720 2420 0 1 {name=p319 lab=VSS}
T {QB NAND} 1660 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 2420 0 0 {name=MOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 2390 0 1 {name=p320 lab=VDD}
C {lab_pin.sym} 2060 2450 0 1 {name=p321 lab=OUT}
C {lab_pin.sym} 2020 2420 0 0 {name=p322 lab=QB}
C {lab_pin.sym} 2060 2420 0 1 {name=p323 lab=VDD}
T {OUT = not QB; drives one kit cell
input at 100 kHz} 2000 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2420 0 0 {name=MON l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2390 0 1 {name=p324 lab=OUT}
C {lab_pin.sym} 2400 2450 0 1 {name=p325 lab=VSS}
C {lab_pin.sym} 2360 2420 0 0 {name=p326 lab=QB}
C {lab_pin.sym} 2400 2420 0 1 {name=p327 lab=VSS}
T {output inverter, small: its gate is
high at idle (tunnelling)} 2340 2465 0 0 0.15 0.15 {}
