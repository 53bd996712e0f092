# wool_mim_array: an array of MiM unit capacitors (sky130_fd_pr__cap_mim_m3_1)
# in parallel, with a ring of dummy units around the active block.
#
#   wool_mim_array ?-w UM? ?-l UM? ?-rows N? ?-cols N? ?-dummy 0|1?
#                  ?-top NAME? ?-bot NAME?
#
#   -w, -l   size of one unit's MiM cap (the kit generator's w and l), in
#            microns, from 2.00 to 30.0 on the 0.005 um grid (default 10, 10)
#   -rows    active units in each column, at least 1 (default 4)
#   -cols    active units in each row, at least 1 (default 6)
#   -dummy   1: a ring of dummy units of the same size around the active
#            block, both plates tied to the bottom net (default); 0: none
#   -top     port name of the top plates (met4) (default "top")
#   -bot     port name of the bottom plates (met3) (default "bot")
#
# Each unit is drawn by Magic's kit generator, one device per unit: a met3
# bottom plate, the MiM cap, met4 on the cap contact (the top plate), and on
# the unit's right side a via3 strip that brings the bottom plate up to met4
# (the generator draws that strip whatever its bconnect says for one unit).
#
# Wiring, all of it drawn here:
#   - bot: met3 fills every gap between the units, so that all bottom plates
#     form one met3 sheet (this also keeps capm.2b: no two bottom plates stand
#     apart), plus a met3 strip along the left side that carries the bot port.
#   - top: a met4 strap down the middle of each active column joins its top
#     plates; it ends on two met4 buses that run in the row gaps just below
#     and just above the active block, between the via3 strips of the units,
#     and leave the array on the right to a met4 bar that carries the top port.
#   - dummy: met4 joins a dummy's top plate to its own via3 strip, so both of
#     its plates are on bot.
# The row gap is chosen so that a bus of 1 um keeps 0.41 um from the via3
# strips' met4 above and below it (met4 spacing 0.3 um, 0.4 um next to wide
# metal).
#
# Returns the array's bounding box in microns {x0 y0 x1 y1}.

namespace eval wool {
    # Gaps between the units' bounding boxes (met3 edge to met3 edge), in um.
    variable mim_gap_x 0.40
    variable mim_gap_y 1.70
}

