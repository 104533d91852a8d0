* TEMVIS trackload bench: the tracking load alone, its two sinks' ratios to the reference current I_L
*
* I_L comes from the real reference (the iref cell's schematic netlist, included by this deck as the bench's source,
* not a cell of signoff/trackload.toml: divider, npn13G2, down-mirror, enabled by bench levels EN = VDD, ENB = VSS)
* at the corner and temperature of the run, into the load xld2 (x1). Two more loads get 0.5 and 2 times that same
* current from bench current-controlled sources reading it (x0.5, x2: the span about the reference's own current;
* its mismatch moves it by about 0.05 in ln per sigma). The three loads are separate instances (one operating point).
* SNS_LO and SNS_HI are held at the reference's own VCMP (13/25 of the voltage after its top switch, the comparators' threshold) by unity voltage-controlled sources, whose currents are the sinks' currents.
* The sinks should give 0.5 I_L (SNS_LO) and 2 I_L (SNS_HI).
* Figures (each printed once, at the end):
*   lo_err_X, hi_err_X  ln(2 I_LO / I_L) and ln(I_HI / (2 I_L)) at I_L = X (half, 1x, 2x of the reference's); signed
*   sink_ratio_err      the worst of their magnitudes over the three currents (ln units)
*   i_l_na_1x           the reference's I_L into NG; v_ng_X the input's voltage NG (headroom: well below VCMP)
*   fixed_lo_err_X      the LO sink's error at fixed currents of 0.3, 3 and 40 nA, for the datasheet's range (not a row)
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include ../build/xschem/iref.spice
.include ../build/xschem/trackload.spice

vvdd vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
venb enb 0 0
* the reference, enabled; its output NGR reaches the x1 load through the ammeter vil2
xref vref en enb ngr vcmp 0 0 iref
cw_vcmp vcmp 0 20f
vil2 ngr ng2 0
* 0.5 and 2 times the reference's current, from VREF, into the other two loads (through ammeters of their own)
fil1 vref n1 vil2 0.5
fil3 vref n3 vil2 2
vil1 n1 ng1 0
vil3 n3 ng3 0
xld1 ng1 lo1 hi1 0 trackload
xld2 ng2 lo2 hi2 0 trackload
xld3 ng3 lo3 hi3 0 trackload
* sinks held at VCMP; a sink's current flows from the source's + node into the sink (i() is negative)
elo1 lo1 0 vcmp 0 1
ehi1 hi1 0 vcmp 0 1
elo2 lo2 0 vcmp 0 1
ehi2 hi2 0 vcmp 0 1
elo3 lo3 0 vcmp 0 1
ehi3 hi3 0 vcmp 0 1
* fixed currents, for the datasheet's range (not a row): 0.3, 3 and 40 nA
ifx1 vref f1 dc 0.3n
ifx2 vref f2 dc 3n
ifx3 vref f3 dc 40n
xfx1 f1 flo1 fhi1 0 trackload
xfx2 f2 flo2 fhi2 0 trackload
xfx3 f3 flo3 fhi3 0 trackload
eflo1 flo1 0 vcmp 0 1
efhi1 fhi1 0 vcmp 0 1
eflo2 flo2 0 vcmp 0 1
efhi2 fhi2 0 vcmp 0 1
eflo3 flo3 0 vcmp 0 1
efhi3 fhi3 0 vcmp 0 1

.control
set num_threads=1
op
let i_l_na_half = i(vil1) * 1e9
let i_l_na_1x = i(vil2) * 1e9
let i_l_na_2x = i(vil3) * 1e9
let lo_err_half = ln(-2 * i(elo1) / i(vil1))
let hi_err_half = ln(-i(ehi1) / (2 * i(vil1)))
let lo_err_1x = ln(-2 * i(elo2) / i(vil2))
let hi_err_1x = ln(-i(ehi2) / (2 * i(vil2)))
let lo_err_2x = ln(-2 * i(elo3) / i(vil3))
let hi_err_2x = ln(-i(ehi3) / (2 * i(vil3)))
let v_ng_half = v(ng1)
let v_ng_1x = v(ng2)
let vcmp_v = v(vcmp)
let v_ng_2x = v(ng3)
let fixed_lo_err_0p3n = ln(-2 * i(eflo1) / 0.3e-9)
let fixed_lo_err_3n = ln(-2 * i(eflo2) / 3e-9)
let fixed_lo_err_40n = ln(-2 * i(eflo3) / 40e-9)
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
print v_ng_half v_ng_1x v_ng_2x vcmp_v
print fixed_lo_err_0p3n fixed_lo_err_3n fixed_lo_err_40n
print sink_ratio_err
rusage time
.endc
.end
