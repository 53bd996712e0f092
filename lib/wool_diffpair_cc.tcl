# wool_diffpair_cc: a common-centroid differential pair of 1.8 V MOS
# (sky130_fd_pr__nfet_01v8_lvt or pfet_01v8_lvt, or with -vt std
# nfet_01v8 or pfet_01v8) in two rows, with a dummy at each row end and a
# guard ring.
#
#   wool_diffpair_cc ?-flavour n|p? ?-vt lvt|std? ?-w UM? ?-l UM? ?-units N?
#                    ?-b NAME?
#
#   -flavour  n: nfet in a p+ substrate ring (default);
#             p: pfet in one n-well tied by an n+ ring
#   -vt       lvt: the low-Vt devices (default); std: the standard-Vt
#             nfet_01v8 or pfet_01v8, whose threshold mismatch per root area
#             is 0.62 (n) and 0.54 (p) times the low-Vt one's in the kit's
#             models (sw_mm_vth0: 3.36 against 5.46 mV um, 5.86 against
#             10.89 mV um)
#   -w        width of one unit, at least the kit generator's wmin 0.42 um,
#             on the 0.005 um grid (default 4)
#   -l        length of one unit, at least the kit generator's lmin (0.15 um
#             for nfet_01v8_lvt, nfet_01v8 and pfet_01v8, 0.35 um for
#             pfet_01v8_lvt), on the grid
#             (default 1)
#   -units    units of each device (A and B) in each row, even and at least
#             2 (default 2): row 1 is A B B A, row 2 B A A B; for 4 units
#             A B B A A B B A over B A A B B A A B.  Every row is a palindrome,
#             so A and B have their centroid at the row's centre in each row,
#             and row 2 is row 1 with A and B exchanged (hence -units even).
#   -b        the port name of the body: the ring's net, which also ties the
#             dummies off (gate, drain and source on it) (default b)
#   -dpitch   pitch of the da and db tracks in the middle channel, at least
#             0.60 um (default 0.60); a wider one cuts their coupling
#
# Ports: da, db (drains of A and B), ga, gb (gates), s (the joined sources,
# the tail), and b (the ring), all labelled on metal.
#
# Drawing.  Every unit is one instance of one cell that Magic's own kit
# generator drew (nf 1, no guard, one gate contact, on the bottom side).  Row 1
# (bottom) stands upright, row 2 is the same cell turned by 180 degrees, so
# the whole core is symmetric under a half turn about its centre, which maps A
# onto B and B onto A, wiring included:
#   - bottom channel (below row 1), from the row outward: ga, gb tracks in
#     met2; each gate contact drops a met1 stub to its track.
#   - middle channel, bottom to top: s_lo, da, db, s_hi tracks in met2; row 1
#     takes its sources (left contact) up to s_lo and its drains (right
#     contact) up to da or db; row 2 its drains (now on the left) down to da
#     or db and its sources (now on the right) down to s_hi.
#   - top channel (above row 2), from the row outward: gb, ga.
#   - met3 columns over the end dummies join the two ga tracks (left), the
#     two gb tracks (right), and s_lo with s_hi (both ends).
# Dummies: a met1 bar over each dummy's gate contact and the bottoms of its
# contact columns runs to the ring.
# Returns the cell's outer box in microns {x0 y0 x1 y1}.

namespace eval wool_diffpair_cc {
    # Layout constants of this primitive, in microns.
    variable side   0.45  ;# end dummy's box to the ring (tap) edge
    variable via    0.32  ;# via1 square, met1 stub and met2 track width
    variable via2   0.40  ;# via2 square, met3 column width
    variable gpitch 0.56  ;# track pitch in the gate channels
    variable mpitch 0.60  ;# track pitch in the middle channel
    variable edge   0.45  ;# ring's inner edge to the first track centre
    variable clear  0.32  ;# a track centre to the row's metal it serves
    variable colw   0.23  ;# the generator's met1 over a contact column
    variable ringw  0.47  ;# width of the ring's tap band
}

# The bounding box, in this cell's internal units, of one layer of the edit
# cell, or {} if it has none.
proc wool_diffpair_cc::layerbox {layer} {
    select top cell
    magic::box values -100000000 -100000000 100000000 100000000
    select clear
    select area $layer
    set b {}
    catch {set b [select bbox]}
    select clear
    if {[llength $b] != 4 || [lindex $b 0] >= [lindex $b 2]} { return {} }
    return $b
}

