# trackload: layout of the tracking load (xschem/trackload.sch), Magic Tcl for IHP SG13G2.
# Run from the folder that receives trackload.gds (mk/layout_trackload.mk runs it in build/layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc trackload.tcl
#
# Floor plan (x to the right, y up), one column per unit, pitch 5.4 um, same orientation everywhere
# (source left, drain right, gate contact on top), so every unit sees the same neighbours and current direction:
#
#   y 12.6  ptap strip (VSS, metal1)
#   y 11.4  Metal3 track SNS_HI   (port)
#   y 10.5  Metal3 shield (VSS)
#   y 9.6   Metal3 track SNS_LO   (port)
#   y 8.7   Metal3 shield (VSS)
#   y 7.8   Metal3 track NG       (port)
#   y 6.8   cascode row   X H D H L H D H H D H L H D H X   sg13_lv_nmos 0.15/2 units (MC_*)
#   y 5.7   Metal3 track NHI
#   y 4.8   Metal3 track NLO
#   y 3.9   Metal3 track NB
#   y 2.0   bottom row    X H D H L H D H H D H L H D H X   sg13_lv_nmos 2/4 units (MN_*)
#   y 0     ptap strip (VSS, metal1); a ptap ring closes the block on both sides
#
# H = 2 I_L sink unit (MN_HI_A..H with MC_HI_A..H), D = input diode unit (MN_D_A..D, MC_D_A..D), L = 0.5 I_L sink
# unit (MN_LO_A/B, MC_LO_A/B), X = dummy (gate, source and drain on VSS under a Metal1 plate; LVS drops it).
# Two LO units against four diode units (not one against two) halve the LO sink's share of ln r's spread
# (doc/failures.md F16). The row is mirror-symmetric about its middle: the centroids of the 8 H, the 4 D and the 2 L
# coincide in both rows, so a linear gradient of Vt or of oxide thickness across the block cancels in each ratio. The dummies give the
# end units the same poly and diffusion neighbours as the inner ones.
# Each cascode stands above its bottom unit with its source over the bottom drain, joined by one Metal2 strip
# (NB, NLO or NHI); gates and drains leave on Metal2 stubs up to the Metal3 tracks (Via2 where they belong).

set col_pitch 5.4     ;# um: bottom unit 4.68 um wide (L = 4 um + two contact strips), plus 0.72 um of space
set ncol 16           ;# 14 units and 2 dummies
set x0 3.0            ;# um: centre of the first bottom unit; its diffusion starts 1.0 um inside the ring's p+
set yb 2.0            ;# um: centre of the bottom row
set yc 6.8            ;# um: centre of the cascode row
set y_tap_bot 0.0
set y_tap_top 12.6
# Metal3 tracks, 0.4 um wide, 0.9 um pitch. The two sense nodes (high impedance at the comparators' inputs) and NG
# run the block's whole width: VSS shields between them keep a comparator's kickback on one sense node off the other
# and off NG (without them, 4.5 fF from SNS_LO to each of NG and SNS_HI, Magic's extraction).
array set track {NB 3.9 NLO 4.8 NHI 5.7 NG 7.8 SHIELD1 8.7 SNS_LO 9.6 SHIELD2 10.5 SNS_HI 11.4}
set pattern {X H D H L H D H H D H L H D H X}

# ---- unit cells from the kit's device generator (gate contact on top; Via1 on source and drain) ----
# Bottom unit: w = 2 u, l = 4 u (the schematic's unit: long L for a low Vt spread, sigma(dVt) about 1.7 mV).
set cell_b [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 4 nf 1 m 1 guard 0 topc 1 botc 0 \
    viasrc 100 viadrn 100 viagate 0 doports 0]
# Cascode unit: w = 0.15 u, l = 2 u (higher current density than the bottom unit, so it saturates at nA).
# At w = 0.15 u the generator widens the diffusion at the contacts (dogbone) but leaves the poly contact 0.16 um
# from the contact strips' Metal1 (M1.b wants 0.18): gate_to_polycont 0.36 (default 0.22) moves it up.
set cell_c [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.15 l 2 nf 1 m 1 guard 0 topc 1 botc 0 \
    viasrc 100 viadrn 100 viagate 0 doports 0 gate_to_polycont 0.36]

# Generator geometry of the unit cells (um, about the cell's origin), read from what the generator draws:
#   bottom: source/drain Metal1 x +-[2.04, 2.34], Metal2 x +-[2.09, 2.29], y [-1.065, 0.875]; poly contact at
#           y 1.125 (0.16 um high); bbox x +-2.34
#   cascode: source/drain Metal1 x +-[1.07, 1.37], y [-0.27, -0.06]; Metal2 x +-[1.12, 1.32], y [-0.31, -0.02];
#           poly contact at y 0.27; bbox x +-1.37
set cas_dx 3.41       ;# cascode centre to the right of its bottom unit: its source (x - 1.22) over the drain (x + 2.19)

