# wool_res_array: a string of equal extra-high-resistance poly resistors
# (sky130_fd_pr__res_xhigh_po) in rows, with dummies, taps and a substrate ring.
#
#   wool_res_array ?-w UM? ?-l UM? ?-units N? ?-per_row N? ?-taps LIST?
#                  ?-sub NAME?
#
#   -w        width of every unit, a kit res_xhigh_po width:
#             0.35 0.69 1.41 2.85 5.73 (default 1.41)
#   -l        length of every unit's body, at least 0.505 um (the kit's 0.50 um
#             draws a body that fails Magic's DRC), on the
#             0.005 um grid (default 21.0: about 31.07 kOhm a unit at 2 kOhm/sq)
#   -units    active units in series, at least 1 (default 32)
#   -per_row  active units in a row, at least 1 (default 8; at most -units)
#   -taps     the unit boundaries brought out as ports, whole numbers from 0
#             (the string's start) to -units (its end), no repeats; port tK
#             is boundary taps[K] (default "every4": every 4 units from 0,
#             and the end, so 0 4 8 ... 32 for 32 units)
#   -sub      the port name of the ring, which ties the substrate and the
#             dummies (default sub)
#
# Drawing.  Every unit is one device of Magic's own kit generator, all of one
# w, l and orientation (bodies vertical), side by side in rows of per_row
# active units with a dummy at each end of every row (a short last row is
# filled with dummies).  The string runs serpentine: in each row a unit that
# is even in the row runs bottom to top, an odd one top to bottom, joined by
# met1 straps at alternate ends; even rows run left to right, odd rows right
# to left, and the row ends meet in the channel between the rows (a met1 link
# straight up when per_row is odd; when it is even, a met2 link from the last
# unit's bottom pad over that unit, then met1 to the next row).  Each tap is a
# met1 tab from its strap, pad or link into the channel next to it, a via1,
# and a met2 track to the left of the ring, where it is labelled tK.  Each
# channel holds, bottom to top: the link's via (inner channels), the taps of
# the row below, the tap on the link, the taps of the row above; every tab
# reaches only its own track, so no two wires of different nets meet.  The
# dummies' pads are tied on met1 to the ring, a p+ tap ring (wool_guard_ring)
# whose net is the sub port, labelled on met1.
# Returns the cell's outer box in microns {x0 y0 x1 y1}.

namespace eval wool_res_array {
    # Layout constants of this primitive, in microns.
    variable gap_min  0.48  ;# least gap between unit bodies (kit res_spacing)
    variable pitch_min 1.20 ;# least column pitch, so tabs and links fit narrow units
    variable side     0.60  ;# dummy body to ring (tap) edge
    variable track    0.80  ;# met2 track pitch in a channel
    variable trackw   0.30  ;# met2 track width
    variable via      0.32  ;# via1 square (and met1 tab width)
    # Pad met1 from the unit's end (y0 y1): the kit generator draws it
    # 0.03 to 2.135 um for the narrow widths, 0.06 to 2.105 um for the wide.
    variable pads {0.35 {0.03 2.135} 0.69 {0.03 2.135} 1.41 {0.03 2.135}
                   2.85 {0.06 2.105} 5.73 {0.06 2.105}}
    variable stub     0.30  ;# met2 beyond the ring's outer edge, for the ports
    variable ringw    0.47  ;# width of the ring's tap band
}

# The kit generator of a width, e.g. 1.41 -> sky130_fd_pr__res_xhigh_po_1p41.
proc wool_res_array::gencell {w} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
}

# Place another instance of an already generated unit cell, bbox lower left
# at (x, y) microns.
proc wool_res_array::place {cell inst x y} {
    wool::setbox $x $y $x $y
    getcell $cell
    identify $inst
    select clear
}

