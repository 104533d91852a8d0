# strongarm: layout of the StrongARM comparator (xschem/strongarm.sch), Magic Tcl for IHP SG13G2.
# Run from the folder that receives strongarm.gds (mk/layout_strongarm.mk runs it in build/layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc strongarm.tcl
#
# Floor plan (x to the right, y up; every device one finger from the kit's generator, its own diffusion island):
#
#   VDD rail, Metal1 over an n-tap strip; one n-well under the whole PMOS row
#   PMOS row   CSP | MSPP MIRP X M3 M4 M1 M2 MT MT M1 M2 M3 M4 X MIPP MSNP | CSN | clear, timing chain, SR latch, OUT
#   channel    18 Metal3 heights (a core net and a logic net may share one, apart in x)
#   NMOS row   CSP | MSPN MIRN MR1 MR3 M5 M6 MRT MRT M5 M6 MR4 MR2 MIPN MSNN | CSN | (the logic's NMOS)
#   VSS rail, Metal1 over a p-tap strip
#
# Core: M1..M4 (2/0.5) are each two 1/0.5 units and M5/M6 (1/1) two 0.5/1 units; the tail MT (0.3/2) and its reset
# MRT (0.3/0.13) are two half-width units, one either side of the axis, TS inward. The core is its own mirror image
# with the halves' nets exchanged (GP <-> GN, DP <-> DN, XP <-> XN, INP <-> INN, RB <-> SB): what stands at a place left
# of the axis stands at its mirror place right of it as the other half's device, mirrored (M3 opposite M4, M1 opposite
# M2, MR1 opposite MR2, MSPP opposite MSNP, CSP opposite CSN ...). Every parasitic of one half then has its twin in the
# other, and the pairs interleave M1 M2 | M1 M2 (and M3 M4 | M3 M4, M5 M6 | M5 M6): their centroids one unit
# pitch (1.5 um) apart, 1.5 uV for a Vt gradient of 1 mV/mm against sigma(dVt) = 2.2 mV. An A B B A (common
# centroid) arrangement was drawn first: its units of GP and GN (or XP and XN) see different neighbours, and the
# comparator, with 55 fF on each hold node and its weak tail, turned 0.2 fF of difference to TS into 5 mV of offset
# (doc/failures.md F37).
# The pairs' tracks are nested in mirror order, their stubs of equal length (see below). The two MIM hold
# capacitors (5 x 5 um) stand outside the core, one at each end: each top plate (TopMetal1) comes down through
# TopVia1, Metal5, Via4 and Metal4 onto its track; the bottom plates (Metal5) go to VSS. The logic stands to the
# right of CSN, away from the input pair; only TAILB, PT, TB (the core's clocks) and RB, SB cross to it.
#
# Wiring: a PMOS terminal comes down to its track on a Metal2 stub (Via2 at the track); an NMOS terminal goes up by
# Via1, a short Metal2 and Metal3 piece, then a Metal4 stub (Via3 at the track), so PMOS and NMOS stubs never meet.
# Rail terminals go straight to their rail on Metal1. Gates face the channel: a 0.13 um gate's contact is led aside
# on Metal1 to its own column, clear of the source and drain columns.

drc off
units microns
snap internal

# ---------------------------------------------------------------- vertical plan (um)
set yN 1.5            ;# top edge of every NMOS diffusion (gate contacts above it, toward the channel)
set t0 3.6            ;# lowest track; NMOS Metal3 pieces end at yN + 1.65, 0.21 + 0.15 below it
set tp 0.55           ;# track pitch: Metal3 0.3 wide, 0.25 apart
set ntrack 18
set yP [expr {$t0 + ($ntrack - 1) * $tp + 1.2}]   ;# bottom edge of every PMOS diffusion
set ya [expr {$yN + 0.9}]   ;# NMOS stacks: Via2 height
set yb [expr {$yN + 1.5}]   ;# NMOS stacks: Via3 height (Metal3 piece from ya - 0.15 to yb + 0.15)
set yVDD0 [expr {$yP + 1.6}]  ;# VDD rail, Metal1 0.5 high (PMOS pads end at yP + 1.35)
set gap 0.3           ;# between two devices' outlines (diffusion, Metal1 and the stub columns beside them)
set ycap 7.0          ;# centre of the two MIM capacitors, in the channel's height, 2.9 um below TB's track