cellname create trackload
load trackload
units microns
snap internal

# Coordinates are in um, rounded to Magic's internal grid (5 nm) before painting
proc i {um} { return [expr {int(round($um * 200.0))}]i }
proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
proc place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
}
# A Via1 (0.2 um square as Magic draws it; a 0.19 um cut) on a poly contact, in a 0.3 um Metal1 patch (the poly
# contact's own Metal1 is 0.16 um high), with a 0.2 um Metal2 stub up to y_top
proc gate_up {x ypad y_top} {
    rect metal1 [expr {$x - 0.15}] [expr {$ypad - 0.15}] [expr {$x + 0.15}] [expr {$ypad + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$ypad - 0.1}] [expr {$x + 0.1}] [expr {$ypad + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$ypad - 0.15}] [expr {$x + 0.1}] $y_top
}
# A Via2 at (x, track); the Metal2 stub ends 0.145 um past it
proc via2_at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set xs {}
for {set k 0} {$k < $ncol} {incr k} { lappend xs [expr {$x0 + $k * $col_pitch}] }
set x_first [lindex $xs 1]
set x_last [lindex $xs end-1]

# ---- devices ----
foreach x $xs { place $cell_b $x $yb; place $cell_c [expr {$x + $cas_dx}] $yc }

# ---- ptap ring (VSS): kit's substrate contact, psc cuts in p+ with Metal1 ----
set xl -0.5
set xr [expr {[lindex $xs end] + $cas_dx + 1.37 + 1.0}]
foreach {x1 y1 x2 y2} [list [expr {$xl - 0.08}] [expr {$y_tap_bot - 0.08}] [expr {$xr + 0.08}] [expr {$y_tap_bot + 0.08}] \
                            [expr {$xl - 0.08}] [expr {$y_tap_top - 0.08}] [expr {$xr + 0.08}] [expr {$y_tap_top + 0.08}] \
                            [expr {$xl - 0.08}] [expr {$y_tap_bot - 0.08}] [expr {$xl + 0.08}] [expr {$y_tap_top + 0.08}] \
                            [expr {$xr - 0.08}] [expr {$y_tap_bot - 0.08}] [expr {$xr + 0.08}] [expr {$y_tap_top + 0.08}]] {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sg13g2::subconn_draw
}
# wider Metal1 on the ring: a low-resistance VSS
rect metal1 [expr {$xl - 0.25}] [expr {$y_tap_bot - 0.25}] [expr {$xr + 0.25}] [expr {$y_tap_bot + 0.25}]
rect metal1 [expr {$xl - 0.25}] [expr {$y_tap_top - 0.25}] [expr {$xr + 0.25}] [expr {$y_tap_top + 0.25}]
rect metal1 [expr {$xl - 0.25}] [expr {$y_tap_bot - 0.25}] [expr {$xl + 0.25}] [expr {$y_tap_top + 0.25}]
rect metal1 [expr {$xr - 0.25}] [expr {$y_tap_bot - 0.25}] [expr {$xr + 0.25}] [expr {$y_tap_top + 0.25}]

