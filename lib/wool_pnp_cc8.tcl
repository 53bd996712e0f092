# wool_pnp_cc8: the PTAT core's pair of vertical PNPs, 1 : 8 (or 1 : 4), in
# common centroid, of sky130_fd_pr__pnp_05v5_W3p40L3p40 units.
#
#   wool_pnp_cc8 ?-ratio 8|4? ?-dummy 1? ?-c NAME?
#
#   -ratio  8: the centre unit of a 3 x 3 block is the 1x device (emitter e1)
#           and the ring of eight around it the 8x device (emitter e8)
#           (default); 4: only the four edge centres of that ring (north,
#           south, east, west) are the 4x device (still port e8) and its four
#           corners are dummies, so the centroid stays on the centre unit
#   -dummy  1: a ring of 16 dummy units around the 3 x 3 block, 5 x 5 units in
#           all (default and only value: without it the rows of the block
#           would end in active units, and WOOL's rule wants a dummy at both
#           ends of every row)
#   -c      the port name of the collector, which is the p substrate, tied by
#           the guard ring (default c)
#
# Ports: e1, e8 (emitters), b (the bases, the n-wells of all active units),
# c (collector: substrate, guard ring, dummies).
#
# Drawing.  Every unit is one instance of the kit's fixed PNP cell, placed by
# Magic's own generator (magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40),
# on the kit's array pitch of 6.44 um, so that the p+ collector rings of
# neighbouring units abut into one grid.  The unit (6.70 um bounding box) has
# its emitter on met1 (1.825 to 4.875 um from its lower left corner), its
# base n+ ring on li (0.945 to 1.305 um in from the box, all four sides) and
# its collector p+ ring on li (0.13 to 0.625 um in).  Drawn here:
#   - each active unit: an mcon strip on the top side of its base ring under a
#     met1 strip, with a via1 up to the row's met2 base track; a via1 from its
#     emitter met1 up to the row's met2 emitter track of its own device;
#   - each dummy: one met1 sheet over the whole unit with mcon strips on its
#     base ring and its collector ring, so that emitter, base and collector
#     are one net (c);
#   - the guard ring (wool_guard_ring, kind p, net c) with its inner tap edge
#     on the outer edge of the array's collector grid, so the two taps are
#     one: a li and met1 frame joins the ring to the outer dummies;
#   - met2 tracks in each active row: e8 (over the emitters, low), e1 (centre
#     row only, middle), b (over the base strips, high); outside the ring on
#     the left a met1 bar for e8 and one for b, on the right one for e1, each
#     joined to its tracks by via1 and labelled as the port.
# Returns the cell's outer box in microns {x0 y0 x1 y1}.

namespace eval wool_pnp_cc8 {
    variable gencell sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable pitch 6.44   ;# the kit's array step (xstep, ystep)
    variable size  6.70   ;# the unit's bounding box
    variable coll0 0.13   ;# collector tap's outer edge, in from the box
    variable ringw 0.47   ;# guard ring tap band
    # met2 tracks in a row, from the unit's lower edge: {y0 y1}
    variable t_e8  {1.95 2.75}
    variable t_e1  {3.15 3.95}
    variable t_b   {5.33 5.82}
    variable barw  0.60   ;# met1 port bars
}

# Place one more unit: the first call runs the kit generator, later ones copy
# its cell (the same kit cell by reference).
proc wool_pnp_cc8::unit {name x y} {
    variable gencell
    return [wool::device $gencell $name $x $y {nx 1 ny 1}]
}

