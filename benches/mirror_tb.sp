* mirror_tb: copy-to-input ratio of the PMOS mirror (mirror) at array-like input currents
*
* VS comes from VREF (1.0 V) through 100 Ohm of pin and wiring and the sensor's own power gate (header), whose controls
* come from VDD through the core's kit-cell drivers (temvis_drivers) as in the sensor: EN and RLS high, so MPH is on
* (ENB low) and the sense-node holds are off (RLSB low); their outputs go to a separate node at VCMP, so they add
* nothing to the copies.
* The replica array is stood in for by a kit NMOS that leaks out of VDDC as the array does (sg13_lv_nmos, 4 fingers of
* 10/0.13 um, the array's cell length: at VGS = 0 it leaks 1.8 nA at tt, 27 C, against the array's 1.9 nA, and it
* follows the corner and the temperature as the array does), beside the array's 80 fF and 30 fF of wire on VDDC.
* Its gate is stepped to -0.05, 0 and +0.05 V, about a factor of 3 either side of the corner's own leakage (the array's
* spread with supply and mismatch): 7 to 98 pA at ss, 0 C; 0.5 to 7 nA at tt, 27 C; 33 to 310 nA at ff, 85 C, which
* spans the block's range. A 0 V source in its drain reads I_IN.
* Each copy's drain is held at VCMP = 13/25 VREF = 0.52 V (the comparators' threshold, from the divider) by a source
* that reads its current.
* gmin is 1e-15 S: ngspice's default 1e-12 S across the diode's 0.3 V would carry 0.3 pA, 1 % of a 30 pA input.
* Figures:
*   ratio_lo_err, ratio_hi_err   |ln(I_copy / I_IN)|, worst over the three inputs, for each copy
*   copy_err                     the worse of the two (the row's figure)
*   i_in_min_pa, i_in_max_na     the smallest and largest input
*   vsg_min_mv, vsg_max_mv       VS - VDDC at those inputs (the diode's span)
.param vdd=1.2 vref=1.0 corner_code=1
.include ../spice/temvis_core.spice
.include ../build/xschem/header.spice
.option gmin=1e-15

vvdd vdd 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f
xdrv vdd vdd 0 vdd 0 en_i enb rlsb wr_i temvis_drivers
vvh vh 0 {vref*13/25}
xhdr vref vs enb rlsb vh vh 0 header
xdut vs vddc cpy_lo cpy_hi 0 mirror
* array stand-in: 40/0.13 um of off NMOS (see above)
vin vddc leak 0
xleak leak vg 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
vvg vg 0 0
cvddc vddc 0 110f
vlo cpy_lo 0 {vref*13/25}
vhi cpy_hi 0 {vref*13/25}

.control
set num_threads=1
alter vvg dc = -0.05
op
alter vvg dc = 0
op
alter vvg dc = 0.05
op
* plots op1, op2, op3: one for each input; a copy's current is floored at 0.1 fA, so an open copy reads as a large
* finite error
let e1 = abs(ln(max(op1.vlo#branch, 1e-16) / op1.vin#branch))
let e2 = abs(ln(max(op2.vlo#branch, 1e-16) / op2.vin#branch))
let e3 = abs(ln(max(op3.vlo#branch, 1e-16) / op3.vin#branch))
let ratio_lo_err = max(max(e1, e2), e3)
let e1 = abs(ln(max(op1.vhi#branch, 1e-16) / op1.vin#branch))
let e2 = abs(ln(max(op2.vhi#branch, 1e-16) / op2.vin#branch))
let e3 = abs(ln(max(op3.vhi#branch, 1e-16) / op3.vin#branch))
let ratio_hi_err = max(max(e1, e2), e3)
let copy_err = max(ratio_lo_err, ratio_hi_err)
let i_in_min_pa = op1.vin#branch * 1e12
let i_in_max_na = op3.vin#branch * 1e9
let vsg_min_mv = (op1.v(vs) - op1.v(vddc)) * 1e3
let vsg_max_mv = (op3.v(vs) - op3.v(vddc)) * 1e3
print op1.vin#branch op1.vlo#branch op1.vhi#branch
print op2.vin#branch op2.vlo#branch op2.vhi#branch
print op3.vin#branch op3.vlo#branch op3.vhi#branch
print ratio_lo_err ratio_hi_err copy_err i_in_min_pa i_in_max_na vsg_min_mv vsg_max_mv
rusage time
.endc
.end