# ---- wiring, column by column ----
set ypad_b [expr {$yb + 1.125}]       ;# bottom gate pad centre
set ypad_c [expr {$yc + 0.27}]        ;# cascode gate pad centre
set ydrn_b_top [expr {$yb + 0.875}]   ;# top of the bottom drain's Metal2
set ysrc_c_bot [expr {$yc - 0.31}]    ;# bottom of the cascode source's Metal2
set ydrn_c_top [expr {$yc - 0.02}]    ;# top of the cascode drain's Metal2
foreach x $xs kind $pattern {
    set xc [expr {$x + $cas_dx}]
    if {$kind eq "X"} {
        # dummies: one Metal1 plate over the unit (gate pad and both contact strips) down or up to the ring
        rect metal1 [expr {$x - 2.34}] $y_tap_bot [expr {$x + 2.34}] [expr {$yb + 1.23}]
        rect metal1 [expr {$xc - 1.37}] [expr {$yc - 0.47}] [expr {$xc + 1.37}] $y_tap_top
        # the generator's Metal2 islands on the dummy's contacts, grown to Metal2's minimum area (M2.d)
        foreach xm [list [expr {$x - 2.19}] [expr {$x + 2.19}]] {
            rect metal2 [expr {$xm - 0.1}] [expr {$yb - 1.065}] [expr {$xm + 0.1}] [expr {$yb + 0.875}]
        }
        rect metal2 [expr {$xc - 1.32}] [expr {$yc - 0.31}] [expr {$xc + 1.32}] [expr {$yc + 0.3}]
        # the shields' ties to VSS: Via1 from the dummy's Metal1 plate, a Metal2 pad, Via2 to the shield, side by side
        foreach name {SHIELD1 SHIELD2} {
            set ys $track($name)
            rect via1 [expr {$xc - 0.4}] [expr {$ys - 0.1}] [expr {$xc - 0.2}] [expr {$ys + 0.1}]
            rect metal2 [expr {$xc - 0.5}] [expr {$ys - 0.2}] [expr {$xc + 0.5}] [expr {$ys + 0.2}]
            rect via2 [expr {$xc + 0.2}] [expr {$ys - 0.1}] [expr {$xc + 0.4}] [expr {$ys + 0.1}]
        }
        continue
    }
    # cascode contact strips' Metal1 grown down, away from the gate, to Metal1's minimum area (M1.d)
    foreach xm [list [expr {$xc - 1.22}] [expr {$xc + 1.22}]] {
        rect metal1 [expr {$xm - 0.15}] [expr {$yc - 0.47}] [expr {$xm + 0.15}] [expr {$yc - 0.06}]
    }
    switch $kind {
        H { set mid NHI; set top SNS_HI }
        L { set mid NLO; set top SNS_LO }
        D { set mid NB;  set top NG }
    }
    # bottom source: its Metal1 strip straight down into the ring
    rect metal1 [expr {$x - 2.34}] $y_tap_bot [expr {$x - 2.04}] [expr {$yb - 1.02}]
    # bottom gate (NB): Via1 on the pad, Metal2 up to the NB track
    gate_up $x $ypad_b [expr {$track(NB) + 0.245}]
    via2_at $x $track(NB)
    # bottom drain to cascode source: one Metal2 strip (NB, NLO or NHI), Via2 onto its own track
    rect metal2 [expr {$x + 2.09}] [expr {$ydrn_b_top - 0.1}] [expr {$x + 2.29}] [expr {$ysrc_c_bot + 0.1}]
    via2_at [expr {$x + 2.19}] $track($mid)
    # cascode gate (NG): Via1 on the pad, Metal2 up to the NG track
    gate_up $xc $ypad_c [expr {$track(NG) + 0.245}]
    via2_at $xc $track(NG)
    # cascode drain: Metal2 up to its own track (NG for the input diode, SNS_LO, SNS_HI)
    rect metal2 [expr {$xc + 1.12}] [expr {$ydrn_c_top - 0.1}] [expr {$xc + 1.32}] [expr {$track($top) + 0.245}]
    via2_at [expr {$xc + 1.22}] $track($top)
}

# ---- Metal3 tracks ----
# inner tracks span the fourteen units; the port tracks run to both sides of the block, for the level above
foreach name {NB NLO NHI} {
    rect metal3 [expr {$x_first - 0.5}] [expr {$track($name) - 0.2}] [expr {$x_last + $cas_dx + 1.5}] [expr {$track($name) + 0.2}]
}
foreach name {NG SHIELD1 SNS_LO SHIELD2 SNS_HI} {
    rect metal3 [expr {$xl - 0.25}] [expr {$track($name) - 0.2}] [expr {$xr + 0.25}] [expr {$track($name) + 0.2}]
}

# ---- labels: ports on metal in the top cell, internal nets named as in the schematic ----
proc port_label {name layer x y idx} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make $idx
}
port_label NG metal3 $xl $track(NG) 1
port_label SNS_LO metal3 $xl $track(SNS_LO) 2
port_label SNS_HI metal3 $xl $track(SNS_HI) 3
# VSS on the ring's Metal1, beside the contact row (a label on the contacts would move to them)
port_label VSS metal1 [expr {$xl + 0.2}] [expr {$y_tap_bot + 0.2}] 4
foreach name {NB NLO NHI} {
    box values [i [expr {$x_first - 0.3}]] [i $track($name)] [i [expr {$x_first - 0.3}]] [i $track($name)]
    label $name c metal3
}

select top cell
puts "trackload bbox (um): [box values]"
drc catchup
drc check
drc catchup
# Magic's own rules, for the log; the sign-off is the kit's KLayout deck on the GDS
foreach {why boxes} [drc listall why] { puts "trackload: Magic DRC: $why ([expr {[llength $boxes]}] boxes)" }
gds write trackload.gds
puts "trackload: wrote trackload.gds"
quit -noprompt
