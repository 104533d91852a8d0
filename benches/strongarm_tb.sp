* strongarm_tb: decision, clear, kickback, decision time and idle current of the StrongARM comparator
* Run from benches/:  ngspice -b strongarm_tb.sp   (after: make build/xschem/strongarm.spice)
* Three comparators share CLK and CLR, each with its own INN divider node and a kit buf_1 as its load:
*   x1  INP from a stepped source through 10 MOhm onto 75 fF (the sense node); strobes at 25, 45, 65, 85 us
*       see INP = 0.51, 0.49, 1.0 and 0 V against INN = 0.5 V, so OUT must read 1, 0, 1, 0;
*       the strobe at 5 us falls while CLR is high, so OUT must stay 0
*   x2  INP held by 1 GOhm at 0.45 V on 75 fF: kickback on a high-impedance node, and OUT = 0
*   x3  INP held by 1 GOhm at 0.55 V on 75 fF: kickback, and OUT = 1
* INN: 0.5 V through 300 kOhm with 1 pF at the pin (the threshold divider). CLK and CLR through 1 kOhm, 5 ns edges,
* with 50 fF of wire on each (with gate load alone behind 1 kOhm, ngspice stopped at some CLK edges with
* 'timestep too small' on clk).
* Figures: decide_ok (1 = every OUT sample right), t_decide_ns (worst of the 10 mV cases, CLK at the pin
* to OUT, both at half supply), kickback_mv (largest step of INP of x2 or x3 across a CLK edge, 50 ns before
* to 0.5 us after), kick_rise_mv and kick_fall_mv (mean step at each edge), kick_peak_mv (largest excursion
* of INP of x2 within 100 ns of the rising CLK), kick_inn_mv (the same on INN), i_idle_na (supply current,
* CLK and CLR low), i_clear_na (CLR high), e_strobe_fj (supply energy of one 20 us strobe cycle, leakage
* included), i_inp_pa (current drawn from INP of x2 while tracking, from its drop across 1 GOhm).
* Mismatch and the other corners are not in this deck: the sign-off tool runs it at its corners and samples.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/strongarm.spice
.param vdd=1.2
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vid1 vdd vdd1 0
Vid2 vdd vdd2 0
Vid3 vdd vdd3 0

* strobe: high 5-15, 25-35, 45-55, 65-75, 85-95 us; clear: high until 20 us
Vclk clks 0 PULSE(0 {vdd} 5u 5n 5n 9.995u 20u)
Rclk clks clk 1k
Cclk clk 0 50f
Vclr clrs 0 PWL(0 {vdd} 20u {vdd} 20.005u 0)
Rclr clrs clr 1k
Cclr clr 0 50f

* threshold dividers, one per comparator
Vcmp vcmp 0 0.5
Rn1 vcmp inn1 300k
Cn1 inn1 0 1p
Rn2 vcmp inn2 300k
Cn2 inn2 0 1p
Rn3 vcmp inn3 300k
Cn3 inn3 0 1p

* sense nodes
Vsns sns 0 PWL(0 0 17u 0 17.01u 0.51 37u 0.51 37.01u 0.49 57u 0.49 57.01u 1.0 77u 1.0 77.01u 0)
Rp1 sns inp1 10meg
Cp1 inp1 0 75f
Vlo vlo 0 0.45
Rp2 vlo inp2 1g
Cp2 inp2 0 75f
Vhi vhi 0 0.55
Rp3 vhi inp3 1g
Cp3 inp3 0 75f

x1 inp1 inn1 clk clr out1 vdd1 0 strongarm
x2 inp2 inn2 clk clr out2 vdd2 0 strongarm
x3 inp3 inn3 clk clr out3 vdd3 0 strongarm
xb1 y1 out1 vdd 0 sg13g2_buf_1
xb2 y2 out2 vdd 0 sg13g2_buf_1
xb3 y3 out3 vdd 0 sg13g2_buf_1
Cy1 y1 0 2f
Cy2 y2 0 2f
Cy3 y3 0 2f

.tran 10n 100u