# Place an instance of CELL with its box's lower left at (x, y) microns,
# turned by 180 degrees when ROT is 1.
proc wool_diffpair_cc::place {cell inst x y rot} {
    wool::setbox $x $y $x $y
    getcell $cell
    identify $inst
    if {$rot} {
        select cell $inst
        sideways
        upsidedown
        set b [magic::box values]
        move e [expr {[wool::i $x] - [lindex $b 0]}]i
        move n [expr {[wool::i $y] - [lindex $b 1]}]i
    }
    select clear
}

# Widen the span {lo hi} held in the caller's variable SPANVAR to hold x.
proc wool_diffpair_cc::grow {spanvar x} {
    upvar $spanvar s
    if {$s eq {}} { set s [list $x $x]; return }
    lassign $s a b
    set s [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

proc wool_diffpair_cc {args} {
    set me wool_diffpair_cc
    set p [wool::params $me {
        flavour n vt lvt w 4 l 1 units 2 b b dpitch 0.60
    } $args]

    # ---- parameter checks ----------------------------------------------
    set flavour [dict get $p flavour]
    if {$flavour ni {n p}} {
        error "$me: parameter 'flavour' must be n or p, got '$flavour'"
    }
    set vt [dict get $p vt]
    if {$vt ni {lvt std}} {
        error "$me: parameter 'vt' must be lvt or std, got '$vt'"
    }
    set sfx [expr {$vt eq "lvt" ? "_lvt" : ""}]
    if {$flavour eq "n"} {
        set gc sky130_fd_pr__nfet_01v8$sfx
        set ringkind p
    } else {
        set gc sky130_fd_pr__pfet_01v8$sfx
        set ringkind n
    }
    # Magic's layer of the gate: nfet, nfetlvt, pfet or pfetlvt
    set gl ${flavour}fet[expr {$vt eq "lvt" ? "lvt" : ""}]
    # The kit generator's own least w and l of the device.
    set kd [sky130::${gc}_defaults]
    set wmin [dict get $kd wmin]
    set lmin [dict get $kd lmin]
    set w [wool::range $me w [dict get $p w] $wmin {} " ($gc wmin)"]
    wool::ongrid $me w $w
    set l [wool::range $me l [dict get $p l] $lmin {} " ($gc lmin)"]
    wool::ongrid $me l $l
    set units [wool::int $me units [dict get $p units] 2]
    if {$units % 2 != 0} {
        error "$me: parameter 'units' = $units is odd: each row is a palindrome of A and B (ABBA, ABBAABBA, ...), so units must be even"
    }
    set dp [wool::range $me dpitch [dict get $p dpitch] $wool_diffpair_cc::mpitch {} " (the middle channel's pitch)"]
    wool::ongrid $me dpitch $dp
    set bnet [dict get $p b]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $bnet]} {
        error "$me: parameter 'b' is not a port name: '$bnet'"
    }
    if {$bnet in {da db ga gb s}} {
        error "$me: parameter 'b' = '$bnet' clashes with the port of the same name"
    }

    set side  $wool_diffpair_cc::side
    set v2    [expr {$wool_diffpair_cc::via / 2.0}]
    set u2    [expr {$wool_diffpair_cc::via2 / 2.0}]
    set gp    $wool_diffpair_cc::gpitch
    set mp    $wool_diffpair_cc::mpitch
    set edge  $wool_diffpair_cc::edge
    set clr   $wool_diffpair_cc::clear
    set cw    $wool_diffpair_cc::colw
    set c2    [expr {$cw / 2.0}]
    set ringw $wool_diffpair_cc::ringw

    # ---- the unit cell ---------------------------------------------------
    set first [wool::device $gc U0 0 0 [list w $w l $l m 1 nf 1 guard 0 \
        topc 0 botc 1 full_metal 1]]
    lassign [lrange $first 1 4] bx0 by0 bx1 by1
    set Wb [expr {$bx1 - $bx0}]
    set Hb [expr {$by1 - $by0}]
    set cell {}
    foreach c [cellname list children [cellname list self]] {
        if {[string match ${gc}_* $c] && ($vt eq "lvt" || ![string match ${gc}_lvt* $c])} {
            set cell $c
        }
    }
    if {$cell eq {}} {
        error "$me: the kit generator $gc drew no cell"
    }
    # Measure the unit: its diffusion, poly and met1, relative to its box.
    set top [cellname list self]
    select cell U0
    delete
    load $cell
    select top cell
    set cb [magic::box values]
    set diffl [expr {$flavour eq "n" ? "ndiff,$gl,ndc" : "pdiff,$gl,pdc"}]
    set db_ [wool_diffpair_cc::layerbox $diffl]
    set pb  [wool_diffpair_cc::layerbox poly,pc,$gl]
    set mb  [wool_diffpair_cc::layerbox m1]
    load $top
    if {$db_ eq {} || $pb eq {} || $mb eq {}} {
        error "$me: could not measure the unit cell $cell"
    }
    set dx0 [expr {([lindex $db_ 0] - [lindex $cb 0]) * 0.005}]
    set dy0 [expr {([lindex $db_ 1] - [lindex $cb 1]) * 0.005}]
    set dx1 [expr {([lindex $db_ 2] - [lindex $cb 0]) * 0.005}]
    set dy1 [expr {([lindex $db_ 3] - [lindex $cb 1]) * 0.005}]
    set mx0 [expr {([lindex $mb 0] - [lindex $cb 0]) * 0.005}]
    set my0 [expr {([lindex $mb 1] - [lindex $cb 1]) * 0.005}]
    set mx1 [expr {([lindex $mb 2] - [lindex $cb 0]) * 0.005}]
    set gx  [expr {(([lindex $pb 0] + [lindex $pb 2]) / 2.0 - [lindex $cb 0]) * 0.005}]
    set Wb  [expr {([lindex $cb 2] - [lindex $cb 0]) * 0.005}]
    set Hb  [expr {([lindex $cb 3] - [lindex $cb 1]) * 0.005}]
    # Contact columns' centres (the generator's met1 is colw wide), gate pad
    # (met1, colw high at the bottom of the met1).  Stubs on the contact
    # columns are colw wide (a 0.32 um via1 where they meet their track), so
    # that a short unit's two columns stay 0.14 um apart.
    set cxL [expr {$mx0 + $cw / 2.0}]
    set cxR [expr {$mx1 - $cw / 2.0}]
    set pady0 $my0
    set pady1 [expr {$my0 + $cw}]

    # ---- geometry ----------------------------------------------------------
    # Column pitch: diffusions 0.27 um apart, and the 0.32 um stubs on the
    # contact columns of neighbours 0.14 um apart.
    set P [expr {max($dx1 - $dx0 + 0.27, ($cxR - $cxL) + 2 * $v2 + 0.14)}]
    set P [expr {0.005 * ceil($P / 0.005 - 1e-9)}]
    set ncols [expr {2 * $units + 2}]

    # Row 1's order: a palindrome ABBA ABBA ...; row 2 exchanges A and B.
    set row1 {}
    for {set k 0} {$k < $units / 2} {incr k} { lappend row1 A B B A }

    # Vertical plan (the ring's inner edge at y = 0).
    set yGb1 $edge
    set yGa1 [expr {$edge + $gp}]
    # row 1: its gate pad's bottom clears the ga via
    set Y1 [expr {$yGa1 + $v2 + 0.14 - $pady0 + 0.10}]
    set Y1 [expr {0.005 * ceil($Y1 / 0.005 - 1e-9)}]
    set ys_lo [expr {$Y1 + $dy1 + $clr}]
    set yda   [expr {$ys_lo + $mp}]
    set ydb   [expr {$yda + $dp}]
    set ys_hi [expr {$ydb + $mp}]
    # row 2 (turned): its contact columns start clr above s_hi
    set Y2 [expr {$ys_hi + $clr - ($Hb - $dy1)}]
    set Y2 [expr {0.005 * ceil($Y2 / 0.005 - 1e-9)}]
    # row 2's gate pad top edge is at Y2 + Hb - pady0
    set yGb2 [expr {$Y2 + $Hb - $pady0 + 0.10 + 0.14 + $v2}]
    set yGb2 [expr {0.005 * ceil($yGb2 / 0.005 - 1e-9)}]
    set yGa2 [expr {$yGb2 + $gp}]
    set Ytop [expr {$yGa2 + $edge}]

    # Horizontal plan (the ring's inner edge at x = 0).
    set X0 $side
    set Xright [expr {$X0 + ($ncols - 1) * $P + $Wb + $side}]
    set Xright [expr {0.005 * ceil($Xright / 0.005 - 1e-9)}]

    # ---- devices -------------------------------------------------------------
    for {set c 0} {$c < $ncols} {incr c} {
        set x [expr {$X0 + $c * $P}]
        wool_diffpair_cc::place $cell R1_$c $x $Y1 0
        wool_diffpair_cc::place $cell R2_$c $x $Y2 1
    }

    # Centres of things in column c.
    # row 1: left contact (source) x0+cxL, right (drain) x0+cxR, gate x0+gx
    # row 2 (turned): source at x0+Wb-cxL, drain at x0+Wb-cxR, gate x0+Wb-gx
    foreach n {ga1 gb1 ga2 gb2 da db s_lo s_hi} { set span($n) {} }

    for {set c 1} {$c <= 2 * $units} {incr c} {
        set x [expr {$X0 + $c * $P}]
        set d1 [lindex $row1 [expr {$c - 1}]]
        set d2 [expr {$d1 eq "A" ? "B" : "A"}]
        # -- row 1 --
        set xs [expr {$x + $cxL}]
        set xd [expr {$x + $cxR}]
        set xg [expr {$x + $gx}]
        set ytopc [expr {$Y1 + $dy1}]
        # source up to s_lo
        wool::rect m1 [expr {$xs - $c2}] [expr {$ytopc - 0.30}] [expr {$xs + $c2}] [expr {$ys_lo + $v2}]
        wool::rect via1 [expr {$xs - $v2}] [expr {$ys_lo - $v2}] [expr {$xs + $v2}] [expr {$ys_lo + $v2}]
        wool_diffpair_cc::grow span(s_lo) $xs
        # drain up to da or db
        set yt [expr {$d1 eq "A" ? $yda : $ydb}]
        wool::rect m1 [expr {$xd - $c2}] [expr {$ytopc - 0.30}] [expr {$xd + $c2}] [expr {$yt + $v2}]
        wool::rect via1 [expr {$xd - $v2}] [expr {$yt - $v2}] [expr {$xd + $v2}] [expr {$yt + $v2}]
        wool_diffpair_cc::grow span(d[string tolower $d1]) $xd
        # gate down to ga1 or gb1
        set yt [expr {$d1 eq "A" ? $yGa1 : $yGb1}]
        wool::rect m1 [expr {$xg - $v2}] [expr {$yt - $v2}] [expr {$xg + $v2}] [expr {$Y1 + $pady1}]
        wool::rect via1 [expr {$xg - $v2}] [expr {$yt - $v2}] [expr {$xg + $v2}] [expr {$yt + $v2}]
        wool_diffpair_cc::grow span(g[string tolower $d1]1) $xg
        # -- row 2 (turned) --
        set xs [expr {$x + $Wb - $cxL}]
        set xd [expr {$x + $Wb - $cxR}]
        set xg [expr {$x + $Wb - $gx}]
        set ybotc [expr {$Y2 + $Hb - $dy1}]
        # source down to s_hi
        wool::rect m1 [expr {$xs - $c2}] [expr {$ys_hi - $v2}] [expr {$xs + $c2}] [expr {$ybotc + 0.30}]
        wool::rect via1 [expr {$xs - $v2}] [expr {$ys_hi - $v2}] [expr {$xs + $v2}] [expr {$ys_hi + $v2}]
        wool_diffpair_cc::grow span(s_hi) $xs
        # drain down to da or db
        set yt [expr {$d2 eq "A" ? $yda : $ydb}]
        wool::rect m1 [expr {$xd - $c2}] [expr {$yt - $v2}] [expr {$xd + $c2}] [expr {$ybotc + 0.30}]
        wool::rect via1 [expr {$xd - $v2}] [expr {$yt - $v2}] [expr {$xd + $v2}] [expr {$yt + $v2}]
        wool_diffpair_cc::grow span(d[string tolower $d2]) $xd
        # gate up to ga2 or gb2
        set yt [expr {$d2 eq "A" ? $yGa2 : $yGb2}]
        wool::rect m1 [expr {$xg - $v2}] [expr {$Y2 + $Hb - $pady1}] [expr {$xg + $v2}] [expr {$yt + $v2}]
        wool::rect via1 [expr {$xg - $v2}] [expr {$yt - $v2}] [expr {$xg + $v2}] [expr {$yt + $v2}]
        wool_diffpair_cc::grow span(g[string tolower $d2]2) $xg
    }

    # ---- met3 columns over the end dummies ----------------------------------
    # left dummy: ga (outer) and s (inner); right dummy: gb (outer), s (inner)
    set xl0 [expr {$X0 + 0.05 + $u2}]
    set xl1 [expr {$xl0 + 2 * $u2 + 0.40}]
    set xrd [expr {$X0 + ($ncols - 1) * $P}]
    set xr0 [expr {$xrd + $Wb - 0.05 - $u2}]
    set xr1 [expr {$xr0 - 2 * $u2 - 0.40}]
    # met2 tracks, each from its column or its outermost stub
    wool::rect m2 [expr {$xl0 - $u2}] [expr {$yGa1 - $v2}] [expr {[lindex $span(ga1) 1] + $v2}] [expr {$yGa1 + $v2}]
    wool::rect m2 [expr {$xl0 - $u2}] [expr {$yGa2 - $v2}] [expr {[lindex $span(ga2) 1] + $v2}] [expr {$yGa2 + $v2}]
    wool::rect m2 [expr {[lindex $span(gb1) 0] - $v2}] [expr {$yGb1 - $v2}] [expr {$xr0 + $u2}] [expr {$yGb1 + $v2}]
    wool::rect m2 [expr {[lindex $span(gb2) 0] - $v2}] [expr {$yGb2 - $v2}] [expr {$xr0 + $u2}] [expr {$yGb2 + $v2}]
    foreach t {s_lo s_hi} {
        set y [set y$t]
        wool::rect m2 [expr {$xl1 - $u2}] [expr {$y - $v2}] [expr {$xr1 + $u2}] [expr {$y + $v2}]
    }
    # da and db run the width of the middle channel, between the s columns'
    # outer edges, so that each is as long as the other
    foreach t {da db} {
        set y [set y$t]
        wool::rect m2 [expr {$xl1 - $u2}] [expr {$y - $v2}] [expr {$xr1 + $u2}] [expr {$y + $v2}]
    }
    # via2 and met3 columns
    foreach {x ya yb} [list $xl0 $yGa1 $yGa2 $xr0 $yGb1 $yGb2 $xl1 $ys_lo $ys_hi $xr1 $ys_lo $ys_hi] {
        wool::rect via2 [expr {$x - $u2}] [expr {$ya - $u2}] [expr {$x + $u2}] [expr {$ya + $u2}]
        wool::rect via2 [expr {$x - $u2}] [expr {$yb - $u2}] [expr {$x + $u2}] [expr {$yb + $u2}]
        wool::rect m3 [expr {$x - $u2}] [expr {$ya - $u2}] [expr {$x + $u2}] [expr {$yb + $u2}]
    }

    # ---- dummies tied to the ring ------------------------------------------
    # A met1 bar over the gate pad and the foot of both contact columns.
    foreach c [list 0 [expr {$ncols - 1}]] {
        set x [expr {$X0 + $c * $P}]
        if {$c == 0} {
            set xa -0.20; set xb [expr {$x + $mx1}]
            set xa2 -0.20; set xb2 [expr {$x + $Wb - $mx0}]
        } else {
            set xa [expr {$x + $mx0}]; set xb [expr {$Xright + 0.20}]
            set xa2 [expr {$x + $Wb - $mx1}]; set xb2 [expr {$Xright + 0.20}]
        }
        wool::rect m1 $xa [expr {$Y1 + $pady0}] $xb [expr {$Y1 + $dy0 + 0.10}]
        wool::rect m1 $xa2 [expr {$Y2 + $Hb - $dy0 - 0.10}] $xb2 [expr {$Y2 + $Hb - $pady0}]
    }

    # ---- well, ring, ports ---------------------------------------------------
    if {$flavour eq "p"} {
        wool::rect nwell 0 0 $Xright $Ytop
    }
    set outer [wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind $ringkind \
        -net $bnet -width $ringw -label 1]

    set xm [expr {$Xright / 2.0}]
    wool::pin da metal2 [expr {$xm - 0.25}] [expr {$yda - $v2}] [expr {$xm + 0.25}] [expr {$yda + $v2}]
    wool::pin db metal2 [expr {$xm - 0.25}] [expr {$ydb - $v2}] [expr {$xm + 0.25}] [expr {$ydb + $v2}]
    set ym [expr {($ys_lo + $ys_hi) / 2.0}]
    wool::pin ga metal3 [expr {$xl0 - $u2}] [expr {$ym - 0.25}] [expr {$xl0 + $u2}] [expr {$ym + 0.25}]
    wool::pin gb metal3 [expr {$xr0 - $u2}] [expr {$ym - 0.25}] [expr {$xr0 + $u2}] [expr {$ym + 0.25}]
    wool::pin s metal3 [expr {$xl1 - $u2}] [expr {$ym - 0.25}] [expr {$xl1 + $u2}] [expr {$ym + 0.25}]
    return $outer
}
