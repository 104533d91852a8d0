# mirror: layout of the PMOS current mirror (xschem/mirror.sch), IHP SG13G2, drawn by Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mirror.tcl
# run from the project's root; writes build/layout/mirror.gds (make layout-mirror).
#
# Eight sg13_lv_pmos units of w = 2 um, l = 2.5 um, one finger each, from the kit's generator, in one row:
#
#     D  A  B  C  C  B  A  D      A = MP_IN (diode, drain VDDC), B = MP_LO (drain SNS_LO), C = MP_HI (drain SNS_HI)
#     0  1  2  3  4  5  6  7      D = dummy (gate, source and drain on VS: shorted, so LVS drops it)
#
# Each device's two units sit at the same distance from the row's centre (common centroid), so a linear gradient of
# Vt or oxide thickness along the row cancels in every copy ratio; the dummies give the end units the same poly and
# diffusion neighbours as the inner ones. Every unit has the same orientation (drain left, source right), so the
# current flows the same way in all of them. Each unit has its own diffusion island of the same size (same stress).
#
# Wiring: gate contacts on top, joined by a Metal1 bus (VDDC) that the two MP_IN drains reach directly (the diode);
# sources and drains run down on Metal1 strips to three Metal2 buses under the row (VS, SNS_LO, SNS_HI), each strip
# with one Via1 on its own bus. One n-well holds the row and its n-tap strip (VS, on top); a p-tap strip (VSS) runs
# under the buses. Every port is labelled on metal in this top cell.

set out [file join [file dirname [file normalize [info script]]] .. build layout]
file mkdir $out

drc off
load mirror
units microns
snap internal

# ---- one unit: 2/2.5 um, single finger, top poly contact, no guard ring, no vias, no labels ----
set P 4.0           ;# unit pitch: 3.18 um of diffusion + 0.82 um to the next island (Activ.b is 0.21 um)
set NU 8            ;# units in the row
set role {D A B C C B A D}
set names {DUMMY_L MP_IN_A MP_LO_A MP_HI_A MP_HI_B MP_LO_B MP_IN_B DUMMY_R}

# Offsets inside one generated unit (um, from its lower left corner), as the generator draws it:
#   drain strip Metal1 x 0.33-0.59, source strip x 3.21-3.47, both y 0.38-2.24; gate contact Metal1 x 0.67-3.13,
#   y 2.45-2.61; poly y 0.13-2.68; n-well 0-3.8 x 0-2.62.
set dx0 0.33 ; set dx1 0.59
set sx0 3.21 ; set sx1 3.47
set stripy0 0.38

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# Each unit is w/l = 2/2.5 um (xschem/mirror.sch): two units a device give 10 um2 of gate, about 1 mV of sigma(dVt)
# between a copy and the input (0.03 in ln r); L = 2.5 um keeps DIBL small between the diode (VDS = VSG) and the
# copies (VDS = VS - VCMP, about 0.5 V). The dummies are the same unit, so every active unit has the same neighbours.
for {set i 0} {$i < $NU} {incr i} {
    set x [expr {$i * $P}]
    box $x 0 $x 0
    magic::gencell sg13g2::sg13_lv_pmos [lindex $names $i] w 2 l 2.5 nf 1 m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 0 viadrn 0 viagate 0 doports 0
}

# ---- Metal2 buses under the row (0.5 um wide; Metal2 spacing 0.3 um between them) ----
#      VS y -0.90 .. -0.40, SNS_LO y -1.70 .. -1.20, SNS_HI y -2.50 .. -2.00
set bus(VS)     {-0.90 -0.40}
set bus(SNS_LO) {-1.70 -1.20}
set bus(SNS_HI) {-2.50 -2.00}

# A Metal1 strip from the unit's contact strip down to its bus, with one Via1 (0.26 um square drawn, one 0.19 um cut)
proc strip_to {x0 x1 net} {
    global bus stripy0
    lassign $bus($net) by0 by1
    rect metal1 $x0 $by0 $x1 [expr {$stripy0 + 0.1}]
    set vy0 [expr {$by0 + 0.12}]
    rect via1 $x0 $vy0 $x1 [expr {$vy0 + 0.26}]
}