proc wool_pnp_cc8 {args} {
    set me wool_pnp_cc8
    set p [wool::params $me {ratio 8 dummy 1 c c} $args]
    set ratio [dict get $p ratio]
    if {![string is integer -strict $ratio] || $ratio ni {4 8}} {
        error "$me: parameter 'ratio' must be 8 or 4, got '$ratio'"
    }
    set dummy [dict get $p dummy]
    if {$dummy ne "1"} {
        if {$dummy eq "0"} {
            error "$me: parameter 'dummy' = 0 is refused: the rows of the 3 x 3 block would end in active units (WOOL wants a dummy at both ends of every row); only 1 is allowed"
        }
        error "$me: parameter 'dummy' must be 1, got '$dummy'"
    }
    set c [dict get $p c]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $c]} {
        error "$me: parameter 'c' is not a port name: '$c'"
    }
    if {$c in {e1 e8 b}} {
        error "$me: parameter 'c' = '$c' is the name of another port (e1, e8, b)"
    }

    set P $wool_pnp_cc8::pitch
    set S $wool_pnp_cc8::size
    set k $wool_pnp_cc8::coll0
    # Role of each unit of the 5 x 5: row i, column j from the lower left.
    set nact 0; set ndum 0
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set di [expr {abs($i - 2)}]; set dj [expr {abs($j - 2)}]
            if {$di == 2 || $dj == 2} {
                set role d
            } elseif {$di == 0 && $dj == 0} {
                set role e1
            } elseif {$ratio == 8 || $di + $dj == 1} {
                set role e8
            } else {
                set role d
            }
            set roles($i,$j) $role
            if {$role eq "d"} { incr ndum } else { incr nact }
        }
    }

    # Units.
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set x [expr {$j * $P}]; set y [expr {$i * $P}]
            set u [wool_pnp_cc8::unit q_${i}_${j} $x $y]
            set bw [expr {[lindex $u 3] - [lindex $u 1]}]
            set bh [expr {[lindex $u 4] - [lindex $u 2]}]
            if {abs($bw - $S) > 1e-6 || abs($bh - $S) > 1e-6} {
                error "$me: the kit generator drew unit q_${i}_${j} $bw x $bh um, not $S x $S um"
            }
        }
    }

    # Per unit wiring.
    set nb 0
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set x [expr {$j * $P}]; set y [expr {$i * $P}]
            if {$roles($i,$j) eq "d"} {
                # One met1 sheet: emitter, base ring, collector ring.
                wool::rect m1 [expr {$x + $k}] [expr {$y + $k}] [expr {$x + $S - $k}] [expr {$y + $S - $k}]
                wool::rect mcon [expr {$x + 1.2}] [expr {$y + 5.49}] [expr {$x + 5.5}] [expr {$y + 5.66}]
                wool::rect mcon [expr {$x + 0.8}] [expr {$y + 6.24}] [expr {$x + 5.9}] [expr {$y + 6.41}]
                wool::rect mcon [expr {$x + 1.2}] [expr {$y + 1.04}] [expr {$x + 5.5}] [expr {$y + 1.21}]
                wool::rect mcon [expr {$x + 0.8}] [expr {$y + 0.29}] [expr {$x + 5.9}] [expr {$y + 0.46}]
                continue
            }
            # Base: mcon strip on the top side of the base ring, met1 over it,
            # via1 up to the row's base track.
            wool::rect mcon [expr {$x + 1.2}] [expr {$y + 5.49}] [expr {$x + 5.5}] [expr {$y + 5.66}]
            wool::rect m1 [expr {$x + 1.14}] [expr {$y + 5.42}] [expr {$x + 5.56}] [expr {$y + 5.73}]
            wool::via via1 [expr {$x + 1.3}] [expr {$y + 5.445}] [expr {$x + 5.4}] [expr {$y + 5.705}]
            # Emitter: via1 to its device's track.
            set t [expr {$roles($i,$j) eq "e1" ? $wool_pnp_cc8::t_e1 : $wool_pnp_cc8::t_e8}]
            wool::via via1 [expr {$x + 1.95}] [expr {$y + [lindex $t 0] + 0.05}] \
                [expr {$x + 4.75}] [expr {$y + [lindex $t 1] - 0.05}]
        }
    }

    # Guard ring: inner tap edge on the array's collector grid's outer edge.
    set w $wool_pnp_cc8::ringw
    set A1 [expr {4 * $P + $S - $k}]
    set outer [wool_guard_ring -inner [list $k $k $A1 $A1] -kind p -net $c -width $w -label 1]
    # li and met1 frame joining the ring's bands (centre k - w/2) to the
    # outer units' collector rings (li 0.13 to 0.625 in) and dummy sheets.
    set f0 [expr {$k - $w / 2.0}]
    set f1 [expr {$k + 0.30}]
    set g0 [expr {$A1 - 0.30}]
    set g1 [expr {$A1 + $w / 2.0}]
    foreach l {li m1} {
        wool::rect $l $f0 $f0 $f1 $g1
        wool::rect $l $g0 $f0 $g1 $g1
        wool::rect $l $f0 $f0 $g1 $f1
        wool::rect $l $f0 $g0 $g1 $g1
    }

    # met2 tracks of the active rows 1..3 and the port bars.
    set bw $wool_pnp_cc8::barw
    set ro [lindex $outer 0]               ;# ring's outer edge, left
    set Ro [lindex $outer 2]               ;# and right
    set e8x0 [expr {$ro - 0.4 - $bw}]; set e8x1 [expr {$ro - 0.4}]
    set bx0 [expr {$e8x0 - 0.6 - $bw}]; set bx1 [expr {$e8x0 - 0.6}]
    set e1x0 [expr {$Ro + 0.4}]; set e1x1 [expr {$Ro + 0.4 + $bw}]
    set xend [expr {4 * $P - 0.2}]         ;# tracks end over the last dummy column
    set ylo {}; set yhi {}
    foreach i {1 2 3} {
        set y [expr {$i * $P}]
        lassign $wool_pnp_cc8::t_e8 a b
        set a [expr {$y + $a}]; set b [expr {$y + $b}]
        wool::rect m2 $e8x0 $a $xend $b
        wool::via via1 [expr {$e8x0 + 0.1}] [expr {$a + 0.1}] [expr {$e8x1 - 0.1}] [expr {$b - 0.1}]
        if {$ylo eq {}} { set ylo $a }
        lassign $wool_pnp_cc8::t_b a b
        set a [expr {$y + $a}]; set b [expr {$y + $b}]
        wool::rect m2 $bx0 $a $xend $b
        wool::via via1 [expr {$bx0 + 0.1}] [expr {$a + 0.1}] [expr {$bx1 - 0.1}] [expr {$b - 0.1}]
        set yhi $b
        if {$i == 2} {
            lassign $wool_pnp_cc8::t_e1 a b
            set a [expr {$y + $a}]; set b [expr {$y + $b}]
            wool::rect m2 [expr {2 * $P + 0.8}] $a $e1x1 $b
            wool::via via1 [expr {$e1x0 + 0.1}] [expr {$a + 0.1}] [expr {$e1x1 - 0.1}] [expr {$b - 0.1}]
        }
    }
    wool::rect m1 $e8x0 $ylo $e8x1 $yhi
    wool::rect m1 $bx0 $ylo $bx1 $yhi
    wool::rect m1 $e1x0 $ylo $e1x1 $yhi
    wool::pin e8 metal1 $e8x0 $ylo $e8x1 $yhi 3
    wool::pin e1 metal1 $e1x0 $ylo $e1x1 $yhi 2
    wool::pin b metal1 $bx0 $ylo $bx1 $yhi 4

    set n8 [expr {$nact - 1}]
    puts "$me: ratio 1:$n8, $nact active and $ndum dummy units of $wool_pnp_cc8::gencell, pitch $P um"
    return [list $bx0 [lindex $outer 1] $e1x1 [lindex $outer 3]]
}
