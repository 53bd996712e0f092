# wool_guard_ring: a closed substrate (p+) or n-well (n+) tap ring of tap,
# licon, li, mcon and met1 around a given inner box.  The ring's net is a port.
#
#   wool_guard_ring ?-inner {x0 y0 x1 y1}? ?-kind p|n? ?-net NAME?
#                   ?-width UM? ?-label 0|1?
#
#   -inner  the box the ring encloses, in microns; the ring's inner tap edge
#           lies on it (default {0 0 20 20})
#   -kind   p: p+ tap on the substrate (default); n: n+ tap in an n-well ring
#           (the n-well reaches 0.18 um or more past the tap on both sides,
#           into the inner box too, and is at least 0.84 um wide)
#   -net    the port name of the ring (default "ring")
#   -width  width of the tap band, at least 0.41 um (licon 0.17 um with
#           0.12 um of tap on each side) (default 0.47)
#   -label  1: label the net as a port on met1 (default); 0: leave it to the
#           enclosing cell
# Returns the ring's outer box in microns {x0 y0 x1 y1} (the n-well's edge
# for -kind n).

proc wool_guard_ring {args} {
    set p [wool::params wool_guard_ring {
        inner {0 0 20 20} kind p net ring width 0.47 label 1
    } $args]
    set inner [dict get $p inner]
    if {[llength $inner] != 4} {
        error "wool_guard_ring: parameter 'inner' needs four numbers x0 y0 x1 y1, got '$inner'"
    }
    foreach v $inner n {x0 y0 x1 y1} {
        wool::num wool_guard_ring inner.$n $v
        wool::ongrid wool_guard_ring inner.$n $v
    }
    lassign $inner x0 y0 x1 y1
    if {$x1 - $x0 < 0.6 || $y1 - $y0 < 0.6} {
        error "wool_guard_ring: parameter 'inner' is smaller than 0.6 um on a side"
    }
    set kind [dict get $p kind]
    if {$kind ni {p n}} {
        error "wool_guard_ring: parameter 'kind' must be p or n, got '$kind'"
    }
    set w [wool::range wool_guard_ring width [dict get $p width] 0.41 {} " (licon 0.17 um plus 0.12 um tap each side)"]
    wool::ongrid wool_guard_ring width $w
    set net [dict get $p net]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "wool_guard_ring: parameter 'net' is not a port name: '$net'"
    }
    set lab [dict get $p label]
    if {$lab ni {0 1}} {
        error "wool_guard_ring: parameter 'label' must be 0 or 1, got '$lab'"
    }

    if {$kind eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    # Outer edge of the tap band.
    set X0 [expr {$x0 - $w}]; set Y0 [expr {$y0 - $w}]
    set X1 [expr {$x1 + $w}]; set Y1 [expr {$y1 + $w}]
    # Centre line of the band on each side, and half-widths of each layer.
    set h [expr {$w / 2.0}]
    set hc 0.085 ;# licon / mcon: 0.17 um
    set hl 0.165 ;# li: 0.33 um, 0.08 um over licon
    set hm 0.175 ;# met1: 0.35 um, 0.09 um over mcon
    set cxl [expr {$x0 - $h}]; set cxr [expr {$x1 + $h}]
    set cyb [expr {$y0 - $h}]; set cyt [expr {$y1 + $h}]

    # Tap (diffusion) band: four sides, closed.
    wool::rect $diff $X0 $Y0 $X1 $y0
    wool::rect $diff $X0 $y1 $X1 $Y1
    wool::rect $diff $X0 $y0 $x0 $y1
    wool::rect $diff $x1 $y0 $X1 $y1
    # li and met1 bands, closed.
    foreach {layer hw} [list li $hl m1 $hm] {
        wool::rect $layer [expr {$cxl - $hw}] [expr {$cyb - $hw}] [expr {$cxr + $hw}] [expr {$cyb + $hw}]
        wool::rect $layer [expr {$cxl - $hw}] [expr {$cyt - $hw}] [expr {$cxr + $hw}] [expr {$cyt + $hw}]
        wool::rect $layer [expr {$cxl - $hw}] [expr {$cyb - $hw}] [expr {$cxl + $hw}] [expr {$cyt + $hw}]
        wool::rect $layer [expr {$cxr - $hw}] [expr {$cyb - $hw}] [expr {$cxr + $hw}] [expr {$cyt + $hw}]
    }
    # Contact strips (licon on tap, mcon on li): the vertical sides run the
    # full height, the horizontal sides stop 0.4 um short of them so that no
    # two strips meet (each strip is cut into a clean row of squares).
    set g 0.4
    foreach c [list $cont mcon] {
        wool::rect $c [expr {$cxl - $hc}] [expr {$cyb - $hc}] [expr {$cxl + $hc}] [expr {$cyt + $hc}]
        wool::rect $c [expr {$cxr - $hc}] [expr {$cyb - $hc}] [expr {$cxr + $hc}] [expr {$cyt + $hc}]
        wool::rect $c [expr {$cxl + $hc + $g}] [expr {$cyb - $hc}] [expr {$cxr - $hc - $g}] [expr {$cyb + $hc}]
        wool::rect $c [expr {$cxl + $hc + $g}] [expr {$cyt - $hc}] [expr {$cxr - $hc - $g}] [expr {$cyt + $hc}]
    }
    set outer [list $X0 $Y0 $X1 $Y1]
    if {$kind eq "n"} {
        # The n-well covers the band with at least 0.18 um to spare on each
        # side, and is at least 0.84 um wide (nwell.1).
        set e [expr {max(0.18, 0.005 * ceil((0.84 - $w) / 2.0 / 0.005 - 1e-9))}]
        set N0 [expr {$X0 - $e}]; set M0 [expr {$Y0 - $e}]
        set N1 [expr {$X1 + $e}]; set M1 [expr {$Y1 + $e}]
        set a0 [expr {$x0 + $e}]; set b0 [expr {$y0 + $e}]
        set a1 [expr {$x1 - $e}]; set b1 [expr {$y1 - $e}]
        wool::rect nwell $N0 $M0 $N1 $b0
        wool::rect nwell $N0 $b1 $N1 $M1
        wool::rect nwell $N0 $b0 $a0 $b1
        wool::rect nwell $a1 $b0 $N1 $b1
        set outer [list $N0 $M0 $N1 $M1]
    }
    if {$lab} {
        wool::pin $net metal1 [expr {$cxl - $hm}] [expr {$cyb - $hm}] [expr {$cxl + $hm}] [expr {$cyt + $hm}]
    }
    return $outer
}