# Tracks, bottom to top. The clocks of the sampling gates lie at the ends, next to the row that they serve: PT (NMOS
# gates) lowest, TB (PMOS gates) highest; TB low in the channel ran beside INP on MSPP's long gate stub and kicked the
# held input by 22 to 29 mV (doc/failures.md F36). The core's nets lie high (most of its terminals are PMOS), nested
# in mirror order between two shield tracks: VSS | GP DP XP | TS | XN DN GN | VDD. XP/XN, innermost, have the shortest
# stubs (they carry the latch's swing). INP and INN share one height, each at its own end of the core. The logic's
# nets use the heights that the core leaves; the local nets of its series stacks (EX, TX, PX, LA, LB1) share one.
array set track {PT 0 TAILB 1 RB 2 SB 3 GP 6 DP 7 XP 8 TS 9 XN 10 DN 11 GN 12 INP 14 INN 14 TB 17
                 CLR 4 CLRB 5 CLK 6 EVB 7 EX 8 TX 8 PX 8 LA 8 LB1 8 EV 9 E1 10 T2 11 PE 12 Q 13 QB 14 LB2 15 OUT 16}
proc ty {net} { global track t0 tp; return [expr {$t0 + $track($net) * $tp}] }
# The pairs' stubs reach both tracks of their pair: a PMOS stub of DN runs on past its own track down to DP's, an
# NMOS stub of DP up to DN's (no via there). Each net of a pair then has the same stubs, of the same lengths, crossing
# the same tracks; only the via differs. Without it, a net low in the channel carries longer PMOS stubs.
# RB and SB (the latch's outputs, beside each other) do the same. TS, between XP and XN, has six PMOS stubs and two
# NMOS ones: all of them cross both XP's and XN's tracks and stop 0.17 um past them, so that XP and XN each cross
# every TS stub.
array set twin {DP DN DN DP XP XN XN XP GP GN GN GP INP INN INN INP RB SB SB RB}
array set reach_to {TS {XP -0.17 XN 0.17}}
proc reach {net} {
    global twin reach_to
    set ys [list [ty $net]]
    if {[info exists twin($net)]} { lappend ys [ty $twin($net)] }
    if {[info exists reach_to($net)]} { foreach {n d} $reach_to($net) { lappend ys [expr {[ty $n] + $d}] } }
    return $ys
}
proc reach_lo {net} { tcl::mathfunc::min {*}[reach $net] }
proc reach_hi {net} { tcl::mathfunc::max {*}[reach $net] }

