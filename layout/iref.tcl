# iref: layout of the reference current (xschem/iref.sch), Magic Tcl for IHP SG13G2.
# Run from the folder that receives iref.gds (mk/layout_iref.mk runs it in build/layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc iref.tcl
#
# Floor plan (x to the right, y up; um):
#
#   x 0 .. 92    p-tap ring (VSS) around A and B
#     A  divider: 27 rhigh units (w 2, l 24) in one row, pitch 3.0, bodies vertical:
#          D 3 1 3 3 1 2 3 1 3 3 1 3 1 2 1 3 3 1 2 3 1 3 3 1 3 D      1 = R1 (9 units), 2 = R2 (3), 3 = R3 (13)
#          0 1 2 3 4 5 6 7 8 9 ...                          ... 26      D = dummy (both ends on VSS)
#        Metal2 tracks above and below the row join the units in series, each resistor on its own pair of tracks;
#        Metal3 lanes outside them carry VCMP (top, to the port on the left) and VB (bottom, to the npn).
#     B  npn13G2 (the kit's cell, its p+ ring contacted), under it the clamps MNCB (VB) and MNCG (NG)
#   x 94 .. 158  n-well in an n-tap ring (VREF)
#     C  left column: the top switch MPS (8/0.3) and MPCG (0.3/0.13); then the down-mirror, 18 x 9 units of 1/2:
#          row 0 and row 8, column 0 and column 17: dummies; rows 1-7, columns 1-15: MPD, but MPO at row 4,
#          column 8 (the centre); the 105th MPD unit at row 4, column 16 (column 16 is dummies in the other rows)
#   Metal3 lanes (y): VB 1.22, NG 2.2, ENB 14.5, PDG 27.5, RTOP 34.18, VCMP 34.98
#
# Divider: 25 equal units, the three resistors interleaved so that each one's centroid is the row's centre
# (unit 13): a linear gradient of sheet resistance or width along the row then changes R1, R2 and R3 by the same
# factor, and the taps V_B = 16/25 and VCMP = 13/25 of the top keep their ratios (the schematic's reason for equal
# units). Each resistor's units are spread over the whole row, not grouped. The dummies give the end units the same
# poly neighbours (etch, implant) as the inner ones. All units are drawn the same way up, each with one Metal1 stub
# from each end to its track (the current runs down one unit and up the next, as the series links alternate).
# Down-mirror: MPO (one unit) sits at the centre of the MPD array, so a linear gradient of Vt across the array is
# the same at MPO as the mean over MPD: the 105:1 ratio keeps it. 104 MPD units are placed symmetrically about MPO;
# the 105th, at the end of MPO's row, moves the MPD centroid by 8 pitches / 105 (0.24 um): 0.24 nV under a Vt
# gradient of 1 mV/mm. The dummy ring gives every active unit the same neighbours. Each unit has its own diffusion
# island of the same size, and every unit has the same orientation (drain left, source right).

# ---- the npn: the kit's own cell (sg13g2_pr.gds), kept as drawn ----
# Magic's npn13G2 generator (sg13g2::npn13g2, nx 1) writes a device that the kit's KLayout deck refuses (NBL.a, NBL.e,
# NBL.f, nSDB.c, nSDB.e, CntB.g, CntB.h1 in this layout); the library cell, read with its layers, passes.
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]

