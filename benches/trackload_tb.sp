* TEMVIS trackload bench: the tracking load alone, its two sinks' ratios to the reference current I_L
*
* I_L enters NG from an ideal current source of the bench (the reference's down-mirror in the sensor), at 0.3 nA,
* 3 nA and 40 nA, into three copies of the load (one operating point): the span of I_L over 0-85 C and the corners (310 pA at ss, 0 C; 41 nA at ff, 85 C). SNS_LO and
* SNS_HI are held at VCMP = 13/25 VREF (0.52 V, the comparators' threshold from the reference's divider) by bench
* sources, whose currents are the sinks' currents. The sinks should give 0.5 I_L (SNS_LO) and 2 I_L (SNS_HI).
* Figures (each printed once, at the end):
*   lo_err_X, hi_err_X  ln(2 I_LO / I_L) and ln(I_HI / (2 I_L)) at I_L = X (0p3n, 3n, 40n); signed
*   sink_ratio_err      the worst of their magnitudes over the three currents (ln units)
*   v_ng_X              the input's voltage NG at I_L = X (headroom: NG must stay well below VCMP)
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include ../build/xschem/trackload.spice

vvdd vdd 0 {vdd}
vvref vref 0 {vref}
* I_L(T) of the reference at tt: 2.2 nA at 27 C, rising with temperature as exp(-5000 K / T) (0.42 nA at 0 C,
* 32.5 nA at 85 C: the margin bench's I_L, to within 2%). The corners' own I_L lies within x0.72 to x1.37 of it
* (ss to ff, wcs to bcs HBT); the bench drives x0.5, x1 and x2, one load each (separate instances, one operating point).
bvt vt 0 v = 2.2e-9 * exp(5000 * (1 / 300.15 - 1 / (temper + 273.15)))
rvt vt 0 1meg
bil1 vref n1 i = 0.5 * v(vt)
bil2 vref n2 i = v(vt)
bil3 vref n3 i = 2 * v(vt)
* zero-volt sources read I_L as delivered into NG
vil1 n1 ng1 0
vil2 n2 ng2 0
vil3 n3 ng3 0
xld1 ng1 lo1 hi1 0 trackload
xld2 ng2 lo2 hi2 0 trackload
xld3 ng3 lo3 hi3 0 trackload
* sinks held at VCMP; a sink's current flows from the source's + node into the sink (i() is negative)
vlo1 lo1 0 {vref*13/25}
vhi1 hi1 0 {vref*13/25}
vlo2 lo2 0 {vref*13/25}
vhi2 hi2 0 {vref*13/25}
vlo3 lo3 0 {vref*13/25}
vhi3 hi3 0 {vref*13/25}
* fixed currents, for the datasheet's range (not a row): 0.3, 3 and 40 nA
ifx1 vref f1 dc 0.3n
ifx2 vref f2 dc 3n
ifx3 vref f3 dc 40n
xfx1 f1 flo1 fhi1 0 trackload
xfx2 f2 flo2 fhi2 0 trackload
xfx3 f3 flo3 fhi3 0 trackload
vflo1 flo1 0 {vref*13/25}
vfhi1 fhi1 0 {vref*13/25}
vflo2 flo2 0 {vref*13/25}
vfhi2 fhi2 0 {vref*13/25}
vflo3 flo3 0 {vref*13/25}
vfhi3 fhi3 0 {vref*13/25}

.control
set num_threads=1
op
let i_l_na_half = i(vil1) * 1e9
let i_l_na_1x = i(vil2) * 1e9
let i_l_na_2x = i(vil3) * 1e9
let lo_err_half = ln(-2 * i(vlo1) / i(vil1))
let hi_err_half = ln(-i(vhi1) / (2 * i(vil1)))
let lo_err_1x = ln(-2 * i(vlo2) / i(vil2))
let hi_err_1x = ln(-i(vhi2) / (2 * i(vil2)))
let lo_err_2x = ln(-2 * i(vlo3) / i(vil3))
let hi_err_2x = ln(-i(vhi3) / (2 * i(vil3)))
let v_ng_half = v(ng1)
let v_ng_2x = v(ng3)
let fixed_lo_err_0p3n = ln(-2 * i(vflo1) / 0.3e-9)
let fixed_lo_err_3n = ln(-2 * i(vflo2) / 3e-9)
let fixed_lo_err_40n = ln(-2 * i(vflo3) / 40e-9)
* worst magnitude: max(a, b) = (a + b + |a - b|) / 2
let a1 = abs(lo_err_half)
let b1 = abs(hi_err_half)
let a2 = abs(lo_err_1x)
let b2 = abs(hi_err_1x)
let a3 = abs(lo_err_2x)
let b3 = abs(hi_err_2x)
let e1 = (a1 + b1 + abs(a1 - b1)) / 2
let e2 = (a2 + b2 + abs(a2 - b2)) / 2
let e3 = (a3 + b3 + abs(a3 - b3)) / 2
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let sink_ratio_err = (e12 + e3 + abs(e12 - e3)) / 2
print i_l_na_half i_l_na_1x i_l_na_2x
print lo_err_half hi_err_half lo_err_1x hi_err_1x lo_err_2x hi_err_2x
print v_ng_half v_ng_2x
print fixed_lo_err_0p3n fixed_lo_err_3n fixed_lo_err_40n
print sink_ratio_err
rusage time
.endc
.end