# ---------------------------------------------------------------- devices
# name  w  l  gate  left  right  gate side (-1 left, +1 right, 0 centre: L >= 0.5 um)  [gate_to_polycont]
set core_p {
    {MSPP 0.15 0.13 TB    INP GP  -1}
    {MIRP 0.3  0.13 XP    VDD RB  -1}
    {DUML 1    0.5  VDD   VDD VDD  0}
    {M3a  1    0.5  XN    XP  DP   0}
    {M4a  1    0.5  XP    DN  XN   0}
    {M1a  1    0.5  GP    DP  TS   0}
    {M2a  1    0.5  GN    TS  DN   0}
    {MTa  0.15 2    TAILB VDD TS   0 0.30}
    {MTb  0.15 2    TAILB TS  VDD  0 0.30}
    {M1b  1    0.5  GP    DP  TS   0}
    {M2b  1    0.5  GN    TS  DN   0}
    {M3b  1    0.5  XN    XP  DP   0}
    {M4b  1    0.5  XP    DN  XN   0}
    {DUMR 1    0.5  VDD   VDD VDD  0}
    {MIPP 0.3  0.13 XN    SB  VDD  1}
    {MSNP 0.15 0.13 TB    GN  INN  1}
}
set core_n {
    {MSPN 0.15 0.13 PT    INP GP  -1}
    {MIRN 0.15 0.13 XP    VSS RB  -1}
    {MR1  0.15 0.13 TAILB VSS DP  -1}
    {MR3  0.15 0.13 TAILB VSS XP  -1}
    {M5a  0.5  1    XN    VSS XP   0}
    {M6a  0.5  1    XP    XN  VSS  0}
    {MRTa 0.15 0.13 TAILB VSS TS  -1}
    {MRTb 0.15 0.13 TAILB TS  VSS  1}
    {M5b  0.5  1    XN    VSS XP   0}
    {M6b  0.5  1    XP    XN  VSS  0}
    {MR4  0.15 0.13 TAILB XN  VSS  1}
    {MR2  0.15 0.13 TAILB DN  VSS  1}
    {MIPN 0.15 0.13 XN    SB  VSS  1}
    {MSNN 0.15 0.13 PT    GN  INN  1}
}
# Logic, in the order of the schematic's chain: CLR inverter, EVB NAND, EV, PT NOR, TB, T2, PE NOR, TAILB, E1,
# then the SR latch (Q, QB) and the output inverter. MTP2 and MPP2 (0.15/1) get their gate contact 0.30 um from
# the channel (the generator's 0.22 leaves 0.135 um of Metal1 to the contact strips).
set logic_p {
    {MCRP 0.3  0.13 CLR   VDD CLRB -1}
    {MEP1 0.3  0.13 CLK   VDD EVB  -1}
    {MEP2 0.3  0.13 CLRB  VDD EVB  -1}
    {MVP  0.3  0.13 EVB   VDD EV   -1}
    {MTP1 0.3  0.13 EV    VDD TX   -1}
    {MTP2 0.15 1    E1    TX  PT    0 0.30}
    {MBP  0.3  0.13 PT    VDD TB   -1}
    {MB2P 0.3  0.13 TB    VDD T2   -1}
    {MPP1 0.3  0.13 EVB   VDD PX   -1}
    {MPP2 0.15 1    T2    PX  PE    0 0.30}
    {MAP  0.6  0.13 PE    VDD TAILB -1}
    {MDP  0.15 0.13 TAILB VDD E1   -1}
    {MLA1 0.3  0.13 SB    VDD Q    -1}
    {MLA2 0.3  0.13 QB    VDD Q    -1}
    {MLB1 0.3  0.13 RB    VDD QB   -1}
    {MLB2 0.3  0.13 Q     VDD QB   -1}
    {MLB3 0.3  0.13 CLRB  VDD QB   -1}
    {MOP  0.3  0.13 QB    VDD OUT  -1}
}
set logic_n {
    {MCRN 0.15 0.13 CLR   VSS CLRB -1}
    {MEN1 0.3  0.13 CLK   EX  EVB  -1}
    {MEN2 0.3  0.13 CLRB  VSS EX   -1}
    {MVN  0.15 0.13 EVB   VSS EV   -1}
    {MTN1 0.15 0.13 EV    VSS PT   -1}
    {MTN2 0.15 0.13 E1    VSS PT   -1}
    {MBN  0.15 0.13 PT    VSS TB   -1}
    {MB2N 0.15 0.13 TB    VSS T2   -1}
    {MPN1 0.15 0.13 EVB   VSS PE   -1}
    {MPN2 0.15 0.13 T2    VSS PE   -1}
    {MAN  0.3  0.13 PE    VSS TAILB -1}
    {MDN  0.15 0.13 TAILB VSS E1   -1}
    {MLA3 0.3  0.13 SB    LA  Q    -1}
    {MLA4 0.3  0.13 QB    VSS LA   -1}
    {MLB4 0.45 0.13 RB    LB1 QB   -1}
    {MLB5 0.45 0.13 Q     LB2 LB1  -1}
    {MLB6 0.45 0.13 CLRB  VSS LB2  -1}
    {MON  0.15 0.13 QB    VSS OUT  -1}
}