cellname create iref
load iref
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
# A Via1 (0.2 um cut as Magic draws it) centred at (x, y), in 0.4 um patches of Metal1 and Metal2 (M2.d: 0.144 um2)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# Horizontal and vertical wires of width w about a centre line
proc hwire {layer x1 x2 y {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
# A tap line (as the kit's guard rings draw one) from (x1, y1) to (x2, y2), horizontal or vertical, with 0.4 um of
# Metal1 over it: ctype/dtype psc/psd (substrate, VSS) or nsc/nsd (n-well, VREF). Its contacts stop 0.4 um short of
# both ends, so that lines that meet at a corner or a T keep their contact rows apart (Cnt.b)
proc tapline {ctype dtype x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
        rect $ctype [expr {$x1 + 0.4}] [expr {$y1 - 0.08}] [expr {$x2 - 0.4}] [expr {$y1 + 0.08}]
        rect $dtype [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    } else {
        rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
        rect $ctype [expr {$x1 - 0.08}] [expr {$y1 + 0.4}] [expr {$x1 + 0.08}] [expr {$y2 - 0.4}]
        rect $dtype [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}]
    }
}
proc ring {ctype dtype x1 y1 x2 y2} {
    tapline $ctype $dtype $x1 $y1 $x2 $y1
    tapline $ctype $dtype $x1 $y2 $x2 $y2
    tapline $ctype $dtype $x1 $y1 $x1 $y2
    tapline $ctype $dtype $x2 $y1 $x2 $y2
}

# ---- unit cells from the kit's generators (no guard ring, no vias, no labels) ----
# rhigh unit, 2 x 24 um (the schematic's unit), straight, one contact row at each end (bar 0: CntB.h1)
set cell_r [magic::gencell_makecell sg13g2::rhigh w 2 l 24 m 1 nx 1 guard 0 bar 0 vias 0 snake 0 doports 0]
# mirror unit, sg13_lv_pmos 1/2 (MPD, MPO and the dummies), gate contact on top
set cell_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 2 nf 1 m 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set cell_mps [magic::gencell_makecell sg13g2::sg13_lv_pmos w 8 l 0.3 nf 1 m 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set cell_mpcg [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 nf 1 m 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set cell_ncl [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
load iref

# Generator geometry about each cell's origin (um), as the generators draw it:
#   rhigh: end contacts' Metal1 at y +-[12.2, 12.36], x +-0.98; body (poly) x +-1.0, y +-12.43
#   pmos 1/2: drain strip (left) x [-1.32, -1.06], source strip (right) x [1.06, 1.32], y [-0.525, 0.335];
#             gate contact Metal1 x [-0.98, 0.98], y [0.545, 0.705]; diffusion x +-1.34, y [-0.595, 0.405]
#   the others: contact strips centred at x -+$sx(cell), y [$sy0(cell), $sy1(cell)]; gate contact centred at y $gy
set hy 12.28
set sx(p) 1.19 ; set sy0(p) -0.525 ; set sy1(p) 0.335
set sx(mps) 0.34 ; set sy0(mps) -4.025 ; set sy1(mps) 3.835 ; set gy(mps) 4.125
set sx(mpcg) 0.255 ; set sy0(mpcg) -0.175 ; set sy1(mpcg) -0.015 ; set gy(mpcg) 0.275
set sx(ncl) 0.44 ; set sy0(ncl) -0.175 ; set sy1(ncl) -0.015 ; set gy(ncl) 0.275

# =====================================================================================================
# A: the divider
# =====================================================================================================
set rp 3.0                  ;# unit pitch: 2 um body, 1 um between bodies (rhigh spacing 0.48 um)
set xa0 2.0                 ;# centre of unit 0
set yr 17.7                 ;# centre of the bodies; the p-tap ring's bottom line is y = 0
set pattern {D 3 1 3 3 1 2 3 1 3 3 1 3 1 2 1 3 3 1 2 3 1 3 3 1 3 D}
set yring_a 36.2            ;# the p-tap ring's top line
# Metal2 tracks (0.4 wide, 0.8 pitch), counted outwards from the contact rows: index 0 is nearest the units
proc track_y {side k} {
    global yr hy
    if {$side eq "b"} { return [expr {$yr - $hy - 1.0 - 0.8 * $k}] }
    return [expr {$yr + $hy + 1.0 + 0.8 * $k}]
}
array set track_index {1b 0 2b 1 3b 2 VBJ 3 1t 0 2t 1 3t 2 VCMPJ 3 RTOP 4}
set y_lane(VB) [expr {[track_y b 4]}]
set y_lane(VCMP) [expr {[track_y t 5]}]
proc ux {p} { global xa0 rp; return [expr {$xa0 + $p * $rp}] }
proc head_y {side} { global yr hy; return [expr {$side eq "t" ? $yr + $hy : $yr - $hy}] }

# The units
for {set p 0} {$p < [llength $pattern]} {incr p} { place $cell_r [ux $p] $yr }

# A stub from the end (p, side) of a unit to the track named, with its Via1; records the track of that end
proc stub {p side name} {
    global track_index end_track
    if {[info exists end_track($p$side)]} { error "iref: unit $p, end $side is wired twice" }
    set y [track_y $side $track_index($name)]
    set y0 [head_y $side]
    vwire metal1 [ux $p] [expr {min($y0, $y)}] [expr {max($y0, $y)}]
    via1 [ux $p] $y
    set end_track($p$side) $y
}
proc link {name x1 x2} {
    global track_index
    set side [string index $name end]
    if {$name eq "VBJ"} { set side b }
    if {$name eq "VCMPJ" || $name eq "RTOP"} { set side t }
    hwire metal2 [expr {min($x1, $x2) - 0.8}] [expr {max($x1, $x2) + 0.8}] [track_y $side $track_index($name)]
}

# Each resistor's chain runs through its units in row order, its series links alternating bottom and top, so that
# it enters at the side given here and (odd unit counts) leaves at the other: R1 from RTOP (top) to VB (bottom),
# R2 from VB (bottom) to VCMP (top), R3 from VCMP (top) to VSS (bottom).
array set in_side {1 t 2 b 3 t}
foreach dev {1 2 3} {
    set units {}
    for {set p 0} {$p < [llength $pattern]} {incr p} { if {[lindex $pattern $p] eq $dev} { lappend units $p } }
    set units_of($dev) $units
    set side [expr {$in_side($dev) eq "t" ? "b" : "t"}]
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        set a [lindex $units $k] ; set b [lindex $units [expr {$k + 1}]]
        stub $a $side $dev$side ; stub $b $side $dev$side
        link $dev$side [ux $a] [ux $b]
        set side [expr {$side eq "t" ? "b" : "t"}]
    }
}
# Joints between the resistors, each on a track of its own
set r1 $units_of(1) ; set r2 $units_of(2) ; set r3 $units_of(3)
stub [lindex $r1 0] t RTOP                                     ;# R1's first unit: the top switch's drain
stub [lindex $r1 end] b VBJ ; stub [lindex $r2 0] b VBJ         ;# R1's last unit to R2's first: VB
link VBJ [ux [lindex $r1 end]] [ux [lindex $r2 0]]
stub [lindex $r2 end] t VCMPJ ; stub [lindex $r3 0] t VCMPJ     ;# R2's last unit to R3's first: VCMP
link VCMPJ [ux [lindex $r2 end]] [ux [lindex $r3 0]]
# R3's last unit, and both ends of the dummies, straight to the p-tap ring
proc to_ring {p side} {
    global yring_a end_track
    vwire metal1 [ux $p] [expr {$side eq "t" ? [head_y t] : 0}] [expr {$side eq "t" ? $yring_a : [head_y b]}]
    set end_track($p$side) ring
}
to_ring [lindex $r3 end] b
foreach p [list 0 [expr {[llength $pattern] - 1}]] { to_ring $p t ; to_ring $p b }
for {set p 0} {$p < [llength $pattern]} {incr p} {
    foreach side {t b} { if {![info exists end_track($p$side)]} { error "iref: unit $p, end $side is open" } }
}

# Taps: where VB and VCMP leave the divider. A Metal3 line from the lane to the track of the end named, with a Via2
# 0.6 um beside that end's Via1.
set tap(VB) [list [lindex $r1 end] b]     ;# the bottom of R1's last unit
set tap(VCMP) [list [lindex $r2 end] t]   ;# the top of R2's last unit
foreach net {VB VCMP} {
    lassign $tap($net) p side
    set x [expr {[ux $p] + 0.6}]
    set y $end_track($p$side)
    via2 $x $y
    vwire metal3 $x [expr {min($y, $y_lane($net))}] [expr {max($y, $y_lane($net))}]
    set x_tap($net) $x
}
# RTOP leaves on its track to the right of the row, then on Metal3
set x_rtop_end [expr {[ux [expr {[llength $pattern] - 1}]] + 1.5}]
link RTOP [ux [lindex $r1 0]] [expr {$x_rtop_end - 0.8}]
set y_lane(RTOP) [track_y t $track_index(RTOP)]
via2 $x_rtop_end $y_lane(RTOP)

# =====================================================================================================
# B: the npn and the clamps
# =====================================================================================================
set xq 86.5 ; set yq 22.0       ;# the npn's origin (its emitter's centre)
set xr 92.0                     ;# the p-tap ring's right side
place npn13G2 $xq $yq
# the npn's p+ ring, contacted (the kit's cell draws it without contacts), and tied to the outer ring
box values [i [expr {$xq - 2.9}]] [i [expr {$yq - 2.88}]] [i [expr {$xq + 2.9}]] [i [expr {$yq + 3.33}]]
sg13g2::subconn_guard_draw
hwire metal1 [expr {$xq + 2.9}] $xr $yq
# emitter (Metal2 in the cell) out to the left: the port VE
hwire metal2 [expr {$xq - 4.5}] [expr {$xq - 0.5}] $yq 0.6
# base (Metal1 strip at y -1.13) and collector (Metal1 strip at y +1.14): a Via1 each, Metal2 down and up
rect metal1 [expr {$xq - 0.4}] [expr {$yq - 1.25}] [expr {$xq + 0.4}] [expr {$yq - 1.01}]
rect metal1 [expr {$xq - 0.4}] [expr {$yq + 1.02}] [expr {$xq + 0.4}] [expr {$yq + 1.26}]
rect via1 [expr {$xq - 0.1}] [expr {$yq - 1.23}] [expr {$xq + 0.1}] [expr {$yq - 1.03}]
rect via1 [expr {$xq - 0.1}] [expr {$yq + 1.04}] [expr {$xq + 0.1}] [expr {$yq + 1.24}]
set y_lane(NG) 2.2 ; set y_lane(ENB) 14.5 ; set y_lane(PDG) 27.5
vwire metal2 $xq [expr {$y_lane(VB) - 0.2}] [expr {$yq - 1.02}] 0.3
via2 $xq $y_lane(VB)
vwire metal2 $xq [expr {$yq + 1.03}] [expr {$y_lane(PDG) + 0.2}] 0.3
via2 $xq $y_lane(PDG)

# Clamps, side by side under the npn: MNCB (drain VB) and MNCG (drain NG), sources to the ring, gates (ENB) joined
set yc 10.0
set xcb [expr {$xq + 1.5}] ; set xcg [expr {$xq + 3.5}]
place $cell_ncl $xcb $yc
place $cell_ncl $xcg $yc
foreach x [list $xcb $xcg] {
    # source strip down into the ring; drain strip grown down to a Via1
    vwire metal1 [expr {$x + $sx(ncl)}] 0 [expr {$yc + $sy0(ncl) + 0.1}] 0.26
    vwire metal1 [expr {$x - $sx(ncl)}] [expr {$yc - 1.0}] [expr {$yc + $sy0(ncl) + 0.1}] 0.26
    via1 [expr {$x - $sx(ncl)}] [expr {$yc - 0.8}]
    # gate contact grown up to the ENB bar
    vwire metal1 $x [expr {$yc + $gy(ncl) - 0.08}] [expr {$yc + 0.9}] 0.3
}
hwire metal1 [expr {$xcb - 0.15}] [expr {$xcg + 0.15}] [expr {$yc + 0.75}] 0.3
via1 [expr {($xcb + $xcg) / 2}] [expr {$yc + 0.75}]
vwire metal2 [expr {($xcb + $xcg) / 2}] [expr {$yc + 0.75}] [expr {$y_lane(ENB) + 0.2}] 0.3
via2 [expr {($xcb + $xcg) / 2}] $y_lane(ENB)
# MNCB's drain to the VB line; MNCG's drain down to the NG lane
hwire metal2 [expr {$xq - 0.15}] [expr {$xcb - $sx(ncl) + 0.2}] [expr {$yc - 0.8}]
vwire metal2 [expr {$xcg - $sx(ncl)}] [expr {$y_lane(NG) - 0.2}] [expr {$yc - 0.8}] 0.3
via2 [expr {$xcg - $sx(ncl)}] $y_lane(NG)

# the p-tap ring around A and B (VSS)
ring psc psd 0 0 $xr $yring_a

# =====================================================================================================
# C: the n-well: MPS, MPCG and the down-mirror
# =====================================================================================================
set xcl 94.5 ; set yring_c 26.2   ;# the n-tap ring's left side and top line (bottom line y = 0)
set xmps 96.5                     ;# the left column's devices
set xci 98.5                      ;# the inner n-tap line between the left column and the array
set px 3.2 ; set py 2.9           ;# array pitch: 2.68 um diffusion + 0.52; row: unit, PDG bus, n-tap line
set xa [expr {$xci + 2.2}] ; set ya 1.3
set ncol 18 ; set nrow 9
set xcr [expr {$xa + ($ncol - 1) * $px + 2.2}]
proc axy {r c} { global xa ya px py; return [list [expr {$xa + $c * $px}] [expr {$ya + $r * $py}]] }
proc role {r c} {
    if {$r == 0 || $r == 8 || $c == 0 || $c == 17} { return D }
    if {$c == 16} { return [expr {$r == 4 ? "P" : "D"}] }
    if {$r == 4 && $c == 8} { return O }
    return P
}

# MPS: drain (left) to RTOP, source (right) to the inner n-tap, gate up to ENB
set ymps 9.2
place $cell_mps $xmps $ymps
rect metal1 [expr {$xmps + 0.21}] [expr {$ymps - 0.5}] $xci [expr {$ymps + 0.5}]
via1 [expr {$xmps - $sx(mps)}] $ymps
hwire metal2 [expr {$xcl + 0.6}] [expr {$xmps - $sx(mps)}] $ymps
vwire metal2 [expr {$xcl + 0.8}] [expr {$ymps - 0.2}] [expr {$y_lane(RTOP) + 0.2}]
via2 [expr {$xcl + 0.8}] $y_lane(RTOP)
vwire metal1 $xmps [expr {$ymps + $gy(mps) - 0.08}] [expr {$ymps + $gy(mps) + 0.4}] 0.2
via1 $xmps [expr {$ymps + $gy(mps) + 0.6}]
vwire metal2 $xmps [expr {$ymps + $gy(mps) + 0.6}] [expr {$y_lane(ENB) + 0.2}] 0.4
via2 $xmps $y_lane(ENB)

# MPCG: drain (left) to PDG, source (right) to the inner n-tap, gate up to the port EN
set ympcg 20.0
place $cell_mpcg $xmps $ympcg
rect metal1 [expr {$xmps + $sx(mpcg) - 0.13}] [expr {$ympcg - 0.5}] $xci [expr {$ympcg - 0.1}]
vwire metal1 [expr {$xmps - $sx(mpcg)}] [expr {$ympcg - 1.0}] [expr {$ympcg + $sy0(mpcg) + 0.1}] 0.26
via1 [expr {$xmps - $sx(mpcg)}] [expr {$ympcg - 0.8}]
set x_pdg [lindex [axy 0 1] 0]
hwire metal2 [expr {$xmps - $sx(mpcg) - 0.2}] [expr {$x_pdg + 0.15}] [expr {$ympcg - 0.8}]
vwire metal1 $xmps [expr {$ympcg + $gy(mpcg) - 0.08}] [expr {$ympcg + 1.0}] 0.2
via1 $xmps [expr {$ympcg + 1.2}]
vwire metal2 $xmps [expr {$ympcg + 1.2}] [expr {$ympcg + 2.5}] 0.4

# The array
for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        lassign [axy $r $c] x y
        place $cell_p $x $y
        # source strip down to this row's n-tap line
        rect metal1 [expr {$x + 1.06}] [expr {$y - 1.3}] [expr {$x + 1.32}] [expr {$y + $sy0(p) + 0.1}]
        switch [role $r $c] {
            D { # dummy: drain down to the n-tap line too, gate contact tied to the drain strip
                rect metal1 [expr {$x - 1.32}] [expr {$y - 1.3}] [expr {$x - 1.06}] [expr {$y + $sy0(p) + 0.1}]
                rect metal1 [expr {$x - 1.32}] [expr {$y + $sy1(p) - 0.1}] [expr {$x - 0.93}] [expr {$y + 0.705}] }
            P { # MPD: drain strip up into the row's PDG bus (the diode)
                rect metal1 [expr {$x - 1.32}] [expr {$y + $sy1(p) - 0.1}] [expr {$x - 1.06}] [expr {$y + 1.0}] }
            O { # MPO: drain to a Via1, Metal2 down to the NG lane under the array
                set x_ng [expr {$x - 1.19}]
                via1 $x_ng [expr {$y - 0.095}]
                vwire metal2 $x_ng [expr {$y_lane(NG) - 0.2}] [expr {$y - 0.095}] 0.3
                via2 $x_ng $y_lane(NG) }
        }
    }
    # the row's n-tap line (row 0's is the ring's bottom line)
    set yt [expr {$ya + $r * $py - 1.3}]
    if {$r > 0} { tapline nsc nsd $xci $yt $xcr $yt }
    # the row's PDG bus over the gate contacts of its active units, with a Via1 onto the PDG line at column 1
    if {$r > 0 && $r < 8} {
        set cl [expr {$r == 4 ? 16 : 15}]
        set y [expr {$ya + $r * $py}]
        rect metal1 [expr {[lindex [axy $r 1] 0] - 1.32}] [expr {$y + 0.545}] [expr {[lindex [axy $r $cl] 0] + 1.32}] [expr {$y + 1.0}]
        via1 $x_pdg [expr {$y + 0.78}]
    }
}
# the PDG line: Metal2 over column 1, from row 1's bus up to the PDG lane (the npn's collector, MPCG's drain)
vwire metal2 $x_pdg [expr {$ya + $py + 0.58}] [expr {$y_lane(PDG) + 0.2}] 0.3
via2 $x_pdg $y_lane(PDG)

# the n-tap ring (VREF) with the n-well, and the inner n-tap line
rect nwell [expr {$xcl - 0.6}] -0.6 [expr {$xcr + 0.6}] [expr {$yring_c + 0.6}]
ring nsc nsd $xcl 0 $xcr $yring_c
tapline nsc nsd $xci 0 $xci $yring_c

# =====================================================================================================
# Metal3 lanes
# =====================================================================================================
hwire metal3 [expr {$x_tap(VB) - 0.2}] [expr {$xq + 0.2}] $y_lane(VB)
hwire metal3 -1.5 [expr {$x_tap(VCMP) + 0.2}] $y_lane(VCMP)
hwire metal3 [expr {$x_rtop_end - 0.2}] [expr {$xcl + 1.0}] $y_lane(RTOP)
hwire metal3 [expr {$xq - 0.2}] [expr {$x_pdg + 0.2}] $y_lane(PDG)
hwire metal3 [expr {$xcg - $sx(ncl) - 0.2}] [expr {$x_ng + 0.2}] $y_lane(NG)
hwire metal3 [expr {($xcb + $xcg) / 2 - 0.2}] [expr {$xmps + 0.2}] $y_lane(ENB)

# =====================================================================================================
# Labels: the ports on metal in this top cell, in the schematic's order; internal nets named as in the schematic
# =====================================================================================================
proc port_label {name layer x y idx} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make $idx
}
port_label VREF metal1 [expr {$xcr - 1.0}] 0.15 1
port_label EN metal2 $xmps [expr {$ympcg + 2.3}] 2
port_label ENB metal3 [expr {$xr + 1.0}] $y_lane(ENB) 3
port_label NG metal3 [expr {$xr + 1.0}] $y_lane(NG) 4
port_label VCMP metal3 -1.3 $y_lane(VCMP) 5
port_label VSS metal1 1.0 0.15 6
port_label VE metal2 [expr {$xq - 4.2}] $yq 7
foreach {name x y} [list VB [expr {$xq - 1.0}] $y_lane(VB) RTOP [expr {$x_rtop_end + 1.0}] $y_lane(RTOP) \
                        PDG [expr {$xq + 1.0}] $y_lane(PDG)] {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c metal3
}

select top cell
puts "iref bbox (um): [box values]"
drc catchup
drc check
drc catchup
# Magic's own rules, for the log; the sign-off is the kit's KLayout deck on the GDS
foreach {why boxes} [drc listall why] {
    puts "iref: Magic DRC: $why ([expr {[llength $boxes]}] boxes, the first at [lindex $boxes 0])"
}
gds write iref.gds
puts "iref: wrote iref.gds"
quit -noprompt
