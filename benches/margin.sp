* TEMVIS margin bench: the sensor alone, each sense node's copy and sink held at VCMP, read at the first strobe
*
* The sensor (temvis_sensor) is driven through the core's own kit-cell drivers (temvis_drivers) by bench sources with
* 1 kOhm source impedance and 5 ns edges, with the sequence of the sequencer (100 kHz clock, cycle 0 at 25 us):
* EN at cycle 0, WR at cycles 3-4 (writes the replica array's checkerboard), RLS at cycle 120, first strobe at cycle 170.
* Each copy (CPY_*) and sink (SNK_*) is held at VCMP by a unity voltage-controlled source whose current is the copy's or
* the sink's current; the comparators are left out, since a held node sees no kickback. tools/margin.py reads them at
* the first strobe (t = 1.725 ms) and prints margin_min: the worst of both thresholds, on the corner's side.
* Corner parameters: vdd, vref, corner_code (defaults below are tt's; the sign-off command sets its own).
.param vdd=1.2 vref=1.0 corner_code=1
.include ../spice/temvis_core.spice
.include ../spice/temvis_sensor.spice
.include ../spice/replica_array.spice
.include ../build/xschem/sram6t.spice
.include ../build/xschem/blcond.spice
.include ../build/xschem/header.spice
.include ../build/xschem/mirror.spice
.include ../build/xschem/trackload.spice
.include ../build/xschem/iref.spice

vvdd vdd 0 {vdd}
* VREF from the bench through 100 Ohm of pin and wiring, decoupled on chip by the wire load of its net
vvref vrefs 0 {vref}
rvref vrefs vref 100
cvref vref 0 200f
* Controls: VDD-level pulses through 1 kOhm, 5 ns edges
ven ens 0 pwl(0 0 25u 0 25.005u {vdd})
vwr wrs 0 pwl(0 0 55u 0 55.005u {vdd} 75u {vdd} 75.005u 0)
vrls rlss 0 pwl(0 0 1.225m 0 1.225005m {vdd})
ren ens en 1k
rwr wrs wr 1k
rrls rlss rls 1k
cen en 0 2f
cwr wr 0 2f
crls rls 0 2f

xdrv en rls wr vdd 0 en_i enb rlsb wr_i temvis_drivers
xsens vref vdd 0 en_i enb rlsb wr_i cpy_lo cpy_hi snk_lo snk_hi vcmp temvis_sensor
ecl cpy_lo 0 vcmp 0 1
ech cpy_hi 0 vcmp 0 1
esl snk_lo 0 vcmp 0 1
esh snk_hi 0 vcmp 0 1

.control
tran 1u 1.73m 0 2u
* Copies source current into their holder (positive into its + node); sinks draw it out (negated in the post script).
meas tran i_copy_lo find i(ecl) at=1.725m
meas tran i_sink_lo find i(esl) at=1.725m
meas tran vddc_strobe find v(xsens.vddc) at=1.725m
meas tran vcmp_strobe find v(vcmp) at=1.725m
write margin.raw i(ecl) i(esl) i(ech) i(esh) v(vcmp) v(xsens.vddc)
.endc
.end