# ---------------------------------------------------------------- helpers
proc f {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
# Vias are painted last, over the metal that they join (Via1..Via4 0.2 um square as Magic draws them, 0.19 um cuts)
set vias {}
set psc_gaps {}   ;# where Via1 stands on the VSS rail, the p-tap's contacts stop
proc via {layer x y {s 0.2}} { global vias; lappend vias [list $layer $x $y $s] }
proc paint_vias {} {
    global vias
    foreach v $vias {
        lassign $v layer x y s
        set h [expr {$s / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
proc place {cell x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $cell child 0 0
}

# The generator's geometry of one finger (nf 1, no vias, one gate contact), as its code draws it (ihp-sg13g2-fet.tcl):
# source/drain contact centres at +-(l/2 + 0.19), 0.22 when w < 0.3 (dogbone); gate contact 0.22 from the gate,
# 0.22 + (0.3 - w)/2 when both w and l are under 0.3; contact strips' Metal1 0.26 wide and max(w - 0.14, 0.16) high;
# the cell's origin is the centre of its bounding box, which is (g2p - 0.03)/2 off the gate's centre toward the
# gate contact.
proc geom {w l gp} {
    set g2d [expr {$w < 0.2999 ? 0.22 : 0.19}]
    set g2p [expr {$gp eq "" ? 0.22 : $gp}]
    if {$l < 0.2999 && $w < 0.2999} { set g2p [expr {$g2p + (0.30 - $w) / 2.0}] }
    set sd [expr {$l / 2.0 + $g2d}]
    set cdw [expr {max($w - 0.14, 0.16)}]
    return [list $sd $g2p $cdw [expr {($g2p - 0.03) / 2.0}]]
}
# A 0.13 um gate's column stands 0.45 um beyond its source or drain column; the sampling gates' clocks (TB, PT) stand
# 0.9 um off, one column clear of INP/GP and INN/GN (beside INP, MSPN's PT stack put 0.61 fF on INP against 0.30 fF
# from MSPP's TB stub: a net charge on the sense node at each edge; 0.29 against 0.16 fF one column away).
array set gate_far {MSPP 1 MSNP 1 MSPN 1 MSNN 1}
proc gate_off {name} { global gate_far; expr {[info exists gate_far($name)] ? 0.9 : 0.45} }
proc gate_col {name x l sd gs} { expr {$l >= 0.45 || $gs == 0 ? $x : $x + $gs * ($sd + [gate_off $name])} }
# outline about the device's centre: left and right extents (positive numbers)
proc extents {dev} {
    lassign $dev name w l g left right gs gp
    lassign [geom $w $l $gp] sd
    set el [expr {$sd + 0.15}] ; set er $el
    set eg [expr {$sd + [gate_off $name] + 0.15}]
    if {$l < 0.45 && $gs == -1} { set el $eg }
    if {$l < 0.45 && $gs == 1}  { set er $eg }
    return [list $el $er]
}

set cells [dict create]
proc unit_cell {row w l gp} {
    global cells
    set key "$row/$w/$l/$gp"
    if {![dict exists $cells $key]} {
        if {$row eq "P"} {
            set type sg13_lv_pmos ; set tb {topc 0 botc 1}
        } else {
            set type sg13_lv_nmos ; set tb {topc 1 botc 0}
        }
        set extra {}
        if {$gp ne ""} { set extra [list gate_to_polycont $gp] }
        dict set cells $key [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 guard 0 {*}$tb \
            viasrc 0 viadrn 0 viagate 0 doports 0 {*}$extra]
    }
    return [dict get $cells $key]
}

# columns of each net (x of every stub), for the tracks' lengths
set cols [dict create]
proc use {net x} { global cols; dict lappend cols $net $x }

# PMOS terminal (not on VDD): Metal1 up from the contact strip to a Via1, then a Metal2 stub down to its track
proc p_stub {x ytop net} {
    via via1 $x $ytop
    rect metal2 [expr {$x - 0.1}] [expr {[reach_lo $net] - 0.15}] [expr {$x + 0.1}] [expr {$ytop + 0.15}]
    via via2 $x [ty $net]
    use $net $x
}
# NMOS terminal (not on VSS): Via1 at ybot, Metal2 to ya, Via2, Metal3 to yb, Via3, Metal4 up to its track
proc n_stack {x ybot net} {
    global ya yb
    via via1 $x $ybot
    rect metal2 [expr {$x - 0.1}] [expr {$ybot - 0.15}] [expr {$x + 0.1}] [expr {$ya + 0.15}]
    via via2 $x $ya
    rect metal3 [expr {$x - 0.1}] [expr {$ya - 0.15}] [expr {$x + 0.1}] [expr {$yb + 0.15}]
    via via3 $x $yb
    rect metal4 [expr {$x - 0.1}] [expr {$yb - 0.15}] [expr {$x + 0.1}] [expr {[reach_hi $net] + 0.15}]
    via via3 $x [ty $net]
    use $net $x
}

proc device {row dev x} {
    global yN yP yVDD0
    lassign $dev name w l g left right gs gp
    lassign [geom $w $l $gp] sd g2p cdw o
    set cell [unit_cell $row $w $l $gp]
    if {$row eq "P"} {
        set yg [expr {$yP + $w / 2.0}]
        place $cell $x [expr {$yg - $o}]
        set pcy [expr {$yP - $g2p}]
    } else {
        set yg [expr {$yN - $w / 2.0}]
        place $cell $x [expr {$yg + $o}]
        set pcy [expr {$yN + $g2p}]
    }
    set rail [expr {$row eq "P" ? "VDD" : "VSS"}]
    # source and drain
    foreach net [list $left $right] xs [list [expr {$x - $sd}] [expr {$x + $sd}]] {
        if {$row eq "P"} {
            if {$net eq $rail} {
                rect metal1 [expr {$xs - 0.13}] $yg [expr {$xs + 0.13}] [expr {$yVDD0 + 0.1}]
            } else {
                set yv [expr {$yP + max($w, 0.3) + 0.2}]
                rect metal1 [expr {$xs - 0.13}] $yg [expr {$xs + 0.13}] [expr {$yv + 0.15}]
                p_stub $xs $yv $net
            }
        } else {
            if {$net eq $rail} {
                rect metal1 [expr {$xs - 0.13}] 0.15 [expr {$xs + 0.13}] $yg
            } else {
                set yv [expr {$yN - max($w, 0.3) - 0.2}]
                rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.15}] [expr {$xs + 0.13}] $yg
                n_stack $xs $yv $net
            }
        }
    }
    # gate
    if {$g eq $rail} {
        # dummy: gate contact tied to both contact strips (on the rail) by one Metal1 plate
        rect metal1 [expr {$x - $sd - 0.13}] [expr {$pcy - 0.08}] [expr {$x + $sd + 0.13}] [expr {$yP + 0.1}]
        return
    }
    set gc [gate_col $name $x $l $sd $gs]
    rect metal1 $gc [expr {$pcy - 0.08}] $x [expr {$pcy + 0.08}]
    if {$row eq "P"} {
        set yv [expr {$pcy - 0.07}]
        rect metal1 [expr {$gc - 0.15}] [expr {$yv - 0.15}] [expr {$gc + 0.15}] [expr {$pcy + 0.08}]
        p_stub $gc $yv $g
    } else {
        set yv [expr {$pcy + 0.07}]
        rect metal1 [expr {$gc - 0.15}] [expr {$pcy - 0.08}] [expr {$gc + 0.15}] [expr {$yv + 0.15}]
        n_stack $gc $yv $g
    }
}

# x of each device of a row: symmetric about xc (core; mirrored twins have mirrored outlines), or left to right
# from x0 (logic)
proc row_sym {devs xc} {
    global gap
    set n [llength $devs]
    set ex {}
    foreach d $devs { lappend ex [extents $d] }
    set xs [lrepeat $n 0.0]
    set m [expr {$n / 2}]
    if {$n % 2} {
        lassign [lindex $ex $m] el er
        set e [expr {max($el, $er)}]
        lset ex $m [list $e $e]
        lset xs $m $xc
        set k0 [expr {$m + 1}]
    } else {
        lset xs $m [expr {$xc + $gap / 2.0 + [lindex $ex $m 0]}]
        set k0 [expr {$m + 1}]
    }
    for {set k $k0} {$k < $n} {incr k} {
        lset xs $k [expr {[lindex $xs [expr {$k - 1}]] + [lindex $ex [expr {$k - 1}] 1] + $gap + [lindex $ex $k 0]}]
    }
    # the left half as the right half's mirror image
    for {set k 0} {$k < $n / 2} {incr k} {
        lset xs $k [expr {2 * $xc - [lindex $xs [expr {$n - 1 - $k}]]}]
    }
    return [list $xs [expr {[lindex $xs end] + [lindex $ex end 1] - $xc}]]
}
proc row_seq {devs x0} {
    global gap
    set xs {}
    set x $x0
    foreach d $devs {
        lassign [extents $d] el er
        set x [expr {$x + $el}]
        lappend xs $x
        set x [expr {$x + $er + $gap}]
    }
    return [list $xs [expr {$x - $gap}]]
}

# ---------------------------------------------------------------- cells first (the generator edits its own cells)
foreach {row list} [list P $core_p N $core_n P $logic_p N $logic_n] {
    foreach d $list { unit_cell $row [lindex $d 1] [lindex $d 2] [lindex $d 7] }
}
# MIM capacitor 5 x 5 um (xschem/strongarm.sch: 38 fF): Metal5 bottom plate 0.6 um around the MIM (+-3.1 um), the
# top plate's TopMetal1 over Vmim (+-2.3 um), centred on the cell's origin
set capcell [magic::gencell_makecell sg13g2::cap_cmim w 5 l 5 nx 1 ny 1 doports 0]

cellname create strongarm
load strongarm

# ---------------------------------------------------------------- placement
# The core's half width sets where the capacitors stand; CSP's centre at x = 3.6 (its bottom plate from 0.5)
set xcapP 3.6
lassign [row_sym $core_p 0.0] tmp pr
lassign [row_sym $core_n 0.0] tmp nr
set hw [expr {max($pr, $nr)}]
set xC [expr {$xcapP + 6.0 + $hw}]
set xcapN [expr {$xC + $hw + 6.0}]
lassign [row_sym $core_p $xC] xs_cp tmp
lassign [row_sym $core_n $xC] xs_cn tmp
set xlog [expr {$xcapN + 3.1 + 1.2}]
lassign [row_seq $logic_p $xlog] xs_lp end_lp
lassign [row_seq $logic_n $xlog] xs_ln end_ln
set xend [expr {max($end_lp, $end_ln) + 0.8}]

foreach d $core_p x $xs_cp { device P $d $x }
foreach d $core_n x $xs_cn { device N $d $x }
foreach d $logic_p x $xs_lp { device P $d $x }
foreach d $logic_n x $xs_ln { device N $d $x }

# ---------------------------------------------------------------- hold capacitors, mirrored about the core's axis
# s = +1: the top plate's lead goes right (CSP), -1: left (CSN). A TopMetal1 lead (1.64 um, the least width) runs
# from the generator's plate to a TopVia1 on a Metal5 island 0.6 um clear of the bottom plate (1.5 um from Vmim);
# Via4 to Metal4, up to the pair's tracks, Via3. (TopMetal1 over the whole cap, 8 x 6.2 um, put 0.66 fF between GN
# and the TB track that passes CSN to the logic, against 0.10 fF on GP.) The bottom plate gets a Metal5 tab below, a Via4 1.15 um clear of the MIM, and Metal4 down to
# the VSS rail, where Via3, Via2 and Via1 step onto the rail's Metal1.
proc hold_cap {xc net s} {
    global capcell ycap
    place $capcell $xc $ycap
    set xi [expr {$xc + $s * 5.3}]
    rect metal6 [expr {$xc + $s * 2.0}] [expr {$ycap - 0.82}] [expr {$xc + $s * 4.9}] [expr {$ycap + 0.82}]
    rect metal5 [expr {$xc + $s * 3.7}] [expr {$ycap - 0.4}] $xi [expr {$ycap + 0.4}]
    via via5 [expr {$xc + $s * 4.11}] $ycap 0.62
    set xv [expr {$xc + $s * 5.05}]
    via via4 $xv $ycap
    rect metal4 [expr {$xv - 0.15}] [expr {min($ycap, [reach_lo $net]) - 0.15}] [expr {$xv + 0.15}] [expr {max($ycap, [reach_hi $net]) + 0.15}]
    via via3 $xv [ty $net]
    use $net $xv
    # bottom plate to VSS
    rect metal5 [expr {$xc - 0.5}] [expr {$ycap - 4.1}] [expr {$xc + 0.5}] [expr {$ycap - 3.0}]
    via via4 $xc [expr {$ycap - 3.75}]
    rect metal4 [expr {$xc - 0.15}] -0.15 [expr {$xc + 0.15}] [expr {$ycap - 3.6}]
    via via3 $xc 0
    rect metal3 [expr {$xc - 0.15}] -0.15 [expr {$xc + 0.6}] 0.15
    via via2 [expr {$xc + 0.45}] 0
    rect metal2 [expr {$xc + 0.3}] -0.15 [expr {$xc + 1.05}] 0.15
    via via1 [expr {$xc + 0.9}] 0
}
hold_cap $xcapP GP 1
hold_cap $xcapN GN -1

# ---------------------------------------------------------------- tracks
# Each net's track runs 0.2 um past its outermost stubs. The two tracks of a pair are then drawn as mirror images
# of each other about the core's axis (each the union of its own span and its twin's mirrored), so they are equal
# in length and place.
set span [dict create]
dict for {net xs} $cols {
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }
    dict set span $net [list $lo $hi]
}
foreach {a b} {DP DN XP XN GP GN INP INN} {
    lassign [dict get $span $a] alo ahi
    lassign [dict get $span $b] blo bhi
    set lo [expr {min($alo, 2 * $xC - $bhi)}]
    set hi [expr {max($ahi, 2 * $xC - $blo)}]
    dict set span $a [list $lo $hi]
    dict set span $b [list [expr {2 * $xC - $hi}] [expr {2 * $xC - $lo}]]
}
# Two shield tracks close the core's nest at its mirror heights: VSS at 5 (below GP), VDD at 13 (above GN). Without
# them the nest's top pair saw TB's track across empty heights over the whole core and its bottom pair nothing alike
# (0.64 against 0.10 fF to TB). Each is tied at both ends of the core by a Metal2 stub to its rail.
set shields [list 5 VSS 13 VDD]
foreach {idx rail} $shields {
    set y [expr {$t0 + $idx * $tp}]
    dict set span "shield_$rail" [list [expr {$xC - $hw - 0.5}] [expr {$xC + $hw + 0.5}]]
    set track(shield_$rail) $idx
    foreach x [list [expr {$xC - $hw - 0.3}] [expr {$xC + $hw + 0.3}]] {
        if {$rail eq "VDD"} { set yr [expr {$yVDD0 + 0.25}] } else { set yr 0.0 }
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $yr) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yr) + 0.15}]
        via via2 $x $y
        via via1 $x $yr
        if {$rail eq "VSS"} { lappend psc_gaps [list [expr {$x - 0.4}] [expr {$x + 0.4}]] }
    }
}
# RB and SB both leave the core for the logic on the right: SB's track starts where RB's does, so that every stub of
# the core crosses both.
lassign [dict get $span RB] rlo rhi
lassign [dict get $span SB] slo shi
dict set span SB [list [expr {min($rlo, $slo)}] $shi]
dict set span RB [list [expr {min($rlo, $slo)}] $rhi]
# Port tracks run 0.6 um further, to the block's side of their stubs, where the port's label sits on plain Metal3
foreach {net side} {INP lo INN hi CLK lo CLR lo OUT hi} {
    lassign [dict get $span $net] lo hi
    if {$side eq "lo"} { set lo [expr {$lo - 0.6}] } else { set hi [expr {$hi + 0.6}] }
    dict set span $net [list $lo $hi]
}
# nets that share a track's height must stay 0.3 um apart in x
set byidx [dict create]
dict for {net ext} $span { dict lappend byidx $track($net) [list {*}$ext $net] }
dict for {idx list} $byidx {
    set list [lsort -real -index 0 $list]
    for {set k 1} {$k < [llength $list]} {incr k} {
        if {[lindex $list $k 0] < [lindex $list [expr {$k - 1}] 1] + 0.3} {
            error "strongarm: tracks [lindex $list [expr {$k - 1}] 2] and [lindex $list $k 2] overlap at height $idx"
        }
    }
}
dict for {net ext} $span {
    lassign $ext lo hi
    rect metal3 $lo [expr {[ty $net] - 0.15}] $hi [expr {[ty $net] + 0.15}]
}