set lo_x {} ; set hi_x {}
for {set i 0} {$i < $NU} {incr i} {
    set x [expr {$i * $P}]
    # every source to VS
    strip_to [expr {$x + $sx0}] [expr {$x + $sx1}] VS
    switch [lindex $role $i] {
        D { strip_to [expr {$x + $dx0}] [expr {$x + $dx1}] VS
            # dummy gate to its drain strip (VS), and on up to the n-tap strip
            rect metal1 [expr {$x + $dx0}] 2.20 [expr {$x + 0.72}] 2.61
            rect metal1 [expr {$x + $dx0}] 2.20 [expr {$x + $dx1}] 3.40 }
        A { # diode: drain strip up into the gate bus
            rect metal1 [expr {$x + $dx0}] 2.20 [expr {$x + $dx1}] 2.50 }
        B { strip_to [expr {$x + $dx0}] [expr {$x + $dx1}] SNS_LO ; lappend lo_x $x }
        C { strip_to [expr {$x + $dx0}] [expr {$x + $dx1}] SNS_HI ; lappend hi_x $x }
    }
}

set xl [expr {1 * $P + $dx0}]
set xr [expr {6 * $P + $sx1}]
# gate bus (VDDC), Metal1 y 2.45 .. 2.95 over the active units' gate contacts; 0.21 um above the contact strips
rect metal1 $xl 2.45 $xr 2.95
# Metal2 buses, each 0.1 um past its outermost via
rect metal2 [expr {0 * $P + $dx0 - 0.1}] [lindex $bus(VS) 0] [expr {7 * $P + $sx1 + 0.1}] [lindex $bus(VS) 1]
rect metal2 [expr {[lindex $lo_x 0] + $dx0 - 0.1}] [lindex $bus(SNS_LO) 0] [expr {[lindex $lo_x end] + $dx1 + 0.1}] [lindex $bus(SNS_LO) 1]
rect metal2 [expr {[lindex $hi_x 0] + $dx0 - 0.1}] [lindex $bus(SNS_HI) 0] [expr {[lindex $hi_x end] + $dx1 + 0.1}] [lindex $bus(SNS_HI) 1]

# ---- n-well over the row and the n-tap; n-tap strip (VS) on top ----
set wx1 [expr {$NU * $P - 0.2}]
rect nwell 0 0 $wx1 4.05
rect nsd 0.3 3.25 [expr {$wx1 - 0.3}] 3.75
rect nsc 0.4 3.34 [expr {$wx1 - 0.4}] 3.66
rect metal1 0.3 3.30 [expr {$wx1 - 0.3}] 3.70

# ---- p-tap strip (VSS) under the buses, 3 um from the n-well ----
rect psd 0.3 -3.75 [expr {$wx1 - 0.3}] -3.25
rect psc 0.4 -3.66 [expr {$wx1 - 0.4}] -3.34
rect metal1 0.3 -3.70 [expr {$wx1 - 0.3}] -3.30

# ---- ports, labelled on metal in this cell, in the schematic's order ----
proc port_label {name layer x0 y0 x1 y1 idx} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
    port class inout
}
port_label VS     metal2 0.5 [lindex $bus(VS) 0] 1.5 [lindex $bus(VS) 1] 1
port_label VDDC   metal1 [expr {$xl + 0.2}] 2.65 [expr {$xl + 1.2}] 2.95 2
port_label SNS_LO metal2 [expr {[lindex $lo_x 0] + $dx0}] [lindex $bus(SNS_LO) 0] [expr {[lindex $lo_x 0] + $dx1}] [lindex $bus(SNS_LO) 1] 3
port_label SNS_HI metal2 [expr {[lindex $hi_x 0] + $dx0}] [lindex $bus(SNS_HI) 0] [expr {[lindex $hi_x 0] + $dx1}] [lindex $bus(SNS_HI) 1] 4
port_label VSS    metal1 0.5 -3.70 1.5 -3.30 5

select top cell
puts "mirror: bounding box [box values] um"
# The GDS is the view, with the generated unit cells in it (no .mag is kept: the units have no .mag files of their own)
cd $out
gds write mirror.gds
quit -noprompt
