* strongarm_block_tb: the StrongARM comparator alone (strongarm): decisions 5 mV either side of VCMP, kickback
* Run by signoff (signoff/strongarm.toml), which supplies the models, the corner, its parameters and the cell: the
* drawn cell's extracted netlist, or its schematic with --schematic. The deck includes no file.
* Two comparators share CLK and CLR (each through 1 kOhm with 50 fF of wire, 5 ns edges as in benches/strongarm_tb.sp).
* CLK is high 1-3, 5-7, 9-11, 13-15 and 17-19 us; CLR is high until 3 us, so the strobe at 1 us must leave OUT at 0.
*   x1  INP from a stepped source through 1 MOhm onto 75 fF (settled 1 us after each step), INN at VCMP through
*       300 kOhm with 1 pF (the threshold divider). At the strobes of 5, 9, 13 and 17 us INP is VCMP + 5, - 5, + 5
*       and - 5 mV, so OUT must read 1, 0, 1, 0 at the end of each strobe (+1.9 us) and just before the next (+3.9 us)
*   x2  INP held at VCMP + 50 mV by 1 GOhm on 75 fF (a sense node: the kickback stays on it), INN as x1's; OUT must
*       read 1 after each strobe
* VCMP = 13/25 VREF (the divider's threshold, 0.52 V at VREF = 1.0 V).
* Figures:
*   decide_ok     1 when every OUT sample above is right (0.8 / 0.2 of the supply)
*   t_decide_ns   worst of x1's four decisions: CLK at the pin to OUT, both at half supply
*   kickback_mv   largest step of x2's INP across a CLK edge (50 ns before to 0.5 us after; strobes of 5 and 9 us)
*   kick_rise_mv, kick_fall_mv   mean step at the rising and at the falling edges
*   i_idle_na     x1's supply current (0 V ammeter), CLK and CLR low, 7.5 to 8.9 us
* Largest step 50 ns: about 420 points between the edges, which the sources' breakpoints resolve.
.param vdd=1.2 vref=1.0 corner_code=1

Vdd vdd 0 {vdd}
Vid1 vdd vdd1 0

Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 1.995u 4u)
Rclk clks clk 1k
Cclk clk 0 50f
Vclr clrs 0 PWL(0 {vdd} 3u {vdd} 3.005u 0)
Rclr clrs clr 1k
Cclr clr 0 50f

* threshold dividers, one per comparator
Vcmp vcmp 0 {vref*13/25}
Rn1 vcmp inn1 300k
Cn1 inn1 0 1p
Rn2 vcmp inn2 300k
Cn2 inn2 0 1p

* x1: +5, -5, +5, -5 mV at the strobes of 5, 9, 13, 17 us (steps while CLK is high, after the decision)
Vsns sns 0 PWL(0 {vref*13/25+0.005} 6u {vref*13/25+0.005} 6.01u {vref*13/25-0.005}
+ 10u {vref*13/25-0.005} 10.01u {vref*13/25+0.005} 14u {vref*13/25+0.005} 14.01u {vref*13/25-0.005})
Rp1 sns inp1 1meg
Cp1 inp1 0 75f
* x2: a held sense node
Vk vk 0 {vref*13/25+0.05}
Rp2 vk inp2 1g
Cp2 inp2 0 75f

x1 inp1 inn1 clk clr out1 vdd1 0 strongarm
x2 inp2 inn2 clk clr out2 vdd 0 strongarm
* one kit cell's input on each output
Co1 out1 0 3f
Co2 out2 0 3f

.tran 50n 21u 0 50n

.control
run
meas tran vsup find v(vdd) at=0.5u
meas tran o_clr find v(out1) at=2.9u
meas tran o_s1 find v(out1) at=6.9u
meas tran o_h1 find v(out1) at=8.9u
meas tran o_s2 find v(out1) at=10.9u
meas tran o_h2 find v(out1) at=12.9u
meas tran o_s3 find v(out1) at=14.9u
meas tran o_h3 find v(out1) at=16.9u
meas tran o_s4 find v(out1) at=18.9u
meas tran o_h4 find v(out1) at=20.9u
meas tran k_clr find v(out2) at=2.9u
meas tran k_s1 find v(out2) at=6.9u
meas tran k_s2 find v(out2) at=10.9u
meas tran k_s4 find v(out2) at=18.9u
let hi = 0.8*vsup
let lo = 0.2*vsup
let decide_ok = (o_clr lt lo) & (o_s1 gt hi) & (o_h1 gt hi) & (o_s2 lt lo) & (o_h2 lt lo) & (o_s3 gt hi) & (o_h3 gt hi) & (o_s4 lt lo) & (o_h4 lt lo) & (k_clr lt lo) & (k_s1 gt hi) & (k_s2 gt hi) & (k_s4 gt hi)
* decision time: CLK rises at 5, 9, 13, 17 us (its rises 2 to 5); OUT rises, falls, rises, falls
let vhalf = vsup/2
meas tran td1 trig v(clk) val=$&vhalf rise=2 targ v(out1) val=$&vhalf rise=1
meas tran td2 trig v(clk) val=$&vhalf rise=3 targ v(out1) val=$&vhalf fall=1
meas tran td3 trig v(clk) val=$&vhalf rise=4 targ v(out1) val=$&vhalf rise=2
meas tran td4 trig v(clk) val=$&vhalf rise=5 targ v(out1) val=$&vhalf fall=2
let tv = vector(4)
let tv[0] = td1
let tv[1] = td2
let tv[2] = td3
let tv[3] = td4
let t_decide_ns = 1e9*vecmax(tv)
* kickback on x2's held INP across the edges of the strobes at 5 and 9 us
meas tran ka1 find v(inp2) at=4.95u
meas tran kb1 find v(inp2) at=5.5u
meas tran ka2 find v(inp2) at=6.95u
meas tran kb2 find v(inp2) at=7.5u
meas tran ka3 find v(inp2) at=8.95u
meas tran kb3 find v(inp2) at=9.5u
meas tran ka4 find v(inp2) at=10.95u
meas tran kb4 find v(inp2) at=11.5u
let kv = vector(4)
let kv[0] = kb1 - ka1
let kv[1] = kb2 - ka2
let kv[2] = kb3 - ka3
let kv[3] = kb4 - ka4
let kick_rise_mv = 1000*(kv[0] + kv[2])/2
let kick_fall_mv = 1000*(kv[1] + kv[3])/2
let kickback_mv = 1000*vecmax(abs(kv))
meas tran i_idle avg i(Vid1) from=7.5u to=8.9u
let i_idle_na = 1e9*i_idle
print decide_ok t_decide_ns kickback_mv kick_rise_mv kick_fall_mv i_idle_na
.endc
.end