# ---------------------------------------------------------------- rails, taps and well
# VSS: Metal1 rail over a p-tap strip (pSD, contacts); VDD: Metal1 rail over an n-tap strip in the n-well, which
# covers the whole PMOS row. The tap strips stop 1 um short of the rails' ends, where the port labels sit; the
# p-tap's contacts stop short of each Via1 onto the rail.
rect metal1 0 -0.25 $xend 0.25
rect psd 1.0 -0.25 [expr {$xend - 1.0}] 0.25
foreach xc [list $xcapP $xcapN] { lappend psc_gaps [list [expr {$xc + 0.5}] [expr {$xc + 1.3}]] }
set x 1.1
foreach g [lsort -real -index 0 $psc_gaps] {
    rect psc $x -0.16 [lindex $g 0] 0.16
    set x [lindex $g 1]
}
rect psc $x -0.16 [expr {$xend - 1.1}] 0.16
rect metal1 0 $yVDD0 $xend [expr {$yVDD0 + 0.5}]
rect nwell 0 [expr {$yP - 0.65}] $xend [expr {$yVDD0 + 0.85}]
rect nsd 1.0 $yVDD0 [expr {$xend - 1.0}] [expr {$yVDD0 + 0.5}]
rect nsc 1.1 [expr {$yVDD0 + 0.09}] [expr {$xend - 1.1}] [expr {$yVDD0 + 0.41}]

