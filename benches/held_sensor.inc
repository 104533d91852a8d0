* held_sensor.inc: the circuit of the margin and vreftol benches (included by both decks; no title line, no analysis).
* The sensor (temvis_sensor) driven through the core's own kit-cell drivers (temvis_drivers) by bench sources with
* 1 kOhm source impedance and 1 ns edges, with the sequencer's timing (100 kHz clock, cycle 0 at 25 us): WR at cycles
* 0-4 (writes the replica array's checkerboard while it powers up), EN from cycle 1, RLS at cycle 120 (1.225 ms).
* Each copy (CPY_*) and sink (SNK_*) is held at VCMP by a unity voltage-controlled source whose current is the copy's or
* the sink's current (copies source current into their holder, sinks draw it out); the comparators are left out, since
* a held node sees no kickback. The first strobe would be at cycle 170 (1.725 ms).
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
* Controls: VDD-level pulses through 1 kOhm, 1 ns edges (as the sequencer's kit flip-flops give; with 5 ns edges
* ngspice stopped 1.5 ns into the write's edges under mismatch, doc/failures.md F15)
ven ens 0 pwl(0 0 35u 0 35.001u {vdd})
vwr wrs 0 pwl(0 0 25u 0 25.001u {vdd} 75u {vdd} 75.001u 0)
vrls rlss 0 pwl(0 0 1.225m 0 1.225001m {vdd})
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