proc wool_res_array {args} {
    set me wool_res_array
    set p [wool::params $me {
        w 1.41 l 21.0 units 32 per_row 8 taps every4 sub sub
    } $args]

    # ---- parameter checks ----------------------------------------------
    set w [wool::num $me w [dict get $p w]]
    set wok 0
    foreach kw $wool::xhigh_widths {
        if {abs($w - $kw) < 1e-9} { set wok 1; set w $kw }
    }
    if {!$wok} {
        error "$me: parameter 'w' = $w is not a kit res_xhigh_po width (one of [join $wool::xhigh_widths {, }])"
    }
    # The kit's least length is 0.50 um, but Magic's generator then draws a
    # 0.34 um wide body that its own DRC flags (P+ poly.1a): the least
    # length drawn clean is 0.505 um.
    set l [wool::range $me l [dict get $p l] 0.505 {} " (the kit's 0.50 um draws a body that fails P+ poly.1a)"]
    wool::ongrid $me l $l
    set units [wool::int $me units [dict get $p units] 1]
    set per_row [wool::int $me per_row [dict get $p per_row] 1]
    if {$per_row > $units} { set per_row $units }
    set taps [dict get $p taps]
    if {$taps eq "every4"} {
        # the default: every 4 units from the start, and the end
        set taps {}
        for {set b 0} {$b < $units} {incr b 4} { lappend taps $b }
        lappend taps $units
    }
    if {[catch {llength $taps}]} {
        error "$me: parameter 'taps' is not a list of whole numbers: '$taps'"
    }
    set seen {}
    foreach b $taps {
        wool::int $me taps $b 0 $units
        set b [expr {int($b)}]
        if {$b in $seen} {
            error "$me: parameter 'taps' names boundary $b twice"
        }
        lappend seen $b
    }
    set taps $seen
    set sub [dict get $p sub]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $sub]} {
        error "$me: parameter 'sub' is not a port name: '$sub'"
    }
    if {[regexp {^t[0-9]+$} $sub]} {
        error "$me: parameter 'sub' = '$sub' clashes with the tap ports t0, t1, ..."
    }

    set gap_min   $wool_res_array::gap_min
    set pitch_min $wool_res_array::pitch_min
    set side      $wool_res_array::side
    set trk       $wool_res_array::track
    set tw2       [expr {$wool_res_array::trackw / 2.0}]
    set v2        [expr {$wool_res_array::via / 2.0}]
    lassign [dict get $wool_res_array::pads $w] pady0 pady1
    set stub      $wool_res_array::stub
    set ringw     $wool_res_array::ringw

    # ---- geometry ------------------------------------------------------
    # Column pitch, on the 0.005 um grid.
    set P [expr {max($w + $gap_min, $pitch_min)}]
    set P [expr {round($P / 0.005) * 0.005}]
    set nrows [expr {($units + $per_row - 1) / $per_row}]
    set ncols [expr {$per_row + 2}]
    set even_row_len [expr {$per_row % 2 == 0}]

    # Column of string unit k (active columns 1..per_row; 0 and per_row+1
    # are the end dummies).
    set colof {}
    for {set k 0} {$k < $units} {incr k} {
        set r [expr {$k / $per_row}]
        set j [expr {$k % $per_row}]
        if {$r % 2 == 0} { lappend colof [expr {1 + $j}] } else { lappend colof [expr {$per_row - $j}] }
    }

    # Sort the taps into channels.  Channel c lies below row c (channel
    # nrows above the last row).  Groups: lo (tabs up from row c-1), link,
    # hi (tabs down from row c).  Each entry: {port position}, the position
    # in column units (x.5 for a strap).
    for {set c 0} {$c <= $nrows} {incr c} {
        set ch($c,lo) {}; set ch($c,link) {}; set ch($c,hi) {}
    }
    set K 0
    foreach b $taps {
        set port t$K
        incr K
        if {$b == 0} {
            lappend ch(0,hi) [list $port [lindex $colof 0]]
        } elseif {$b == $units} {
            set k [expr {$units - 1}]
            set r [expr {$k / $per_row}]
            set j [expr {$k % $per_row}]
            if {$j % 2 == 0} {
                lappend ch([expr {$r + 1}],lo) [list $port [lindex $colof $k]]
            } else {
                lappend ch($r,hi) [list $port [lindex $colof $k]]
            }
        } elseif {$b % $per_row == 0} {
            set r [expr {$b / $per_row - 1}]
            lappend ch([expr {$r + 1}],link) [list $port [lindex $colof [expr {$b - 1}]]]
        } else {
            set k [expr {$b - 1}]
            set r [expr {$k / $per_row}]
            set j [expr {$k % $per_row}]
            set pos [expr {([lindex $colof $k] + [lindex $colof $b]) / 2.0}]
            if {$j % 2 == 0} {
                lappend ch([expr {$r + 1}],lo) [list $port $pos]
            } else {
                lappend ch($r,hi) [list $port $pos]
            }
        }
    }

    # Place the first unit to learn its height, at the origin for now.
    set gc [wool_res_array::gencell $w]
    set first [wool::device $gc R0 0 0 [list w $w l $l m 1 nx 1 guard 0]]
    set H [expr {[lindex $first 4] - [lindex $first 2]}]
    # The cell that the generator drew: all other units are instances of it.
    set cell {}
    foreach c [cellname list children [cellname list self]] {
        if {[string match ${gc}_* $c]} { set cell $c }
    }
    if {$cell eq {}} {
        error "$me: the kit generator $gc drew no cell"
    }

    # Vertical plan: channel heights, rows' lower edges, track centres.
    # Channel 0 starts at y = 0 (the ring's inner edge).
    set y 0.0
    for {set c 0} {$c <= $nrows} {incr c} {
        set ybot($c) $y
        if {$c == 0 || $c == $nrows} {
            set first_t [expr {$y + 0.40}]
        } else {
            set first_t [expr {$y + 0.35 + $trk}]
        }
        set n [expr {[llength $ch($c,lo)] + [llength $ch($c,link)] + [llength $ch($c,hi)]}]
        set i 0
        foreach g {lo link hi} {
            set ty($c,$g) {}
            foreach e $ch($c,$g) {
                lappend ty($c,$g) [expr {$first_t + $i * $trk}]
                incr i
            }
        }
        if {$n == 0} {
            set ytop [expr {$y + 0.80}]
        } else {
            set ytop [expr {max($y + 0.80, $first_t + ($n - 1) * $trk + 0.45)}]
        }
        set ytop [expr {round($ytop / 0.005) * 0.005}]
        set ytopc($c) $ytop
        if {$c < $nrows} {
            set rowy($c) $ytop
            set y [expr {$ytop + $H}]
        }
    }
    set Ytop $ytopc($nrows)

    # Horizontal plan: the ring's inner edge at x = 0.
    set X0 $side
    set Xright [expr {$X0 + ($ncols - 1) * $P + $w + $side}]

    # ---- devices -------------------------------------------------------
    # Active units, by string order; dummies fill the rest of every row.
    set used {}
    for {set k 0} {$k < $units} {incr k} {
        set r [expr {$k / $per_row}]
        set c [lindex $colof $k]
        set x [expr {$X0 + $c * $P}]
        if {$k == 0} {
            wool::moveto R0 $x $rowy($r)
        } else {
            wool_res_array::place $cell R$k $x $rowy($r)
        }
        dict set used $r,$c 1
    }
    set nd 0
    for {set r 0} {$r < $nrows} {incr r} {
        set dcols($r) {}
        for {set c 0} {$c < $ncols} {incr c} {
            if {[dict exists $used $r,$c]} continue
            wool_res_array::place $cell D$nd [expr {$X0 + $c * $P}] $rowy($r)
            incr nd
            lappend dcols($r) $c
        }
    }

    # Centre of column 0; column position pos (x.5 for a strap) lies at
    # xc0 + pos * P.
    set xc0 [expr {$X0 + $w / 2.0}]

    # ---- straps inside the rows ----------------------------------------
    for {set k 0} {$k + 1 < $units} {incr k} {
        set r [expr {$k / $per_row}]
        set j [expr {$k % $per_row}]
        if {($k + 1) / $per_row != $r} continue
        set xa [expr {$xc0 + [lindex $colof $k] * $P}]
        set xb [expr {$xc0 + [lindex $colof [expr {$k + 1}]] * $P}]
        if {$xa > $xb} { lassign [list $xb $xa] xa xb }
        if {$j % 2 == 0} {
            set ya [expr {$rowy($r) + $H - $pady1}]; set yb [expr {$rowy($r) + $H - $pady0}]
        } else {
            set ya [expr {$rowy($r) + $pady0}]; set yb [expr {$rowy($r) + $pady1}]
        }
        wool::rect m1 $xa $ya $xb $yb
    }

    # ---- links between rows ----------------------------------------------
    for {set r 0} {$r + 1 < $nrows} {incr r} {
        set k [expr {($r + 1) * $per_row - 1}]
        set xc [expr {$xc0 + [lindex $colof $k] * $P}]
        set c [expr {$r + 1}]
        set rtop [expr {$rowy($r) + $H}]
        set ntop [expr {$rowy($c) + $pady0 + 0.40}]
        if {$even_row_len} {
            # met2 from the bottom pad of the row's last unit, over it, to a
            # via in the channel; met1 from there to the next row's pad.
            set yv [expr {$ybot($c) + 0.35}]
            set ypad [expr {$rowy($r) + $pady0 + 0.40}]
            wool::rect via1 [expr {$xc - $v2}] [expr {$ypad - $v2}] [expr {$xc + $v2}] [expr {$ypad + $v2}]
            wool::rect m2 [expr {$xc - $v2}] [expr {$ypad - $v2}] [expr {$xc + $v2}] [expr {$yv + $v2}]
            wool::rect via1 [expr {$xc - $v2}] [expr {$yv - $v2}] [expr {$xc + $v2}] [expr {$yv + $v2}]
            wool::rect m1 [expr {$xc - $v2}] [expr {$yv - $v2}] [expr {$xc + $v2}] $ntop
        } else {
            wool::rect m1 [expr {$xc - $v2}] [expr {$rtop - $pady0 - 0.40}] [expr {$xc + $v2}] $ntop
        }
    }

    # ---- taps: tabs, vias, tracks, ports ---------------------------------
    set Xport0 [expr {-$ringw - $stub}]
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach g {lo link hi} {
            foreach e $ch($c,$g) yt $ty($c,$g) {
                lassign $e port pos
                set xc [expr {$xc0 + $pos * $P}]
                switch $g {
                    lo {
                        # from the row below's top pads up to the track
                        set r [expr {$c - 1}]
                        set ya [expr {$rowy($r) + $H - $pady1 + 0.40}]
                        wool::rect m1 [expr {$xc - $v2}] $ya [expr {$xc + $v2}] [expr {$yt + $v2}]
                    }
                    hi {
                        # from the row above's bottom pads down to the track
                        set yb [expr {$rowy($c) + $pady1 - 0.40}]
                        wool::rect m1 [expr {$xc - $v2}] [expr {$yt - $v2}] [expr {$xc + $v2}] $yb
                    }
                    link {
                        # the link's met1 already crosses the track
                    }
                }
                wool::rect via1 [expr {$xc - $v2}] [expr {$yt - $v2}] [expr {$xc + $v2}] [expr {$yt + $v2}]
                wool::rect m2 $Xport0 [expr {$yt - $tw2}] [expr {$xc + $v2}] [expr {$yt + $tw2}]
                set pin($port) [list $Xport0 [expr {$yt - $tw2}] [expr {$Xport0 + 0.50}] [expr {$yt + $tw2}]]
            }
        }
    }

    # ---- dummies tied to the ring -----------------------------------------
    # Each row's dummies are in a block at each end (a short row's filler
    # joins one of them); met1 bars over their pads run to the ring.
    for {set r 0} {$r < $nrows} {incr r} {
        set lo {}; set hi {}; set next 0
        foreach c $dcols($r) {
            if {$c == $next} { lappend lo $c; incr next } else { lappend hi $c }
        }
        foreach yr [list [list $pady0 $pady1] [list [expr {$H - $pady1}] [expr {$H - $pady0}]]] {
            set ya [expr {$rowy($r) + [lindex $yr 0]}]
            set yb [expr {$rowy($r) + [lindex $yr 1]}]
            if {[llength $lo]} {
                set xe [expr {$xc0 + [lindex $lo end] * $P}]
                wool::rect m1 -0.20 $ya $xe $yb
            }
            if {[llength $hi]} {
                set xs [expr {$xc0 + [lindex $hi 0] * $P}]
                wool::rect m1 $xs $ya [expr {$Xright + 0.20}] $yb
            }
        }
    }

    # ---- ports and ring ------------------------------------------------------
    for {set K 0} {$K < [llength $taps]} {incr K} {
        wool::pin t$K metal2 {*}$pin(t$K)
    }
    set outer [wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind p -net $sub \
        -width $ringw -label 1]
    lassign $outer ox0 oy0 ox1 oy1
    return [list [expr {min($ox0, $Xport0)}] $oy0 $ox1 $oy1]
}