.control
run
meas tran vsup find v(vdd) at=1u
* OUT of x1: cleared, then 1 0 1 0 at the end of each strobe and just before the next one
meas tran o_clr   find v(out1) at=14.9u
meas tran o_s1    find v(out1) at=34.9u
meas tran o_h1    find v(out1) at=44.9u
meas tran o_s2    find v(out1) at=54.9u
meas tran o_h2    find v(out1) at=64.9u
meas tran o_s3    find v(out1) at=74.9u
meas tran o_h3    find v(out1) at=84.9u
meas tran o_s4    find v(out1) at=94.9u
meas tran o_h4    find v(out1) at=99.9u
meas tran o_lo    find v(out2) at=34.9u
meas tran o_hi    find v(out3) at=34.9u
let hi = 0.8*vsup
let lo = 0.2*vsup
let decide_ok = (o_clr lt lo) & (o_s1 gt hi) & (o_h1 gt hi) & (o_s2 lt lo) & (o_h2 lt lo) & (o_s3 gt hi) & (o_h3 gt hi) & (o_s4 lt lo) & (o_h4 lt lo) & (o_lo lt lo) & (o_hi gt hi)
* decision time of the 10 mV cases: CLK at the pin to OUT, both at half supply (the strobe at 5 us is blocked by CLR)
let vhalf = vsup/2
meas tran t_p51 trig v(clk) val=$&vhalf rise=2 targ v(out1) val=$&vhalf rise=1
meas tran t_p49 trig v(clk) val=$&vhalf rise=3 targ v(out1) val=$&vhalf fall=1
let t_decide_ns = 1e9*(t_p51 gt t_p49 ? t_p51 : t_p49)
* kickback: INP of x2 and x3 (1 GOhm, 75 fF) just before and 0.5 us after the CLK edges of the 25 us strobe
meas tran k2a find v(inp2) at=24.95u
meas tran k2b find v(inp2) at=25.5u
meas tran k2c find v(inp2) at=34.95u
meas tran k2d find v(inp2) at=35.5u
meas tran k3a find v(inp3) at=24.95u
meas tran k3b find v(inp3) at=25.5u
meas tran k3c find v(inp3) at=34.95u
meas tran k3d find v(inp3) at=35.5u
let kv = vector(4)
let kv[0] = k2b - k2a
let kv[1] = k2d - k2c
let kv[2] = k3b - k3a
let kv[3] = k3d - k3c
let kick_rise_mv = 1000*(kv[0] + kv[2])/2
let kick_fall_mv = 1000*(kv[1] + kv[3])/2
let kickback_mv = 1000*vecmax(abs(kv))
* largest excursion of INP of x2 within 100 ns of the CLK rise
meas tran k2max max v(inp2) from=24.99u to=25.1u
meas tran k2min min v(inp2) from=24.99u to=25.1u
let kick_peak_mv = 1000*((k2max - k2a) gt (k2a - k2min) ? (k2max - k2a) : (k2a - k2min))
* INN of x2 (1 pF, 300 kOhm) at the CLK rise
meas tran n2a find v(inn2) at=24.95u
meas tran n2max max v(inn2) from=24.99u to=25.1u
meas tran n2min min v(inn2) from=24.99u to=25.1u
let kick_inn_mv = 1000*((n2max - n2a) gt (n2a - n2min) ? (n2max - n2a) : (n2a - n2min))
* supply current of x1: idle with CLK and CLR low, and while clearing
meas tran i_idle avg i(Vid1) from=38u to=44u
meas tran i_clear avg i(Vid1) from=1u to=4u
meas tran q_cyc integ i(Vid1) from=24.9u to=44.9u
let i_idle_na = 1e9*i_idle
let i_clear_na = 1e9*i_clear
let e_strobe_fj = 1e15*q_cyc*vsup
* leakage drawn from the held INP of x2 (0.45 V through 1 GOhm), from its offset before the first active strobe
let i_inp_pa = 1e12*(0.45 - k2a)/1e9
print decide_ok t_decide_ns kickback_mv kick_rise_mv kick_fall_mv kick_peak_mv kick_inn_mv i_idle_na i_clear_na e_strobe_fj i_inp_pa
rusage time
.endc
.end