proc wool_mim_array {args} {
    set me wool_mim_array
    set p [wool::params $me {
        w 10 l 10 rows 4 cols 6 dummy 1 top top bot bot
    } $args]
    foreach n {w l} {
        set v [wool::range $me $n [dict get $p $n] $wool::mim_min $wool::mim_max \
                   " (kit generator sky130_fd_pr__cap_mim_m3_1)"]
        wool::ongrid $me $n $v
        set $n $v
    }
    set rows [wool::int $me rows [dict get $p rows] 1 64]
    set cols [wool::int $me cols [dict get $p cols] 1 64]
    set dummy [dict get $p dummy]
    if {$dummy ni {0 1}} {
        error "$me: parameter 'dummy' must be 0 or 1, got '$dummy'"
    }
    foreach n {top bot} {
        set v [dict get $p $n]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $v]} {
            error "$me: parameter '$n' is not a port name: '$v'"
        }
        set $n $v
    }
    if {$top eq $bot} {
        error "$me: parameters 'top' and 'bot' name the same net '$top'"
    }

    # Geometry of one unit relative to its bounding box's lower left corner,
    # as the kit generator draws it (bot_surround 0.2, mimcap surround of the
    # contact 0.2, top_surround 0.005, end_spacing 1.2, contact 0.32 with
    # 0.1 um of met3 and 0.08 um of met4 around it).
    set plx0 0.395                   ;# top plate met4
    set plx1 [expr {$w + 0.005}]
    set ply0 0.395
    set ply1 [expr {$l + 0.005}]
    set cmy0 0.06                    ;# via3 strip's met4, bottom and top
    set cmy1 [expr {$l + 0.34}]
    set cmx1 [expr {$w + 1.84}]      ;# its right edge

    set d $dummy
    set nr [expr {$rows + 2 * $d}]
    set nc [expr {$cols + 2 * $d}]
    set params [list w $w l $l nx 1 ny 1 bconnect 1 tconnect 1]

    # Place the units on a regular grid: the first one sets the pitch.
    set gx $wool::mim_gap_x
    set gy $wool::mim_gap_y
    set px 0
    set py 0
    set nact 0
    set ndum 0
    for {set i 0} {$i < $nr} {incr i} {
        for {set j 0} {$j < $nc} {incr j} {
            set x [expr {$j * $px}]
            set y [expr {$i * $py}]
            set active [expr {$i >= $d && $i < $d + $rows && $j >= $d && $j < $d + $cols}]
            set name [expr {$active ? "c_${i}_${j}" : "d_${i}_${j}"}]
            set u [wool::device sky130_fd_pr__cap_mim_m3_1 $name $x $y $params]
            set bw [expr {[lindex $u 3] - [lindex $u 1]}]
            set bh [expr {[lindex $u 4] - [lindex $u 2]}]
            if {$i == 0 && $j == 0} {
                set uw $bw
                set uh $bh
                set px [expr {$uw + $gx}]
                set py [expr {$uh + $gy}]
            } elseif {abs($bw - $uw) > 1e-6 || abs($bh - $uh) > 1e-6} {
                error "$me: the kit generator drew unit $name $bw x $bh um, not $uw x $uh um"
            }
            if {$active} {
                incr nact
            } else {
                # Dummy: its top plate joined to its own via3 strip (bot).
                wool::rect m4 [expr {$x + $plx0}] [expr {$y + $ply0}] \
                    [expr {$x + $cmx1}] [expr {$y + $ply1}]
                incr ndum
            }
        }
    }
    set X1 [expr {($nc - 1) * $px + $uw}]
    set Y1 [expr {($nr - 1) * $py + $uh}]

    # bot: met3 in every gap, one sheet, and a strip on the left for the port.
    for {set j 1} {$j < $nc} {incr j} {
        set x [expr {$j * $px}]
        wool::rect m3 [expr {$x - $gx}] 0 $x $Y1
    }
    for {set i 1} {$i < $nr} {incr i} {
        set y [expr {$i * $py}]
        wool::rect m3 0 [expr {$y - $gy}] $X1 $y
    }
    set sw 1.0
    wool::rect m3 [expr {-$sw}] 0 0 $Y1

    # top: buses in the row gaps below and above the active block.
    set wb 1.0
    set ylo [expr {$d * $py - $gy / 2.0}]
    set yhi [expr {($d + $rows) * $py - $gy / 2.0}]
    set bx0 [expr {$X1 + 0.4}]         ;# the bar, right of the array
    set bx1 [expr {$bx0 + $wb}]
    set ax0 [expr {$d * $px}]          ;# left edge of the first active column
    foreach yc [list $ylo $yhi] {
        wool::rect m4 [expr {$ax0 + $plx0}] [expr {$yc - $wb / 2.0}] $bx1 [expr {$yc + $wb / 2.0}]
    }
    wool::rect m4 $bx0 [expr {$ylo - $wb / 2.0}] $bx1 [expr {$yhi + $wb / 2.0}]
    # Straps down each active column, centred on the top plates.
    set pw [expr {$plx1 - $plx0}]
    set ws [expr {$pw < 2.0 ? $pw : 2.0}]
    for {set j $d} {$j < $d + $cols} {incr j} {
        set xc [expr {$j * $px + ($plx0 + $plx1) / 2.0}]
        set s0 [expr {0.005 * round(($xc - $ws / 2.0) / 0.005)}]
        wool::rect m4 $s0 [expr {$ylo - $wb / 2.0}] [expr {$s0 + $ws}] [expr {$yhi + $wb / 2.0}]
    }

    # Ports: top on the met4 bar, bot on the met3 strip.
    wool::pin $top metal4 $bx0 [expr {$ylo - $wb / 2.0}] $bx1 [expr {$yhi + $wb / 2.0}] 1
    wool::pin $bot metal3 [expr {-$sw}] 0 0 $Y1 2
    puts "$me: $nact active and $ndum dummy units of $w x $l um, pitch [format %.3f $px] x [format %.3f $py] um"

    set by0 [expr {$ylo - $wb / 2.0 < 0 ? $ylo - $wb / 2.0 : 0}]
    set by1 [expr {$yhi + $wb / 2.0 > $Y1 ? $yhi + $wb / 2.0 : $Y1}]
    return [list [expr {-$sw}] $by0 $bx1 $by1]
}