paint_vias

# ---------------------------------------------------------------- labels
proc port_label {name layer x y idx} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make $idx
    port class inout
}
proc track_end {net side} {
    global span
    lassign [dict get $span $net] lo hi
    return [expr {$side eq "lo" ? $lo + 0.3 : $hi - 0.3}]
}
port_label INP metal3 [track_end INP lo] [ty INP] 1
port_label INN metal3 [track_end INN hi] [ty INN] 2
port_label CLK metal3 [track_end CLK lo] [ty CLK] 3
port_label CLR metal3 [track_end CLR lo] [ty CLR] 4
port_label OUT metal3 [track_end OUT hi] [ty OUT] 5
port_label VDD metal1 0.4 [expr {$yVDD0 + 0.25}] 6
port_label VSS metal1 0.4 0 7
# inner nets named as in the schematic (for probes and for reading the extraction), on the track's end, 0.05 um
# before its first via
dict for {net ext} $span {
    if {$net in {INP INN CLK CLR OUT} || [string match shield_* $net]} continue
    set x [expr {[lindex $ext 0] + 0.05}]
    box values [f $x]um [f [ty $net]]um [f $x]um [f [ty $net]]um
    label $net c metal3
}

select top cell
set bb [box values]
puts "strongarm: bounding box (um) [box values]"
puts "strongarm: core axis x = [f $xC] um, capacitors at x = [f $xcapP] and [f $xcapN] um, y = $ycap um"
drc on
catch {drc style drc(full)}
drc check
drc catchup
set nerr 0
foreach {why boxes} [drc listall why] {
    puts "strongarm: Magic DRC: $why ([llength $boxes] boxes)"
    incr nerr [llength $boxes]
}
puts "strongarm: Magic DRC boxes: $nerr"
gds write strongarm.gds
puts "strongarm: wrote strongarm.gds"
quit -noprompt
