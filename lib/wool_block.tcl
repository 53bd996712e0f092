# Placer and router of the blocks built from WOOL's primitives.

namespace eval wool_block {
    # LAYOUT CONSTANTS (um)
    variable pitch 1.0               ;# buses, drops and trunks
    variable wire  0.5
    variable via   0.40              ;# via1, via2 and via3 squares of a stack
    variable pad   0.50              ;# their metal pads
    variable gap   2.0               ;# between blocks
    variable ring  0.47
    variable trunk 0.5               ;# met2 trunks of wool_block::twin
    variable bus   0.8               ;# drops and trunks of wool_block::tiers
    variable lane  0.7               ;# its buses, 0.3 um wide
    variable space 1.3               ;# and its blocks, n-well to n-well
    variable edge  1.0               ;# and its ring's inner edge
}

# ---- drawing helpers ---------------------------------------------------------

# A via stack from metal FROM (1, 2 or 3) up to met4, centred at (x, y).
proc wool_block::stack {from x y} {
    set h [expr {$wool_block::via / 2.0}]
    set p [expr {$wool_block::pad / 2.0}]
    for {set m $from} {$m <= 4} {incr m} {
        wool::rect m$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set m $from} {$m < 4} {incr m} {
        wool::rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# A wire of LAYER along x (y fixed) or along y (x fixed), wool_block::wire wide.
proc wool_block::hwire {layer x0 x1 y} {
    set h [expr {$wool_block::wire / 2.0}]
    wool::rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}
proc wool_block::vwire {layer x y0 y1} {
    set h [expr {$wool_block::wire / 2.0}]
    wool::rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# The box of a label of the edit cell in um, {} if there is none.
proc wool_block::labelbox {name} {
    if {[catch {findlabel $name}]} { return {} }
    set b [magic::box values]
    set um {}
    foreach v $b { lappend um [expr {$v * 0.005}] }
    return $um
}

# Draw a block into a cell of its own and come back to the edit cell.
# Returns the cell's box in um.
proc wool_block::sub {cell script} {
    set top [cellname list self]
    load $cell -silent
    uplevel 1 $script
    set bb [wool::bbox]
    load $top -silent
    return $bb
}

# ---- single devices ----------------------------------------------------------

# The n-well of a PMOS row and the guard ring of net BODY round the box
# 0 0 XRIGHT YTOP; returns the ring's outer box.
proc wool_block::wellring {model body Xright Ytop} {
    set kind p
    if {[string match p* $model]} {
        wool::rect nwell 0 0 $Xright $Ytop
        set kind n
    }
    return [wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind $kind -net $body \
        -width $wool_block::ring -label 0]
}

# One row of single devices of one kind, a dummy at each end, in a guard
# ring of net BODY.  DEVICES: {name drain gate source ...}.  Drains and
# sources go down to tracks below the row, gates up to tracks above it; the
# body's track is tied to the ring.  LAYER is the tracks' metal: m3 (the
# tracks run out over the ring) or m1 (each track leaves the ring on a met2
# jumper and ends on a met1 pad left of it).  TIGHT 1 draws an m1 row with
# half the room at its ends, 0.4 um margins at its tracks and its pads 0.8
# um out.  Returns {box pins}, each pin {net x0 y0 x1 y1}: a track's left
# end on LAYER.
proc wool_block::devrow {model w l body devices {layer m3} {tight 0}} {
    set gen sky130_fd_pr__$model
    lassign [wool_mirror::unit wool_block $gen $model $w $l] cell geo
    dict with geo {}

    set margin [expr {$layer eq "m1" ? ($tight ? 0.4 : 0.6) : 1.0}]
    set track $wool_block::pitch
    set half [expr {$wool_block::wire / 2.0}]
    set width [expr {$dx1 - $dx0}]
    set column [expr {$width + 0.6}]
    set left [expr {($sx0 + $sx1) / 2.0 - $dx0}]
    set right [expr {$width - $left}]
    set gate [expr {($gx0 + $gx1) / 2.0 - $dx0}]

    # NETS OF THE TWO CHANNELS, THE BODY FIRST
    set low [list $body]
    set high {}
    foreach {name d g s} $devices {
        foreach n [list $d $s] { if {$n ni $low} { lappend low $n } }
        if {$g ni $high} { lappend high $g }
    }

    # On met1 the body's track stands between the signal tracks of each
    # channel, so that two nets of a differential pair never run side by side.
    set quiet {}
    if {$layer eq "m1"} {
        set k [expr {[llength $low] / 2}]
        set low [linsert [lrange $low 1 end] $k $body]
        if {[llength $high] > 1} {
            set k [expr {[llength $high] / 2}]
            set high [linsert $high $k ${body}_gate]
            lappend quiet ${body}_gate
        }
    }

    # VERTICAL PLAN, Y = 0 AT THE RING'S INNER BOTTOM EDGE
    set i 0
    foreach n $low { set ylow($n) [expr {$margin + $i * $track}]; incr i }
    set yM [expr {$margin + ($i - 1) * $track + $half + $margin}]
    set yg0 [expr {$yM + $gy0 - $dy0}]
    set yg1 [expr {max($yM + $gy1 - $dy0, $yg0 + 0.38)}]
    set i 0
    foreach n $high { set yhigh($n) [expr {$yg1 + $margin + $half + $i * $track}]; incr i }
    set Ytop [expr {$yg1 + $margin + ($i - 1) * $track + 2 * $half + $margin}]
    set Ytop [expr {0.005 * round($Ytop / 0.005)}]

    # DEVICES, COLUMN 0 AND THE LAST ARE THE DUMMIES
    set n [expr {[llength $devices] / 4}]
    set ncol [expr {$n + 2}]
    set X0 [expr {$tight ? 0.5 : 1.0}]
    set Xright [expr {$X0 + ($ncol - 1) * $column + $width + $X0}]
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$X0 + $c * $column - $dx0}]
        if {$c == 0} {
            wool::moveto U_0 $x [expr {$yM - $dy0}]
        } else {
            wool_mirror::place $cell D_$c $x [expr {$yM - $dy0}]
        }
    }

    # DRAINS (LEFT STRIP) AND SOURCES (RIGHT STRIP) DOWN, GATES UP
    set xend 0
    set c 0
    foreach {name d g s} $devices {
        incr c
        set xd [expr {$X0 + $c * $column}]
        foreach {xs net} [list [expr {$xd + $left}] $d [expr {$xd + $right}] $s] {
            wool_mirror::via1 $xs $yM {}
            wool_block::strap $layer $xs $yM [expr {$yM + $wool_mirror::v1y}] $ylow($net)
            set reach(low,$net) $xs
        }
        # the gate contact's met1 is lower than a via1: a pad grows it upward
        set xg [expr {$xd + $gate}]
        set yv [expr {$yg0 + 0.19}]
        wool::rect m1 [expr {$xg - 0.22}] $yg0 [expr {$xg + 0.22}] [expr {$yg0 + 0.38}]
        wool::rect via1 [expr {$xg - 0.13}] [expr {$yv - 0.13}] [expr {$xg + 0.13}] [expr {$yv + 0.13}]
        wool_block::strap $layer $xg [expr {$yv - 0.19}] [expr {$yv + 0.19}] $yhigh($g)
        set reach(high,$g) $xg
        set xend [expr {$xd + $right + 0.3}]
    }

    # DUMMIES: A MET1 PLATE FROM THE RING OVER STRIPS AND GATE CONTACT
    set cr [expr {$ncol - 1}]
    set ytp [expr {$yg1 + 0.10}]
    wool::rect m1 -0.20 $yM [expr {$X0 + $width - ($sx0 - $dx0)}] $ytp
    wool::rect m1 [expr {$X0 + $cr * $column + ($sx0 - $dx0)}] $yM [expr {$Xright + 0.20}] $ytp

    # WELL AND RING
    lassign [wool_block::wellring $model $body $Xright $Ytop] ox0 oy0 ox1 oy1

    # BODY TRACK TIED TO THE RING'S LEFT SIDE
    set xr [expr {-$wool_block::ring / 2.0}]
    if {$layer eq "m1"} {
        wool::rect m1 $xr [expr {$ylow($body) - $half}] 0.5 [expr {$ylow($body) + $half}]
    } else {
        set h [expr {$wool_block::via / 2.0}]
        set p [expr {$wool_block::pad / 2.0}]
        foreach m {m1 m2} { wool::rect $m [expr {$xr - $p}] [expr {$ylow($body) - $p}] [expr {$xr + $p}] [expr {$ylow($body) + $p}] }
        foreach v {via1 via2} { wool::rect $v [expr {$xr - $h}] [expr {$ylow($body) - $h}] [expr {$xr + $h}] [expr {$ylow($body) + $h}] }
    }

    # TRACKS
    set pins {}
    if {$layer eq "m1"} {
        set Xp0 [expr {$ox0 - ($tight ? 0.8 : 1.0)}]
        foreach {array nets} [list ylow $low yhigh $high] {
            foreach net $nets {
                set y [set ${array}($net)]
                if {$net eq $body || $net in $quiet} {
                    wool::rect m1 $xr [expr {$y - $half}] $xend [expr {$y + $half}]
                    continue
                }
                # a signal track ends at its last terminal
                set tip [expr {$array eq "ylow" ? "low" : "high"}]
                wool::rect m1 0.3 [expr {$y - $half}] [expr {$reach($tip,$net) + 0.2}] [expr {$y + $half}]
                wool_block::jumper $Xp0 0.55 $y
                lappend pins [list $net $Xp0 [expr {$y - $half}] [expr {$Xp0 + 0.5}] [expr {$y + $half}]]
            }
        }
        # the body's own pad, on the ring's met1
        lappend pins [list $body [expr {$Xp0}] [expr {$ylow($body) - $half}] [expr {$Xp0 + 0.5}] [expr {$ylow($body) + $half}]]
        wool::rect m1 $Xp0 [expr {$ylow($body) - $half}] $xr [expr {$ylow($body) + $half}]
    } else {
        set Xp0 [expr {$ox0 - 0.6}]
        foreach {array nets} [list ylow $low yhigh $high] {
            foreach net $nets {
                set y [set ${array}($net)]
                wool::rect m3 $Xp0 [expr {$y - $half}] $xend [expr {$y + $half}]
                lappend pins [list $net $Xp0 [expr {$y - $half}] [expr {$Xp0 + 0.5}] [expr {$y + $half}]]
            }
        }
    }
    puts "wool_block: row of $model w $w l $l: [join [lmap {a b c d} $devices {set a}] { }]"
    return [list [list $Xp0 $oy0 $ox1 $oy1] $pins]
}

# A met2 strap at x from a strip's via (y0 to y1) to a track at yt, and the
# via onto the track: via2 on a met3 track, via1 on a met1 track.
proc wool_block::strap {layer x y0 y1 yt} {
    if {$layer ne "m1"} {
        wool_mirror::totrack $x $y0 $y1 $yt
        return
    }
    set hw [expr {$wool_mirror::m2w / 2.0}]
    wool::rect m2 [expr {$x - $hw}] [expr {min($y0, $yt - 0.16)}] [expr {$x + $hw}] [expr {max($y1, $yt + 0.16)}]
    wool::rect via1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
}

# A met1 track at y leaves a ring on met2: a via1 at x1 inside, met2 over
# the ring, and a via1 onto a met1 pad at x0 outside.
proc wool_block::jumper {x0 x1 y} {
    wool::rect via1 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x1 + 0.16}] [expr {$y + 0.13}]
    wool::rect m2 [expr {$x0 + 0.09}] [expr {$y - 0.2}] [expr {$x1 + 0.16}] [expr {$y + 0.2}]
    wool::rect via1 [expr {$x0 + 0.09}] [expr {$y - 0.13}] [expr {$x0 + 0.41}] [expr {$y + 0.13}]
    wool::rect m1 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.5}] [expr {$y + 0.2}]
}

# ---- blocks --------------------------------------------------------------------
# A block is a dict: cell, bb (its box in its own um), esc (escapes, each in
# the block's own um) and left (um kept free on its left for drops).
# Escapes:
#   left3 NET x0 y0 x1 y1    a met3 track's left end
#   left2 NET x0 y0 x1 y1    a met2 track's left end
#   at NET M x y             a stack from metal M at (x, y)
#   end NET M x ylo yhi      the same at ylo or yhi, the end facing the channel
# (M 4: the met4 is there already, no stack).

# The tie of a mirror's ring to its source track s, in the cell being drawn.
proc wool_block::ringtie {} {
    set ys [wool_block::labelbox s]
    set ys [expr {([lindex $ys 1] + [lindex $ys 3]) / 2.0}]
    set xr [expr {-$wool_mirror::ringw / 2.0}]
    set h [expr {$wool_block::via / 2.0}]
    set p [expr {$wool_block::pad / 2.0}]
    foreach m {m1 m2} { wool::rect $m [expr {$xr - $p}] [expr {$ys - $p}] [expr {$xr + $p}] [expr {$ys + $p}] }
    foreach v {via1 via2} { wool::rect $v [expr {$xr - $h}] [expr {$ys - $h}] [expr {$xr + $h}] [expr {$ys + $h}] }
}

# A mirror and the tie of its ring to its source track.  MAP: port net ...
proc wool_block::mirror {cell args map} {
    set bb [wool_block::sub $cell {
        wool_mirror {*}$args
        wool_block::ringtie
        set esc {}
        foreach {port net} $map {
            set b [wool_block::labelbox $port]
            if {$b eq {}} { error "wool_block: $cell has no port $port" }
            lappend esc [list left3 $net {*}$b]
        }
    }]
    return [dict create cell $cell bb $bb esc $esc left [wool_block::reserve $esc]]
}

proc wool_block::reserve {esc} {
    set n 0
    foreach e $esc { if {[string match left* [lindex $e 0]]} { incr n } }
    return [expr {$n * $wool_block::pitch + 0.5}]
}

proc wool_block::diffpair {cell args map} {
    set bb [wool_block::sub $cell {
        lassign [wool_diffpair_cc {*}$args] ox0 oy0 ox1 oy1
        foreach port {ga gb da db} {
            set b [wool_block::labelbox $port]
            set c($port) [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                               [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
        }
        lassign $c(da) xm yda
        set ydb [lindex $c(db) 1]
        set ys [expr {$yda - $wool_diffpair_cc::mpitch}]
        # the ring's escape, right of db's; in a narrow pair that spot is on
        # the right s column (the gb column less 0.8 um), so it goes between
        # da's and s's instead
        set xb [expr {$xm + 4.0}]
        if {$xb + 0.55 > [lindex $c(gb) 0] - 1.0} { set xb [expr {$xm - 1.0}] }
        set esc [list \
            [list at [dict get $map ga] 3 {*}$c(ga)] \
            [list at [dict get $map gb] 3 {*}$c(gb)] \
            [list at [dict get $map s] 2 $xm $ys] \
            [list at [dict get $map da] 2 [expr {$xm - 2.0}] $yda] \
            [list at [dict get $map db] 2 [expr {$xm + 2.0}] $ydb] \
            [list end [dict get $map b] 1 $xb [expr {$oy0 + 0.235}] [expr {$oy1 - 0.235}]]]
    }]
    return [dict create cell $cell bb $bb esc $esc left 0]
}

# A pair whose tracks leave on the left: each port's met2 track runs on
# over the ring to a via1 and a met1 pad, and the ring's met1 reaches out to
# a pad of the body's net.  REACH fixed runs each extension to x = 4 um,
# past the left end of every track; REACH track runs it from its own
# track's left end, which lies far in for gb.  Returns {bb esc}.
proc wool_block::pairwires {cell args map reach} {
    set bb [wool_block::sub $cell {
        lassign [wool_diffpair_cc {*}$args] ox0 oy0 ox1 oy1
        set edge $wool_diffpair_cc::edge
        set gp $wool_diffpair_cc::gpitch
        lassign [wool_block::labelbox da] - y0 - y1
        set yda [expr {($y0 + $y1) / 2.0}]
        lassign [wool_block::labelbox db] - y0 - y1
        set ydb [expr {($y0 + $y1) / 2.0}]
        # the pair is its own image under a half turn, which takes the
        # bottom ga track onto the top gb track
        set yga [expr {$edge + $gp}]
        set y [dict create \
            ga $yga \
            gb [expr {$yda + $ydb - $yga}] \
            da $yda db $ydb \
            s [expr {$yda - $wool_diffpair_cc::mpitch}]]
        set x0 [expr {$ox0 - 1.0}]
        set esc {}
        foreach port {ga s da db gb} {
            set yc [dict get $y $port]
            set xend 4.0
            if {$reach eq "track"} {
                set track [wool_mirror::paintbox metal2 [list 0 [expr {$yc - 0.01}] $ox1 [expr {$yc + 0.01}]]]
                if {$track eq {}} { error "wool_block: $cell has no met2 track of $port at y $yc" }
                set xend [expr {[lindex $track 0] + 0.3}]
            }
            wool::rect m2 [expr {$x0 + 0.09}] [expr {$yc - 0.16}] $xend [expr {$yc + 0.16}]
            wool::rect via1 [expr {$x0 + 0.09}] [expr {$yc - 0.13}] [expr {$x0 + 0.41}] [expr {$yc + 0.13}]
            wool::rect m1 $x0 [expr {$yc - 0.2}] [expr {$x0 + 0.5}] [expr {$yc + 0.2}]
            lappend esc [list left1 [dict get $map $port] $x0 [expr {$yc - 0.2}] [expr {$x0 + 0.5}] [expr {$yc + 0.2}]]
        }
        set yb [expr {([dict get $y ga] + [dict get $y s]) / 2.0}]
        wool::rect m1 $x0 [expr {$yb - 0.2}] [expr {-$wool_diffpair_cc::ringw / 2.0}] [expr {$yb + 0.2}]
        lappend esc [list left1 [dict get $map b] $x0 [expr {$yb - 0.2}] [expr {$x0 + 0.5}] [expr {$yb + 0.2}]]
    }]
    return [list $bb $esc]
}

proc wool_block::pairleft {cell args map} {
    lassign [wool_block::pairwires $cell $args $map fixed] bb esc
    return [dict create cell $cell bb $bb esc $esc left 0]
}

proc wool_block::resistor {cell args map} {
    set bb [wool_block::sub $cell {
        lassign [wool_res_array {*}$args] ox0 oy0 ox1 oy1
        set esc {}
        foreach {port net} $map {
            if {$port eq "sub"} {
                lappend esc [list end $net 1 [expr {($ox1 - 0.47) / 2.0}] [expr {$oy0 + 0.235}] [expr {$oy1 - 0.235}]]
            } else {
                lappend esc [list left2 $net {*}[wool_block::labelbox $port]]
            }
        }
    }]
    return [dict create cell $cell bb $bb esc $esc left [expr {[wool_block::reserve $esc] + 0.5}]]
}

proc wool_block::pnp {cell map} {
    set bb [wool_block::sub $cell {
        lassign [wool_pnp_cc8 -c [dict get $map c]] ox0 oy0 ox1 oy1
        set P $wool_pnp_cc8::pitch
        set k $wool_pnp_cc8::coll0
        set esc {}
        # between row 1's emitter and base tracks, clear of all met2
        set y [expr {$P + 4.0}]
        foreach port {e1 e8 b} {
            set b [wool_block::labelbox $port]
            lappend esc [list at [dict get $map $port] 1 [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] $y]
        }
        set a1 [expr {4 * $P + $wool_pnp_cc8::size - $k}]
        lappend esc [list end [dict get $map c] 1 [expr {$a1 / 2.0}] \
            [expr {$k - $wool_pnp_cc8::ringw / 2.0}] [expr {$a1 + $wool_pnp_cc8::ringw / 2.0}]]
    }]
    return [dict create cell $cell bb $bb esc $esc left 0]
}

proc wool_block::mim {cell args} {
    set bb [wool_block::sub $cell {
        wool_mim_array {*}$args
        set top [dict get $args -top]
        set bot [dict get $args -bot]
        lassign [wool_block::labelbox $top] tx0 ty0 tx1 ty1
        lassign [wool_block::labelbox $bot] bx0 by0 bx1 by1
        set esc [list \
            [list end $top 4 [expr {($tx0 + $tx1) / 2.0}] $ty0 $ty1] \
            [list end $bot 3 [expr {($bx0 + $bx1) / 2.0}] [expr {$by0 + 0.4}] [expr {$by1 - 0.4}]]]
    }]
    return [dict create cell $cell bb $bb esc $esc left 0]
}

proc wool_block::singlerow {cell model w l devices {layer m3}} {
    set body [expr {[string match p* $model] ? "vdd" : "vss"}]
    set bb [wool_block::sub $cell {
        lassign [wool_block::devrow $model $w $l $body $devices $layer] box pins
        set kind [expr {$layer eq "m1" ? "left1" : "left3"}]
        set esc {}
        foreach p $pins { lappend esc [list $kind {*}$p] }
    }]
    return [dict create cell $cell bb $bb esc $esc left [wool_block::reserve $esc]]
}

# ---- assembly ------------------------------------------------------------------

# An instance of block CELL, named without the prefix ME_, its box's lower
# left at (x, y).
proc wool_block::put {me cell x y} {
    set inst [string map [list ${me}_ {}] $cell]
    wool_mirror::place $cell $inst $x $y
    wool::moveto $inst $x $y
    return $inst
}

# The blocks r0, r1 ... that each net's left1 pads are on, over BLOCKS in
# their order; WHO names the floor in the error for any other escape.
proc wool_block::places {blocks who} {
    set places {}
    set k 0
    foreach b $blocks {
        foreach e [dict get $b esc] {
            lassign $e kind net
            if {$kind ne "left1"} { error "wool_block: [dict get $b cell] has a $kind escape; $who takes left1 pads only" }
            if {![dict exists $places $net] || "r$k" ni [dict get $places $net]} { dict lappend places $net r$k }
        }
        incr k
    }
    return $places
}

# Stack ROWS (blocks whose escapes are all left1 pads) from the bottom up,
# left-aligned on a band of met2 trunks, one for each net reached in more
# than one place or named in PORTS.  Each pad joins its trunk by met1, so a
# signal never leaves met1 and met2.  ORDER, if given, is the trunks' order
# from the left.  The ports are pinned on met2 at the trunks' tops, the
# PROBES labelled, and it is all ringed on vss.
proc wool_block::column {me rows ports probes {order {}}} {
    set pitch $wool_block::pitch

    # TRUNKS
    set places [wool_block::places $rows "a column"]
    set named [lsort [dict keys $places]]
    set first [lmap n $order {expr {$n in $named ? $n : [continue]}}]
    set trunks {}
    foreach net [concat $first [lmap n $named {expr {$n in $first ? [continue] : $n}}]] {
        if {[llength [dict get $places $net]] > 1 || $net in $ports} { lappend trunks $net }
    }
    foreach p $ports {
        if {![dict exists $places $p]} { error "wool_block: port $p of $me is reached by no row" }
    }
    set i 0
    foreach net $trunks { set xt($net) [expr {1.2 + $i * $pitch}]; incr i }
    set xband [expr {1.2 + $i * $pitch + 0.6}]

    # PLACEMENT
    set y 2.0
    set Xright 0
    foreach b $rows {
        lassign [dict get $b bb] x0 y0 x1 y1
        set dx [expr {$xband - $x0}]
        set dy [expr {$y - $y0}]
        wool_block::put $me [dict get $b cell] $xband $y
        foreach e [dict get $b esc] {
            lassign $e kind net ex0 ey0 ex1 ey1
            if {![info exists xt($net)]} continue
            set yc [expr {($ey0 + $ey1) / 2.0 + $dy}]
            wool::rect m1 [expr {$xt($net) - 0.2}] [expr {$yc - 0.2}] [expr {$ex0 + $dx + 0.3}] [expr {$yc + 0.2}]
            wool::rect via1 [expr {$xt($net) - 0.13}] [expr {$yc - 0.16}] [expr {$xt($net) + 0.13}] [expr {$yc + 0.16}]
            lappend tpts($net) $yc
        }
        set Xright [expr {max($Xright, $x1 + $dx + 1.0)}]
        set y [expr {$y + $y1 - $y0 + $wool_block::gap}]
    }
    set Ytop [expr {$y - $wool_block::gap + 1.5}]

    # RING TIE, TRUNKS AND PORTS
    set yr [expr {-$wool_block::ring / 2.0}]
    wool::rect via1 [expr {$xt(vss) - 0.13}] [expr {$yr - 0.16}] [expr {$xt(vss) + 0.13}] [expr {$yr + 0.16}]
    lappend tpts(vss) $yr
    foreach net $trunks {
        set y0 [tcl::mathfunc::min {*}$tpts($net)]
        set y1 [tcl::mathfunc::max {*}$tpts($net)]
        if {$net in $ports && $y1 - $y0 < 1.0} { set y1 [expr {$y0 + 1.0}] }
        wool::rect m2 [expr {$xt($net) - 0.2}] [expr {$y0 - 0.2}] [expr {$xt($net) + 0.2}] [expr {$y1 + 0.2}]
        if {$net in $ports && $net ne "vss"} {
            wool::pin $net metal2 [expr {$xt($net) - 0.2}] [expr {$y1 - 0.5}] [expr {$xt($net) + 0.2}] [expr {$y1 + 0.2}]
        }
        if {$net in $probes} {
            set yl [expr {($y0 + $y1) / 2.0}]
            wool::setbox [expr {$xt($net) - 0.2}] [expr {$yl - 0.2}] [expr {$xt($net) + 0.2}] [expr {$yl + 0.2}]
            label $net c metal2
        }
    }
    foreach net $probes {
        if {![info exists xt($net)]} { puts "$me: probe $net has no trunk, so no label" }
    }

    wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind p -net vss -width $wool_block::ring -label 1
    puts "$me: [llength $rows] rows, [llength $trunks] trunks, [format %.2f $Xright] x [format %.2f $Ytop] um inside the ring"
}

# ---- a CMOS pair of rows -------------------------------------------------------
# Two rows of single devices face one channel between them: LOWER (nfet,
# in a p+ ring on vss) has its gate contacts on top, UPPER (pfet, in an
# n-well ring on vdd) is turned by a half turn so that its gate contacts
# face down.  A device is {name model w l drain gate source}, the kinds
# mixed.  A source on the row's rail runs on met1 straight into its ring;
# every other terminal takes a met2 strap to its net's met1 track in the
# channel, so a net that joins the two rows never leaves the channel.
# With SHIFT empty, each row has its own sub-channel and a net of both
# rows a met2 connector between its two tracks; ORDER then ranks the nets,
# the last nearest the junction.  With SHIFT a number, the upper row is
# moved right by it (left if negative) and the block has one channel whose
# tracks stand in ORDER from the bottom, every net of the rows in it; no
# strap of one row may then meet a strap of the other, which is checked.
# Tracks of the nets in OUT, and the rings' rails, end on met1 pads left
# of the block.
proc wool_block::cmos {cell lower upper order out {shift {}}} {
    set bb [wool_block::sub $cell {
        set esc [wool_block::cmosdraw $lower $upper $order $out $shift]
    }]
    return [dict create cell $cell bb $bb esc $esc left 0]
}

proc wool_block::cmoskind {kinds model w l} {
    upvar $kinds k
    set key [list $model $w $l]
    if {[dict exists $k $key]} { return [dict get $k $key] }
    set gen sky130_fd_pr__$model
    set top [cellname list self]
    set before [cellname list children $top]
    set inst K_[dict size $k]
    wool::device $gen $inst 0 0 [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0]
    set cell {}
    foreach c [cellname list children $top] {
        if {[string match ${gen}_* $c] && $c ni $before} { set cell $c }
    }
    if {$cell eq {}} {
        foreach c [cellname list children $top] { if {[string match ${gen}_* $c]} { set cell $c } }
    }
    if {$cell eq {}} { error "wool_block: the kit generator $gen drew no cell" }
    set geo [wool_mirror::measure $top $inst $model]
    select cell $inst
    delete
    select clear
    dict set geo cell $cell
    dict set k $key $geo
    return $geo
}

proc wool_block::cmosdraw {lower upper order out shift} {
    set margin 0.6
    set gap 0.6
    set space 1.0    ;# between diffusions, so that a gate strap in the gap keeps off the drains
    set track $wool_block::pitch
    set half [expr {$wool_block::wire / 2.0}]
    set ring $wool_block::ring

    # KINDS AND THEIR GEOMETRY
    set kinds {}
    foreach row [list $lower $upper] {
        foreach dev $row {
            lassign $dev name model w l
            wool_block::cmoskind kinds $model $w $l
        }
    }

    # HORIZONTAL PLAN: EACH DEVICE'S DIFFUSION, A DUMMY AT EACH END; EVERY
    # TERMINAL OFF THE RAIL GETS A STRAP {x net}
    set start(lo) 1.0
    set start(up) 1.0
    if {$shift ne {}} {
        set start(lo) [expr {1.0 + max(0.0, -$shift)}]
        set start(up) [expr {1.0 + max(0.0, $shift)}]
    }
    foreach {tag row rail} [list lo $lower vss up $upper vdd] {
        set x $start($tag)
        set cols {}
        set straps($tag) {}
        set nets($tag) {}
        set devs [concat [list [lindex $row 0]] $row [list [lindex $row end]]]
        set k 0
        foreach dev $devs {
            lassign $dev name model w l d g s
            set geo [dict get $kinds [list $model $w $l]]
            dict with geo {}
            set width [expr {$dx1 - $dx0}]
            set left [expr {($sx0 + $sx1) / 2.0 - $dx0}]
            set dummy [expr {$k == 0 || $k == [llength $devs] - 1}]
            # the upper row is turned by a half turn, so its strips trade places
            set xd [expr {$tag eq "lo" ? $x + $left : $x + $width - $left}]
            set xs [expr {$tag eq "lo" ? $x + $width - $left : $x + $left}]
            set gc [expr {($gx0 + $gx1) / 2.0 - $dx0}]
            set xg [expr {$tag eq "lo" ? $x + $gc : $x + $width - $gc}]
            # The gate's strap would crowd the strips' straps over a short
            # gate, so the contact's met1 runs on to the middle of a gap and
            # the strap starts there: the gap on the side of the rail source
            # (right below, left above), so that the strap's neighbour is
            # the next device's drain and never its own.
            set xj [expr {$tag eq "lo" ? $x + $width + $space / 2.0 : $x - $space / 2.0}]
            # a strip's strap stands 0.2 um outside it, away from the gate
            set sd [expr {$xd < $xg ? $xd - 0.2 : $xd + 0.2}]
            set ss [expr {$xs < $xg ? $xs - 0.2 : $xs + 0.2}]
            lappend cols [list $x $geo $dummy $dev $xd $xs $xg $xj $sd $ss]
            if {!$dummy} {
                lappend straps($tag) $xj $g $sd $d
                if {$s ne $rail} { lappend straps($tag) $ss $s }
            }
            set x [expr {$x + $width + $space}]
            incr k
        }
        foreach {xt n} $straps($tag) { if {$n ni $nets($tag)} { lappend nets($tag) $n } }
        set xr($tag) $x
        set col($tag) $cols
    }

    # SUB-CHANNELS: EACH ROW ITS OWN TRACKS, THE SHARED NETS NEAREST THE
    # OTHER ROW, THE UPPER ONES IN REVERSE, SO THAT THE LAST NET OF ORDER
    # HAS THE SHORTEST CONNECTOR
    set shared [lmap n $order {expr {$n in $nets(lo) && $n in $nets(up) ? $n : [continue]}}]
    foreach n $nets(lo) { if {$n in $nets(up) && $n ni $shared} { lappend shared $n } }
    foreach tag {lo up} {
        set only($tag) [lmap n $order {expr {$n in $nets($tag) && $n ni $shared ? $n : [continue]}}]
        foreach n $nets($tag) { if {$n ni $shared && $n ni $only($tag)} { lappend only($tag) $n } }
    }

    # VERTICAL PLAN
    set ylo $margin
    set top 0
    foreach c $col(lo) {
        set geo [lindex $c 1]
        dict with geo {}
        set top [expr {max($top, $ylo + max($gy1, $gy0 + 0.38) - $dy0 + 0.1)}]
    }
    set Hlo [expr {0.005 * ceil(($top + $margin) / 0.005)}]
    set y [expr {$Hlo + $ring + $gap + $half}]
    if {$shift ne {}} {
        # one channel: both rows land on the same track of a net
        foreach n [concat $nets(lo) $nets(up)] {
            if {$n ni $order} { error "wool_block: net $n of the rows is not in the channel's order" }
        }
        foreach n $order {
            if {$n ni $nets(lo) && $n ni $nets(up)} continue
            set ylow($n) $y
            set yhigh($n) $y
            set y [expr {$y + $track}]
        }
        foreach {xl nl} $straps(lo) {
            foreach {xu nu} $straps(up) {
                if {abs($xl - $xu) >= 0.41} continue
                if {$nl eq $nu ? abs($xl - $xu) > 0.01 : $ylow($nl) > $yhigh($nu) - 0.5} {
                    error "wool_block: the straps of $nl (lower, x $xl) and $nu (upper, x $xu) meet; shift or order the channel otherwise"
                }
            }
        }
        set shared {}
        set only(lo) [lmap n $order {expr {$n in $nets(lo) ? $n : [continue]}}]
        set only(up) [lmap n $order {expr {$n in $nets(up) && $n ni $nets(lo) ? $n : [continue]}}]
    } else {
        foreach n [concat $only(lo) $shared] { set ylow($n) $y; set y [expr {$y + $track}] }
        foreach n [concat [lreverse $shared] $only(up)] { set yhigh($n) $y; set y [expr {$y + $track}] }
    }
    set Ub [expr {0.005 * ceil(($y - $track + $half + $gap + $ring) / 0.005)}]
    set hang 0
    set depth 0
    foreach c $col(up) {
        set geo [lindex $c 1]
        dict with geo {}
        set hang [expr {max($hang, max($gy1, $gy0 + 0.38) - $dy1 + 0.1)}]
        set depth [expr {max($depth, $dy1 - $dy0)}]
    }
    set yup [expr {$Ub + $margin + $hang}]
    set Ut [expr {0.005 * ceil(($yup + $depth + $margin) / 0.005)}]

    # CONNECTORS OF THE SHARED NETS: A MET2 COLUMN CLEAR OF EVERY STRAP AND
    # CONNECTOR IT WOULD MEET, AS NEAR THE MIDDLE OF THE NET'S SPAN AS CAN BE
    set taken {}
    foreach n $shared {
        set y0 $ylow($n)
        set y1 $yhigh($n)
        set span {}
        foreach tag {lo up} { foreach {xt m} $straps($tag) { if {$m eq $n} { lappend span $xt } } }
        set centre [expr {([tcl::mathfunc::min {*}$span] + [tcl::mathfunc::max {*}$span]) / 2.0}]
        set best {}
        for {set step 0} {$step < 600} {incr step} {
            set xc [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
            set clear 1
            foreach {xt m} $straps(lo) {
                set near [expr {abs($xt - $xc) < 0.41 && ($m ne $n || abs($xt - $xc) > 0.01)}]
                if {$near && $ylow($m) > $y0 - 0.5} { set clear 0; break }
            }
            if {$clear} {
                foreach {xt m} $straps(up) {
                    set near [expr {abs($xt - $xc) < 0.41 && ($m ne $n || abs($xt - $xc) > 0.01)}]
                    if {$near && $yhigh($m) < $y1 + 0.5} { set clear 0; break }
                }
            }
            if {$clear} {
                foreach {xt ya yb} $taken {
                    if {abs($xt - $xc) < 0.41 && $ya < $y1 + 0.5 && $yb > $y0 - 0.5} { set clear 0; break }
                }
            }
            if {$clear} { set best $xc; break }
        }
        if {$best eq {}} { error "wool_block: no column is free for the connector of $n" }
        set xconn($n) [expr {0.005 * round($best / 0.005)}]
        lappend taken $xconn($n) $y0 $y1
    }

    # DEVICES AND TERMINALS
    set reach {}
    set xend [expr {max($xr(lo), $xr(up)) - $space + 1.0}]
    foreach {tag rail} {lo vss up vdd} {
        set k 0
        foreach c $col($tag) {
            lassign $c x geo dummy dev xd xs xg xj sd ss
            lassign $dev name model w l d g s
            dict with geo {}
            wool::setbox 0 0 0 0
            getcell $cell
            identify X${tag}_$k
            select clear
            if {$tag eq "lo"} {
                set db $ylo
                set dt [expr {$ylo + $dy1 - $dy0}]
                wool::moveto X${tag}_$k [expr {$x - $dx0}] [expr {$db - $dy0}]
                set yp0 [expr {$db + $gy0 - $dy0}]
            } else {
                set db $yup
                set dt [expr {$yup + $dy1 - $dy0}]
                select cell X${tag}_$k
                sideways
                upsidedown
                select clear
                set by [expr {$db - ($bh - $dy1)}]
                wool::moveto X${tag}_$k [expr {$x - ($bw - $dx1)}] $by
                set yp0 [expr {$by + $bh - $gy0 - 0.38}]
            }
            incr k
            if {$dummy} {
                # gate, drain and source on the ring by one met1 plate
                set ya [expr {min($db, $yp0)}]
                set yb [expr {max($dt, $yp0 + 0.38)}]
                if {$k == 1} {
                    wool::rect m1 -0.20 $ya [expr {max($xd, $xs) + 0.14}] $yb
                } else {
                    wool::rect m1 [expr {min($xd, $xs) - 0.14}] $ya [expr {$xend + 0.20}] $yb
                }
                continue
            }
            set tracks [expr {$tag eq "lo" ? "ylow" : "yhigh"}]
            set gw [expr {($gx1 - $gx0) / 2.0}]
            wool::rect m1 [expr {min($xg - $gw, $xj - 0.16)}] $yp0 [expr {max($xg + $gw, $xj + 0.16)}] [expr {$yp0 + 0.38}]
            set yv [expr {$yp0 + 0.19}]
            wool::rect via1 [expr {$xj - 0.13}] [expr {$yv - 0.13}] [expr {$xj + 0.13}] [expr {$yv + 0.13}]
            wool_block::cmosstrap $xj $yv [set ${tracks}($g)]
            dict lappend reach $tag,$g $xj
            foreach {xt net xstrap} [list $xd $d $sd $xs $s $ss] {
                if {$net eq $rail && $xt == $xs} {
                    # a rail source runs on met1 into the ring
                    if {$tag eq "lo"} {
                        wool::rect m1 [expr {$xt - 0.13}] -0.20 [expr {$xt + 0.13}] [expr {$db + 0.3}]
                    } else {
                        wool::rect m1 [expr {$xt - 0.13}] [expr {$dt - 0.3}] [expr {$xt + 0.13}] [expr {$Ut + 0.20}]
                    }
                    continue
                }
                set hw [expr {$wool_mirror::m2w / 2.0}]
                if {$tag eq "lo"} {
                    wool_mirror::via1 $xt {} $dt
                    wool::rect m2 [expr {min($xt, $xstrap) - $hw}] [expr {$dt - 0.32}] [expr {max($xt, $xstrap) + $hw}] $dt
                    wool_block::cmosstrap $xstrap [expr {$dt - 0.16}] $ylow($net)
                } else {
                    wool_mirror::via1 $xt $db {}
                    wool::rect m2 [expr {min($xt, $xstrap) - $hw}] $db [expr {max($xt, $xstrap) + $hw}] [expr {$db + 0.32}]
                    wool_block::cmosstrap $xstrap [expr {$db + 0.16}] $yhigh($net)
                }
                dict lappend reach $tag,$net $xstrap
            }
        }
    }
    set Xright [expr {0.005 * ceil($xend / 0.005)}]

    # WELL AND RINGS
    wool::rect nwell 0 $Ub $Xright $Ut
    wool_guard_ring -inner [list 0 0 $Xright $Hlo] -kind p -net vss -width $ring -label 0
    wool_guard_ring -inner [list 0 $Ub $Xright $Ut] -kind n -net vdd -width $ring -label 0

    # TRACKS, CONNECTORS, PADS OF THE NETS THAT LEAVE, AND THE RAILS' PADS
    set xpad [expr {-$ring - 1.0}]
    set esc {}
    foreach {tag array} {lo ylow up yhigh} {
        foreach n [concat $only($tag) $shared] {
            set xs {}
            foreach key [list $tag,$n [expr {$shift ne {} ? "up,$n" : "-"}]] {
                if {[dict exists $reach $key]} { lappend xs {*}[dict get $reach $key] }
            }
            if {[info exists xconn($n)]} { lappend xs $xconn($n) }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            set yc [set ${array}($n)]
            if {$n in $out && ($tag eq "lo" || $n ni $shared)} {
                set x0 $xpad
                lappend esc [list left1 $n $xpad [expr {$yc - $half}] [expr {$xpad + 0.5}] [expr {$yc + $half}]]
            }
            wool::rect m1 $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]
        }
    }
    foreach n $shared {
        set xc $xconn($n)
        wool::rect m2 [expr {$xc - 0.13}] [expr {$ylow($n) - 0.16}] [expr {$xc + 0.13}] [expr {$yhigh($n) + 0.16}]
        foreach yc [list $ylow($n) $yhigh($n)] {
            wool::rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
        }
    }
    foreach {rail y} [list vss [expr {$Hlo / 2.0}] vdd [expr {($Ub + $Ut) / 2.0}]] {
        wool::rect m1 $xpad [expr {$y - $half}] [expr {-$ring / 2.0}] [expr {$y + $half}]
        lappend esc [list left1 $rail $xpad [expr {$y - $half}] [expr {$xpad + 0.5}] [expr {$y + $half}]]
    }
    puts "wool_block: cmos rows, [llength $lower] nfet and [llength $upper] pfet, [llength $shared] shared nets"
    return $esc
}

# A met2 strap at x from a terminal's via at y to a channel track at yt.
proc wool_block::cmosstrap {x y yt} {
    set hw [expr {$wool_mirror::m2w / 2.0}]
    wool::rect m2 [expr {$x - $hw}] [expr {min($y, $yt) - 0.16}] [expr {$x + $hw}] [expr {max($y, $yt) + 0.16}]
    wool::rect via1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
}

# ---- REF: UPRIGHT ROWS, SHELVES ON CHANNELS, THE RESISTOR BANK -----------------

# One row of long single devices of one kind turned upright (gate length
# along y), a dummy at each end, in a guard ring of net BODY.  DEVICES:
# {name bottom gate top ...}, the nets of each device's lower and upper
# strip and its gate.  A net on the same side of two neighbours and nowhere
# else is an inner node of a chain, joined by a met2 link; every other strip
# takes a met2 strap to its net's met3 track below or above the row, and
# each gate a stack to its net's met3 track across the middle of the row.
# Returns {box pins} as devrow does.
proc wool_block::uprow {model w l body devices} {
    set gen sky130_fd_pr__$model
    lassign [wool_mirror::unit wool_block $gen $model $w $l] cell geo
    dict with geo {}

    # Turned clockwise, a point (x, y) of the unit's box goes to (y, bw - x):
    # the left strip comes on top, the gate contact right of the diffusion.
    set margin 1.0
    set track $wool_block::pitch
    set half [expr {$wool_block::wire / 2.0}]
    set sc [expr {($sx0 + $sx1) / 2.0}]
    set xs [expr {($dy0 + $dy1) / 2.0}]                  ;# strips' centre from the box's left
    set yb [expr {$bw - ($dx0 + $dx1 - $sc)}]             ;# lower strip's centre from the box's bottom
    set yt [expr {$bw - $sc}]                             ;# upper strip's centre
    set xg [expr {$gy0 + 0.19}]                           ;# gate pad's centre
    set column [expr {0.005 * ceil(($gy0 + 0.38 + 0.35 - $dy0) / 0.005)}]

    # NETS OF THE STRIPS AND GATES, THE BODY FIRST BELOW
    set n [expr {[llength $devices] / 4}]
    set link {}
    set where {}
    for {set i 0} {$i < $n} {incr i} {
        foreach side {0 2} {
            set net [lindex $devices [expr {4 * $i + 1 + $side}]]
            dict lappend where $net [list $i $side]
        }
        dict lappend where [lindex $devices [expr {4 * $i + 2}]] [list $i 1]
    }
    dict for {net at} $where {
        if {[llength $at] == 2 && $net ne $body} {
            lassign $at a b
            if {[lindex $a 1] == [lindex $b 1] && [lindex $a 1] != 1 && abs([lindex $a 0] - [lindex $b 0]) == 1} {
                lappend link $net
            }
        }
    }
    set low [list $body]
    set high {}
    set gates {}
    foreach {name bottom gate upper} $devices {
        if {$bottom ni $link && $bottom ni $low} { lappend low $bottom }
        if {$upper ni $link && $upper ni $high} { lappend high $upper }
        if {$gate ni $gates} { lappend gates $gate }
    }
    set high [lmap net $high {expr {$net eq $body ? [continue] : $net}}]
    set bodyup [expr {$body in [lmap {a b c d} $devices {set d}]}]

    # VERTICAL PLAN, Y = 0 AT THE RING'S INNER BOTTOM EDGE
    set i 0
    foreach net $low { set ylow($net) [expr {$margin + $i * $track}]; incr i }
    set Yd [expr {$margin + ($i - 1) * $track + $half + $margin}]
    set Yd [expr {0.005 * round($Yd / 0.005)}]
    set ymid [expr {$Yd + $bw / 2.0}]
    set i 0
    foreach net $gates {
        set ygate($net) [expr {0.005 * round(($ymid + ($i - ([llength $gates] - 1) / 2.0) * 2.0 * $track) / 0.005)}]
        incr i
    }
    set Ya [expr {$Yd + $bw + $margin + $half}]
    set i 0
    foreach net $high { set yhigh($net) [expr {$Ya + $i * $track}]; incr i }
    if {$bodyup} { set yhigh($body) [expr {$Ya + $i * $track}]; incr i }
    set Ytop [expr {0.005 * ceil(($Ya + ($i - 1) * $track + $half + $margin) / 0.005)}]

    # DEVICES, COLUMN 0 AND THE LAST ARE THE DUMMIES
    set ncol [expr {$n + 2}]
    set X0 1.0
    set Xright [expr {0.005 * ceil(($X0 + ($ncol - 1) * $column + $bh + 0.6) / 0.005)}]
    for {set c 0} {$c < $ncol} {incr c} {
        set inst [expr {$c == 0 ? "U_0" : "D_$c"}]
        if {$c > 0} { wool_mirror::place $cell $inst 0 0 }
        select cell $inst
        clockwise 90
        select clear
        wool::moveto $inst [expr {$X0 + $c * $column}] $Yd
    }

    # STRIPS, LINKS AND GATES
    set hp [expr {$wool_block::pad / 2.0}]
    set hv [expr {$wool_block::via / 2.0}]
    set hm2 [expr {$wool_mirror::m2w / 2.0}]
    set c 0
    set xend 0
    foreach {name bottom gate upper} $devices {
        incr c
        set x [expr {$X0 + $c * $column + $xs}]
        foreach {net y side} [list $bottom [expr {$Yd + $yb}] low $upper [expr {$Yd + $yt}] high] {
            wool::rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            if {$net in $link} {
                # to the neighbour on the right, if it is the other end
                set next [expr {4 * $c + ($side eq "low" ? 1 : 3)}]
                if {[lindex $devices $next] eq $net} {
                    wool::rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + $column + 0.16}] [expr {$y + 0.16}]
                }
                continue
            }
            set yk [expr {$side eq "low" ? $ylow($net) : $yhigh($net)}]
            wool::rect m2 [expr {$x - $hm2}] [expr {min($y, $yk) - 0.16}] [expr {$x + $hm2}] [expr {max($y, $yk) + 0.16}]
            wool::rect via2 [expr {$x - 0.165}] [expr {$yk - 0.2}] [expr {$x + 0.165}] [expr {$yk + 0.2}]
            set reach($side,$net) $x
        }
        set xp [expr {$X0 + $c * $column + $xg}]
        set y $ygate($gate)
        wool::rect m1 [expr {$X0 + $c * $column + $gy0}] [expr {$y - $hp}] [expr {$xp + $hp}] [expr {$y + $hp}]
        foreach m {m2} { wool::rect $m [expr {$xp - $hp}] [expr {$y - $hp}] [expr {$xp + $hp}] [expr {$y + $hp}] }
        foreach v {via1 via2} { wool::rect $v [expr {$xp - $hv}] [expr {$y - $hv}] [expr {$xp + $hv}] [expr {$y + $hv}] }
        set reach(gate,$gate) $xp
        set xend [expr {max($xend, $xp + $hp)}]
    }

    # DUMMIES: A MET1 PLATE FROM THE RING OVER STRIPS AND GATE CONTACT
    set y0 [expr {$Yd + $bw - $dx1}]
    set y1 [expr {$Yd + $bw - $dx0}]
    wool::rect m1 -0.20 $y0 [expr {$X0 + $gy1}] $y1
    wool::rect m1 [expr {$X0 + ($ncol - 1) * $column + $dy0}] $y0 [expr {$Xright + 0.20}] $y1

    # WELL AND RING
    lassign [wool_block::wellring $model $body $Xright $Ytop] ox0 oy0 ox1 oy1

    # BODY TRACKS TIED TO THE RING'S LEFT SIDE
    set xr [expr {-$wool_block::ring / 2.0}]
    set ties [list $ylow($body)]
    if {$bodyup} { lappend ties $yhigh($body) }
    foreach yc $ties {
        foreach m {m1 m2} { wool::rect $m [expr {$xr - $hp}] [expr {$yc - $hp}] [expr {$xr + $hp}] [expr {$yc + $hp}] }
        foreach v {via1 via2} { wool::rect $v [expr {$xr - $hv}] [expr {$yc - $hv}] [expr {$xr + $hv}] [expr {$yc + $hv}] }
    }

    # TRACKS
    set pins {}
    set Xp0 [expr {$ox0 - 0.6}]
    foreach {array nets} [list ylow $low yhigh [concat $high [expr {$bodyup ? $body : ""}]] ygate $gates] {
        foreach net $nets {
            set y [set ${array}($net)]
            set x1 [expr {max($xend, $Xright - 0.5)}]
            wool::rect m3 $Xp0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            if {$array eq "yhigh" && $net eq $body} continue
            lappend pins [list $net $Xp0 [expr {$y - $half}] [expr {$Xp0 + 0.5}] [expr {$y + $half}]]
        }
    }
    puts "wool_block: upright row of $model w $w l $l: [join [lmap {a b c d} $devices {set a}] { }]"
    return [list [list $Xp0 $oy0 $ox1 $oy1] $pins]
}

proc wool_block::upright {cell model w l devices} {
    set body [expr {[string match p* $model] ? "vdd" : "vss"}]
    set bb [wool_block::sub $cell {
        lassign [wool_block::uprow $model $w $l $body $devices] box pins
        set esc {}
        foreach p $pins { lappend esc [list left3 {*}$p] }
    }]
    return [dict create cell $cell bb $bb esc $esc left [wool_block::reserve $esc]]
}

# Room a block keeps free on its left for its drops on a shelf of tiers.
proc wool_block::tierleft {b} {
    set n 0
    foreach e [dict get $b esc] { if {[string match left* [lindex $e 0]]} { incr n } }
    return [expr {$n ? $n * $wool_block::bus + 0.5 : 0}]
}

# The largest gap that a block of SHELF keeps to the buses (its dict's
# keep, 0 if none).
proc wool_block::keep {shelf} {
    set k 0.0
    foreach b $shelf { if {[dict exists $b keep]} { set k [expr {max($k, [dict get $b keep])}] } }
    return $k
}

# Room a block keeps on its left for the drops of its pads whose nets are
# not in STRAIGHT (those run straight on to their trunks).
proc wool_block::tierroom {b straight} {
    set n 0
    foreach e [dict get $b esc] {
        if {[string match left* [lindex $e 0]] && [lindex $e 1] ni $straight} { incr n }
    }
    return [expr {$n * $wool_block::bus + 0.5}]
}

# 1 if the first block of SHELF reaches every net by a pad on its left:
# its tracks can then run straight on to the trunks.
proc wool_block::direct {shelf} {
    if {![llength $shelf]} { return 0 }
    foreach e [dict get [lindex $shelf 0] esc] {
        if {![string match left* [lindex $e 0]]} { return 0 }
    }
    return 1
}

# The plan of wool_block::tiers: the tower's channel (AT, or the one that
# gives the least area), the nets of each shelf, the trunks and every y.
# Returns a dict of them, with the box's width and height.
proc wool_block::tierplan {shelves ports {tower {}} {at {}}} {
    set pitch $wool_block::bus
    set nshelf [llength $shelves]
    set nchan [expr {($nshelf + 1) / 2}]
    set Ht 0
    if {$tower ne {}} {
        if {$at eq {}} {
            # the channel that gives the least area
            set best {}
            for {set c 0} {$c < $nchan} {incr c} {
                set plan [wool_block::tierplan $shelves $ports $tower $c]
                set area [expr {[dict get $plan Xright] * [dict get $plan Ytop]}]
                if {$best eq {} || $area < [lindex $best 0]} { set best [list $area $plan] }
            }
            return [lindex $best 1]
        }
        lassign [dict get $tower bb] x0 y0 x1 y1
        set Ht [expr {$y1 - $y0}]
    } else {
        set at -1
    }

    # NETS OF EACH SHELF AND CHANNEL
    # The first block of a shelf, if all its escapes are pads, runs a net
    # straight on to its trunk where the net is a port or is reached outside
    # the shelf's channel, and drops its other nets into the channel.
    set places {}
    set chans {}
    for {set s 0} {$s < $nshelf} {incr s} {
        set nets($s) {}
        set direct($s) [wool_block::direct [lindex $shelves $s]]
        set blocks [lindex $shelves $s]
        if {$s == 2 * $at} { lappend blocks $tower }
        foreach b $blocks {
            foreach e [dict get $b esc] { dict lappend chans [lindex $e 1] [expr {$s / 2}] }
        }
    }
    for {set s 0} {$s < $nshelf} {incr s} {
        set straight($s) {}
        set k 0
        set blocks [lindex $shelves $s]
        if {$s == 2 * $at} { lappend blocks $tower }
        foreach b $blocks {
            foreach e [dict get $b esc] {
                set net [lindex $e 1]
                if {$k == 0 && $direct($s)} {
                    set away [lsort -unique [dict get $chans $net]]
                    if {$net in $ports || [llength $away] > 1} {
                        if {$net ni $straight($s)} { lappend straight($s) $net }
                        if {![dict exists $places $net] || "d$s" ni [dict get $places $net]} { dict lappend places $net d$s }
                        continue
                    }
                }
                if {$net ni $nets($s)} { lappend nets($s) $net }
            }
            incr k
        }
    }

    # DROPS' X AND THE BUSES THAT A CHANNEL'S TWO SHELVES SHARE
    # The lower shelf's drops rise into the shared group and the upper
    # one's come down into it, so a net is shared only where none of its
    # drops stands within a drop's pitch of a drop of another shared net
    # from the other side.  The tower's nets are never shared, because its
    # x is known only later.
    for {set s 0} {$s < $nshelf} {incr s} {
        set x 0.0
        set at_x($s) {}
        set first $direct($s)
        foreach b [lindex $shelves $s] {
            lassign [dict get $b bb] x0 y0 x1 y1
            set own [expr {$first ? $straight($s) : {}}]
            set x [expr {$x + [wool_block::tierroom $b $own]}]
            set k 0
            foreach e [dict get $b esc] {
                if {[lindex $e 1] in $own} continue
                switch [lindex $e 0] {
                    left2 - left3 { set xe [expr {$x - 0.75 - $k * $pitch}]; incr k }
                    default { set xe [expr {[lindex $e 3] - $x0 + $x}] }
                }
                lappend at_x($s) [list [lindex $e 1] $xe]
            }
            set x [expr {$x + $x1 - $x0 + $wool_block::space}]
            set first 0
        }
    }
    for {set c 0} {$c < $nchan} {incr c} {
        set a [expr {2 * $c}]
        set b [expr {$a + 1}]
        set shared($c) {}
        if {$b >= $nshelf} continue
        set towernets {}
        if {$c == $at} { set towernets [lmap e [dict get $tower esc] {lindex $e 1}] }
        foreach n $nets($a) {
            if {$n ni $nets($b) || $n in $towernets} continue
            set ok 1
            foreach m $shared($c) {
                foreach {p q} [list $n $m $m $n] {
                    foreach da [lsearch -all -inline -index 0 $at_x($a) $p] {
                        foreach db [lsearch -all -inline -index 0 $at_x($b) $q] {
                            if {abs([lindex $da 1] - [lindex $db 1]) < $pitch + 0.05} { set ok 0 }
                        }
                    }
                }
            }
            if {$ok} { lappend shared($c) $n }
        }
    }
    for {set s 0} {$s < $nshelf} {incr s} {
        foreach net $nets($s) {
            set place [expr {$net in $shared([expr {$s / 2}]) ? "c[expr {$s / 2}]" : $s}]
            if {![dict exists $places $net] || $place ni [dict get $places $net]} { dict lappend places $net $place }
        }
    }
    set trunks {}
    foreach net [lsort [dict keys $places]] {
        if {[llength [dict get $places $net]] > 1 || $net in $ports} { lappend trunks $net }
    }

    # VERTICAL PLAN (Y = 0: THE OUTER RING'S INNER EDGE)
    for {set s 0} {$s < $nshelf} {incr s} {
        set H($s) 0
        foreach b [lindex $shelves $s] {
            lassign [dict get $b bb] x0 y0 x1 y1
            set H($s) [expr {max($H($s), $y1 - $y0)}]
        }
    }
    set y $wool_block::edge
    for {set c 0} {$c < $nchan} {incr c} {
        set a [expr {2 * $c}]
        set b [expr {2 * $c + 1}]
        set ytop($a) [expr {$y + $H($a)}]
        if {$c == $at} { set ytop($a) [expr {max($ytop($a), $wool_block::edge + $Ht)}] }
        # a block's keep (MiMs: 1.4 um, capm.11) is its least gap to a bus
        set y [expr {$ytop($a) + max(0.8, [wool_block::keep [lindex $shelves $a]] + 0.15)}]
        set group [list $a [lmap n $nets($a) {expr {$n in $shared($c) ? [continue] : $n}}] \
                        [list $a $b] $shared($c)]
        if {$b < $nshelf} { lappend group $b [lmap n $nets($b) {expr {$n in $shared($c) ? [continue] : $n}}] }
        set any 0
        foreach {own list} $group {
            foreach net $list {
                foreach s $own { set ybus($s,$net) $y }
                set y [expr {$y + $wool_block::lane}]
                set any 1
            }
            # a drop's pad keeps 0.3 um from the next group's bus
            if {[llength $list]} { set y [expr {$y + 0.1}] }
        }
        set y [expr {$any ? $y + 0.1 : $ytop($a) + $wool_block::space}]
        if {$any && $b < $nshelf} {
            set y [expr {max($y, $y - $wool_block::lane - 0.2 + 0.15 + [wool_block::keep [lindex $shelves $b]])}]
        }
        if {$b < $nshelf} {
            set ybot($b) $y
            set y [expr {$y + $H($b) + $wool_block::space}]
        }
    }
    set Ytop [expr {$y - $wool_block::space + $wool_block::edge}]

    # TRUNKS' COLUMNS: trunks whose spans keep 1 um apart share a column
    foreach net $trunks { set span($net) {} }
    for {set s 0} {$s < $nshelf} {incr s} {
        foreach net $nets($s) {
            if {[info exists span($net)]} { lappend span($net) $ybus($s,$net) }
        }
        if {!$direct($s)} continue
        set b [lindex $shelves $s 0]
        lassign [dict get $b bb] x0 y0 x1 y1
        set yy [expr {$s % 2 ? $ybot($s) : $ytop($s) - ($y1 - $y0)}]
        foreach e [dict get $b esc] {
            lassign $e - net ex0 ey0 ex1 ey1
            if {$net ni $straight($s)} continue
            lappend span($net) [expr {($ey0 + $ey1) / 2.0 + $yy - $y0}]
        }
    }
    if {[info exists span(vss)]} { lappend span(vss) [expr {-$wool_block::ring / 2.0}] }
    set columns {}
    set starts [lmap net $trunks {list $net [tcl::mathfunc::min {*}$span($net)]}]
    foreach net [lmap p [lsort -real -index 1 $starts] {lindex $p 0}] {
        set y0 [tcl::mathfunc::min {*}$span($net)]
        set y1 [tcl::mathfunc::max {*}$span($net)]
        if {$net in $ports && $net ne "vss"} { set y1 [expr {$y1 + 1.25}] }
        set k 0
        foreach end $columns {
            if {$end < $y0 - 1.0} break
            incr k
        }
        if {$k == [llength $columns]} { lappend columns $y1 } else { lset columns $k $y1 }
        set xt($net) [expr {$wool_block::edge + 0.5 + $k * $pitch}]
    }
    set xband [expr {$wool_block::edge + 0.5 + [llength $columns] * $pitch + 0.5}]

    # WIDTH: THE TOWER STANDS RIGHT OF THE SHELVES BESIDE IT
    set Xright 0
    set towerx 0
    if {$at >= 0} {
        set t1 $ytop([expr {2 * $at}])
        set t0 [expr {$t1 - $Ht}]
    }
    for {set s 0} {$s < $nshelf} {incr s} {
        set x $xband
        set first $direct($s)
        foreach b [lindex $shelves $s] {
            lassign [dict get $b bb] x0 y0 x1 y1
            set room [wool_block::tierroom $b [expr {$first ? $straight($s) : {}}]]
            set x [expr {$x + $room + $x1 - $x0 + $wool_block::space}]
            set first 0
        }
        set end [expr {$x - $wool_block::space + $wool_block::edge}]
        set Xright [expr {max($Xright, $end)}]
        if {$at >= 0} {
            set s0 [expr {$s % 2 ? $ybot($s) : $ytop($s) - $H($s)}]
            if {$s0 < $t1 && $s0 + $H($s) > $t0} { set towerx [expr {max($towerx, $end + $wool_block::space - $wool_block::edge)}] }
        }
    }
    if {$at >= 0} {
        lassign [dict get $tower bb] x0 y0 x1 y1
        set Xright [expr {max($Xright, $towerx + $x1 - $x0 + $wool_block::edge)}]
    }
    set plan [dict create at $at trunks $trunks xband $xband Ytop $Ytop Xright $Xright \
        places $places towerx $towerx]
    foreach v {nets ytop ybot ybus xt direct straight} {
        if {[info exists $v]} { dict set plan $v [array get $v] }
    }
    return $plan
}

# Stack SHELVES (a list of shelves from the bottom, each a list of blocks
# from the left) in pairs around channels: the first shelf of a pair hangs
# below its channel, the second stands on it.  Each channel carries a met3
# bus of every net that its two shelves reach, one bus for both where their
# drops allow, fed by met4 drops from the escapes.  The first block of a
# shelf whose escapes are all pads on its left runs them straight on to the
# trunks.  A met4 trunk in a band on the left joins the places that reach a
# net, and pins each of the PORTS on met4 at its top; trunks whose spans
# keep apart share a column of the band.  TOWER, a block taller than the
# shelves with its escapes on top, hangs below a channel right of the
# shelves beside it.  The PROBES are labelled, and it is all ringed on vss.
proc wool_block::tiers {me shelves ports probes {tower {}}} {
    set pitch $wool_block::bus
    set nshelf [llength $shelves]
    set nchan [expr {($nshelf + 1) / 2}]

    set plan [wool_block::tierplan $shelves $ports $tower]
    foreach v {at trunks xband Ytop places towerx} { set $v [dict get $plan $v] }
    foreach v {nets ytop ybot ybus xt direct straight} {
        if {[dict exists $plan $v]} { array set $v [dict get $plan $v] }
    }
    foreach p $ports {
        if {![dict exists $places $p]} { error "wool_block: port $p of $me is reached by no block" }
    }

    # PLACEMENT
    set placed {}
    set Xright 0
    for {set s 0} {$s < $nshelf} {incr s} {
        set x $xband
        set first $direct($s)
        foreach b [lindex $shelves $s] {
            lassign [dict get $b bb] x0 y0 x1 y1
            set own [expr {$first ? $straight($s) : {}}]
            set x [expr {$x + [wool_block::tierroom $b $own]}]
            set yy [expr {$s % 2 ? $ybot($s) : $ytop($s) - ($y1 - $y0)}]
            set dx [expr {$x - $x0}]
            set dy [expr {$yy - $y0}]
            lappend placed [list $b $s $dx $dy $own]
            set first 0
            wool_block::put $me [dict get $b cell] $x $yy
            set x [expr {$x + $x1 - $x0 + $wool_block::space}]
            set Xright [expr {max($Xright, $x1 + $dx + $wool_block::edge)}]
        }
    }

    if {$at >= 0} {
        lassign [dict get $tower bb] x0 y0 x1 y1
        set x $towerx
        set yy [expr {$ytop([expr {2 * $at}]) - ($y1 - $y0)}]
        lappend placed [list $tower [expr {2 * $at}] [expr {$x - $x0}] [expr {$yy - $y0}]]
        wool_block::put $me [dict get $tower cell] $x $yy
        set Xright [expr {max($Xright, $x + $x1 - $x0 + $wool_block::edge)}]
    }

    # ESCAPES TO DROPS
    set drops {}
    foreach p $placed {
        lassign $p b s dx dy own
        set k 0
        foreach e [dict get $b esc] {
            set kind [lindex $e 0]
            set net [lindex $e 1]
            switch $kind {
                left3 - left2 {
                    lassign [lrange $e 2 5] x0 y0 x1 y1
                    set x0 [expr {$x0 + $dx}]
                    set yc [expr {($y0 + $y1) / 2.0 + $dy}]
                    set layer [expr {$kind eq "left3" ? "m3" : "m2"}]
                    set from [expr {$kind eq "left3" ? 3 : 2}]
                    if {$net in $own} {
                        # straight on to the trunk
                        wool_block::hwire $layer $xt($net) [expr {$x0 + 0.25}] $yc
                        wool_block::stack $from $xt($net) $yc
                        lappend tpts($net) $yc
                        continue
                    }
                    set xd [expr {$x0 - 0.75 - $k * $pitch}]
                    incr k
                    wool_block::hwire $layer $xd [expr {$x0 + 0.25}] $yc
                    wool_block::stack $from $xd $yc
                    lappend drops [list $s $net $xd $yc]
                }
                at {
                    lassign [lrange $e 2 4] from x yc
                    set x [expr {$x + $dx}]; set yc [expr {$yc + $dy}]
                    wool_block::stack $from $x $yc
                    lappend drops [list $s $net $x $yc]
                }
                end {
                    lassign [lrange $e 2 5] from x ylo yhi
                    set x [expr {$x + $dx}]
                    set yc [expr {($s % 2 ? $ylo : $yhi) + $dy}]
                    if {$from < 4} { wool_block::stack $from $x $yc }
                    lappend drops [list $s $net $x $yc]
                }
                default { error "wool_block: $kind escapes do not go on a shelf" }
            }
        }
    }

    # DROPS, BUSES AND TRUNKS
    foreach d $drops {
        lassign $d s net x yc
        set yb $ybus($s,$net)
        wool_block::vwire m4 $x $yc $yb
        wool_block::stack 3 $x $yb
        lappend bx($s,$net) $x
    }
    for {set s 0} {$s < $nshelf} {incr s} {
        set other [expr {$s ^ 1}]
        foreach net $nets($s) {
            set xs $bx($s,$net)
            if {$other < $nshelf && [info exists ybus($other,$net)] && $ybus($other,$net) == $ybus($s,$net)} {
                lappend xs {*}$bx($other,$net)
            }
            if {[info exists xt($net)]} {
                lappend xs $xt($net)
                wool_block::stack 3 $xt($net) $ybus($s,$net)
                lappend tpts($net) $ybus($s,$net)
            }
            wool::rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ybus($s,$net) - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ybus($s,$net) + 0.15}]
        }
    }
    lappend tpts(vss) [expr {-$wool_block::ring / 2.0}]
    wool_block::stack 1 $xt(vss) [expr {-$wool_block::ring / 2.0}]
    foreach net $trunks {
        set ys $tpts($net)
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports && $net ne "vss"} { set y1 [expr {$y1 + 1.0}] }
        wool_block::vwire m4 $xt($net) $y0 $y1
        if {$net in $ports && $net ne "vss"} {
            wool::pin $net metal4 [expr {$xt($net) - 0.25}] [expr {$y1 - 0.5}] [expr {$xt($net) + 0.25}] [expr {$y1 + 0.25}]
        }
    }

    # PROBES
    foreach net $probes {
        if {[info exists xt($net)]} {
            set y [tcl::mathfunc::max {*}$tpts($net)]
            wool::setbox [expr {$xt($net) - 0.25}] [expr {$y - 0.25}] [expr {$xt($net) + 0.25}] [expr {$y + 0.25}]
            label $net c metal4
            continue
        }
        for {set s 0} {$s < $nshelf} {incr s} {
            if {[info exists ybus($s,$net)]} {
                set x [tcl::mathfunc::min {*}$bx($s,$net)]
                wool::setbox [expr {$x - 0.25}] [expr {$ybus($s,$net) - 0.25}] [expr {$x + 0.25}] [expr {$ybus($s,$net) + 0.25}]
                label $net c metal3
                break
            }
        }
    }

    wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind p -net vss -width $wool_block::ring -label 1
    for {set s 0} {$s < $nshelf} {incr s} {
        puts "$me: shelf $s: [join [lmap b [lindex $shelves $s] {string map [list ${me}_ {}] [dict get $b cell]}] { }], [llength $nets($s)] buses"
    }
    puts "$me: [llength $shelves] shelves in $nchan channels, [llength $trunks] trunks ([join $trunks { }]), [format %.2f $Xright] x [format %.2f $Ytop] um inside the ring"
}

# Shelves of at most WIDTH um from BLOCKS, first fit by decreasing height;
# a shelf that starts FROM um or higher (8 um a channel counted), or ends
# BELOW um or lower, may be WIDE um wide.
proc wool_block::shelve {blocks width {wide {}} {from 0.0} {below 0.0}} {
    if {$wide eq {}} { set wide $width }
    set sorted [lsort -decreasing -command {apply {{a b} {
        lassign [dict get $a bb] - ay0 - ay1
        lassign [dict get $b bb] - by0 - by1
        expr {($ay1 - $ay0) < ($by1 - $by0) ? -1 : ($ay1 - $ay0) > ($by1 - $by0)}
    }}} $blocks]
    set shelves {}
    set used {}
    set bases {}
    set tops {}
    set height 0.0
    foreach b $sorted {
        lassign [dict get $b bb] x0 y0 x1 y1
        set need [expr {[wool_block::tierleft $b] + $x1 - $x0 + $wool_block::space}]
        set k 0
        set put 0
        foreach u $used base $bases top $tops {
            set limit [expr {$base >= $from || $top <= $below ? $wide : $width}]
            if {$u + $need <= $limit + $wool_block::space} {
                lset shelves $k [concat [lindex $shelves $k] [list $b]]
                lset used $k [expr {$u + $need}]
                set put 1
                break
            }
            incr k
        }
        if {!$put} {
            lappend shelves [list $b]
            lappend used $need
            lappend bases $height
            lappend tops [expr {$height + $y1 - $y0}]
            set height [expr {$height + $y1 - $y0 + 8.0}]
        }
    }

    # first on each shelf the block with the most pads on its left, if all
    # its escapes are pads
    set out {}
    foreach shelf $shelves {
        set best -1
        set most 0
        set k 0
        foreach b $shelf {
            set n [llength [dict get $b esc]]
            if {[wool_block::direct [list $b]] && $n > $most} { set best $k; set most $n }
            incr k
        }
        if {$best > 0} {
            set shelf [concat [list [lindex $shelf $best]] [lreplace $shelf $best $best]]
        }
        lappend out $shelf
    }
    return $out
}

# Resistor arrays side by side, their rings bottom-aligned and joined by a
# met1 bar, with the MiM blocks over them.  RESISTORS and MIMS are blocks
# of wool_block::resistor and wool_block::mim.  Each tap's met2 track runs
# on left of its ring to a met2 column in the gap, and every column ends in
# a stack on the bank's top edge, so that nothing but met1 and met2 runs
# under the MiMs; the block must hang below its channel.  The MiMs stand
# one above the other from the bottom, centred on the first.
proc wool_block::bank {cell resistors mims} {
    set bb [wool_block::sub $cell {
        set cols 0.8                 ;# met2 column pitch
        set xr 0.0
        set esc {}
        set Ytop 0
        set placed {}
        foreach r $resistors {
            lassign [dict get $r bb] x0 y0 x1 y1
            set pads [lsearch -all -inline -index 0 [dict get $r esc] left2]
            set xr [expr {$xr + [llength $pads] * $cols + 0.5}]
            lappend placed [list $r [expr {$xr - $x0}] [expr {-$y0}] $pads]
            set xr [expr {$xr + $x1 - $x0 + 0.4}]
            set Ytop [expr {max($Ytop, $y1 - $y0)}]
        }
        set Hm 3.0
        foreach m $mims {
            lassign [dict get $m bb] x0 y0 x1 y1
            set Hm [expr {$Hm + $y1 - $y0 + 2.0}]
        }
        set Ytop [expr {max($Ytop + 1.0, $Hm + 1.0)}]

        # ARRAYS, THEIR TAPS' COLUMNS AND THE RINGS' BAR
        set k 0
        set taken {}
        foreach p $placed {
            lassign $p r dx dy pads
            set inst [dict get $r cell]
            wool::setbox 0 0 0 0
            getcell [dict get $r cell]
            identify $inst
            select clear
            lassign [dict get $r bb] x0 y0 x1 y1
            wool::moveto $inst [expr {$x0 + $dx}] [expr {$y0 + $dy}]
            # the highest tap takes the column nearest its ring
            set j 0
            foreach e [lsort -real -decreasing -index 3 $pads] {
                lassign $e - net ex0 ey0 ex1 ey1
                set yc [expr {($ey0 + $ey1) / 2.0 + $dy}]
                set xc [expr {$ex0 + $dx - 0.35 - $j * $cols}]
                wool::rect m2 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$ex0 + $dx + 0.3}] [expr {$yc + 0.15}]
                wool::rect m2 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] $Ytop
                lappend esc [list at $net 2 $xc $Ytop]
                lappend taken $xc
                incr j
            }
            if {$k == 0} {
                # the ring's escape on its top left corner, left of the MiMs
                # (the stack's pad flush with the ring's inner edges, so that
                # it makes no notch with the dummies' bars)
                set xs [expr {$ex1 + $dx + 0.3 + $wool_block::ring / 2.0 - 0.075}]
                lassign [lsearch -inline -index 0 [dict get $r esc] end] - net from ex ylo yhi
                lappend esc [list end $net $from $xs [expr {$ylo + $dy - 0.075}] [expr {$yhi + $dy + 0.075}]]
                lappend taken $xs
                set xm0 [expr {$xs + 1.5}]
            } else {
                set yb [expr {$y0 + $dy + 0.235}]
                wool::rect m1 $xprev [expr {$yb - 0.175}] [expr {$x0 + $dx + 0.8}] [expr {$yb + 0.175}]
            }
            set xprev [expr {$x1 + $dx - 0.4}]
            incr k
        }

        # MIMS, ONE ABOVE THE OTHER, CENTRED ON THE FIRST; THEIR DROPS
        # CLEAR OF THE COLUMNS' STACKS
        set m0 [lindex $mims 0]
        lassign [dict get $m0 bb] a0 - a1 -
        for {set x $xm0} {$x < $xm0 + 20.0} {set x [expr {$x + 0.1}]} {
            set y 3.0
            set ok 1
            set plan {}
            foreach m $mims {
                lassign [dict get $m bb] x0 y0 x1 y1
                set xm [expr {$x + (($a1 - $a0) - ($x1 - $x0)) / 2.0}]
                set xm [expr {0.005 * round($xm / 0.005)}]
                lappend plan [list $m $xm $y]
                foreach e [dict get $m esc] {
                    set xe [expr {[lindex $e 3] - $x0 + $xm}]
                    foreach xc $taken { if {abs($xe - $xc) < 0.9} { set ok 0 } }
                }
                set y [expr {$y + $y1 - $y0 + 2.0}]
            }
            if {$ok} break
        }
        if {!$ok} { error "wool_block: no place over $cell keeps the MiMs' drops clear of the taps' columns" }
        foreach p $plan {
            lassign $p m xm y
            lassign [dict get $m bb] x0 y0 x1 y1
            set inst [dict get $m cell]
            wool::setbox 0 0 0 0
            getcell [dict get $m cell]
            identify $inst
            select clear
            wool::moveto $inst $xm $y
            set dx [expr {$xm - $x0}]
            set dy [expr {$y - $y0}]
            foreach e [dict get $m esc] {
                lassign $e kind net from ex ylo yhi
                lappend esc [list end $net $from [expr {$ex + $dx}] [expr {$ylo + $dy}] [expr {$yhi + $dy}]]
            }
        }
    }]
    return [dict create cell $cell bb $bb esc $esc left 0]
}

# A mirror in bands whose tracks all run out on the left (wool_mirror
# -join 0), every band's track an escape of its own, and the tie of its ring
# to the source track.  MAP: port net ...; a diode's gate track is d_in.
proc wool_block::bands {cell args map} {
    set bb [wool_block::sub $cell {
        wool_mirror {*}$args -join 0
        wool_block::ringtie
        set esc {}
        foreach pin $wool_mirror::pins {
            lassign $pin port x0 y0 x1 y1
            set key [expr {$port eq "g" && ![dict exists $map g] ? "d_in" : $port}]
            if {![dict exists $map $key]} { error "wool_block: $cell has no net for its port $port" }
            lappend esc [list left3 [dict get $map $key] $x0 $y0 $x1 $y1]
        }
    }]
    return [dict create cell $cell bb $bb esc $esc left [wool_block::reserve $esc]]
}

# ---- V2I: TABLE ENTRIES AS ROWS WITH PADS, AND A TWO-SIDED FLOOR -----------------
# Each entry of a device table becomes one or more blocks with left1 pads.
# The rows' wiring stays on met1 and met2, so that a MiM array can lie over
# them; only the pairs keep their primitive's met3 columns.

# A row of single devices of one kind in a ring of net BODY, tracks on met1.
proc wool_block::m1row {cell model w l body devices} {
    set bb [wool_block::sub $cell {
        lassign [wool_block::devrow $model $w $l $body $devices m1 1] box pins
        set esc [lmap p $pins {list left1 {*}$p}]
    }]
    return [dict create cell $cell bb $bb esc $esc left 0 well [string match p* $model]]
}

# A mirror of the table as met1 rows in wool_mirror's unit order.  A row
# wider than MOST um is drawn as two rows of half the units, the second in
# reverse order, when every branch has an even count.
proc wool_block::mirrorrows {cell args map {most {}}} {
    set p [wool::params wool_block::mirrorrows {
        flavour pfet_01v8_lvt w 2 l 4 ratio {1 1 2} cascode 0 diode 1 b b
    } $args]
    dict with p {}
    if {$cascode} { error "wool_block: mirror $cell has -cascode 1, which met1 rows do not draw" }
    set body [expr {[dict exists $map $b] ? [dict get $map $b] : $b}]
    set branches {}
    for {set k 0} {$k < [llength $ratio]} {incr k} {
        set port [wool_mirror::port $k]
        if {![dict exists $map $port]} { error "wool_block: mirror $cell has no net on $port" }
        lappend branches [dict get $map $port]
    }
    set source [dict get $map s]
    set gate [expr {$diode ? [lindex $branches 0] : [dict get $map g]}]
    set units {}
    foreach k [wool_mirror::order $ratio] { lappend units [lindex $branches $k] }

    set devices {}
    foreach d $units { lappend devices M$d $d $gate $source }
    set row [wool_block::m1row $cell $flavour $w $l $body $devices]
    lassign [dict get $row bb] x0 - x1
    set even [expr {[llength [lmap n $ratio {expr {$n % 2 ? $n : [continue]}}]] == 0}]
    if {$most eq {} || $x1 - $x0 <= $most || !$even} { return [list $row] }

    cellname delete $cell
    set half [wool_mirror::order [lmap n $ratio {expr {$n / 2}}]]
    set rows {}
    foreach part [list $half [lreverse $half]] tag {a b} {
        set devices {}
        foreach k $part {
            set d [lindex $branches $k]
            lappend devices M$d $d $gate $source
        }
        lappend rows [wool_block::m1row ${cell}_$tag $flavour $w $l $body $devices]
    }
    return $rows
}

# A pair of the table, its tracks out as pairwires draws them, each from its
# own track's left end.  The pair's met3 columns keep it out from under a MiM.
proc wool_block::pairpads {cell args map} {
    lassign [wool_block::pairwires $cell $args $map track] bb esc
    set well [expr {[dict exists $args -flavour] && [dict get $args -flavour] eq "p"}]
    return [dict create cell $cell bb $bb esc $esc left 0 m3 1 well $well]
}

# A resistor string whose met2 tap tracks run on over the ring to a via1 and
# a met1 pad, and whose ring's met1 reaches out to a pad of the sub net.
proc wool_block::resrow {cell args map} {
    set bb [wool_block::sub $cell {
        lassign [wool_res_array {*}$args] ox0 oy0 ox1 oy1
        set x0 [expr {-$wool_res_array::ringw - 1.0}]
        set esc {}
        set ys {}
        foreach {port net} $map {
            if {$port eq "sub"} continue
            lassign [wool_block::labelbox $port] bx0 by0 bx1 by1
            set yc [expr {($by0 + $by1) / 2.0}]
            wool::rect m2 [expr {$x0 + 0.09}] [expr {$yc - 0.16}] $bx1 [expr {$yc + 0.16}]
            wool::rect via1 [expr {$x0 + 0.09}] [expr {$yc - 0.13}] [expr {$x0 + 0.41}] [expr {$yc + 0.13}]
            wool::rect m1 $x0 [expr {$yc - 0.2}] [expr {$x0 + 0.5}] [expr {$yc + 0.2}]
            lappend esc [list left1 $net $x0 [expr {$yc - 0.2}] [expr {$x0 + 0.5}] [expr {$yc + 0.2}]]
            lappend ys $yc
        }
        # the ring's pad half way up, clear of the taps
        set yb [expr {($oy0 + $oy1) / 2.0}]
        while {[llength [lmap y $ys {expr {abs($y - $yb) < 0.8 ? $y : [continue]}}]]} {
            set yb [expr {$yb + 0.8}]
        }
        wool::rect m1 $x0 [expr {$yb - 0.2}] [expr {-$wool_res_array::ringw / 2.0}] [expr {$yb + 0.2}]
        lappend esc [list left1 [dict get $map sub] $x0 [expr {$yb - 0.2}] [expr {$x0 + 0.5}] [expr {$yb + 0.2}]]
    }]
    return [dict create cell $cell bb $bb esc $esc left 0]
}

# A MiM array as wool_block::mim draws it, and the centres of the gaps
# between its unit rows, where its met3 sheet holds no capacitor.
proc wool_block::mimgaps {cell args} {
    set b [wool_block::mim $cell {*}$args]
    set p [dict merge {rows 4 dummy 1} [dict map {k v} $args {set k [string trimleft $k -]; set v}]]
    set n [expr {[dict get $p rows] + 2 * [dict get $p dummy]}]
    foreach e [dict get $b esc] {
        if {[lindex $e 2] == 3} { set height [expr {[lindex $e 5] + 0.4}] }
    }
    set gy $wool::mim_gap_y
    set unit [expr {($height - ($n - 1) * $gy) / $n}]
    set gaps {}
    for {set i 1} {$i < $n} {incr i} { lappend gaps [expr {$i * ($unit + $gy) - $gy / 2.0}] }
    dict set b gaps $gaps
    return $b
}

# Rows on two sides of one band of met2 trunks, and a MiM array over the
# left side.  GROUPS is a list of row lists; the rows of a group stand
# together, bottom to top.  The rows are shelved (wool_block::twinshelve), and a
# search with a fixed seed picks the split between the sides and the right
# side's width.  The left side is turned sideways, so that every row's pads
# face the band; each pad joins its net's trunk by a met1 wire.  MIM is a
# block of wool_block::mimgaps: its met3 bottom plate takes a via2 from its
# net's trunk in a gap between two unit rows, and its met4 bar a via stack
# from the trunk of the top plate, which stands under the bar.  The ports
# are pinned on met2 at the trunks' tops, the PROBES labelled, and it is all
# ringed on vss.
proc wool_block::twin {me groups mim ports probes} {
    set pitch $wool_block::pitch
    set gap $wool_block::gap

    # MIM PORTS: THE BAR'S CENTRE AND THE SHEET'S RIGHT EDGE
    foreach e [dict get $mim esc] {
        lassign $e kind net m x ylo yhi
        if {$m == 4} { set top $net; set xbar $x; set ybar [list $ylo $yhi] } else { set bot $net }
    }
    lassign [dict get $mim bb] mx0 my0 mx1 my1
    set mwidth [expr {$xbar - $mx0}]

    # NETS ON TRUNKS: THOSE OF MORE THAN ONE BLOCK, AND THE PORTS
    set places [wool_block::places [concat {*}$groups] twin]
    dict lappend places $bot mim
    dict lappend places $top mim
    foreach p $ports {
        if {![dict exists $places $p]} { error "wool_block: port $p of $me is reached by no row" }
    }
    set trunks {}
    foreach net [lsort [dict keys $places]] {
        if {$net in [list $bot $top]} continue
        if {[llength [dict get $places $net]] > 1 || $net in $ports} { lappend trunks $net }
    }
    set trunks [concat [list $bot] [lrange $trunks 0 0] [list $top] [lrange $trunks 1 end]]

    # SHELVES: THE LEFT SIDE UP TO A HEIGHT, THE REST ON THE RIGHT, THE
    # SPLIT AND THE RIGHT SIDE'S WIDTH THAT GIVE THE LEAST AREA
    set room [expr {$mwidth - 0.6 - 2 * $wool_block::trunk - 0.1}]
    foreach g $groups {
        foreach b $g {
            set n 0
            foreach e [dict get $b esc] { if {[lindex $e 1] in $trunks} { incr n } }
            dict set pads [dict get $b cell] $n
            dict set nets [dict get $b cell] [lsort -unique [lmap e [dict get $b esc] {expr {[lindex $e 1] in $trunks ? [lindex $e 1] : [continue]}}]]
        }
    }
    set band [expr {1.2 + ([llength $trunks] - 1) * $wool_block::trunk}]
    set xleft [expr {$mwidth - 0.6 - 2 * $wool_block::trunk}]
    # Groups go widest first; the later tries shuffle that order a little,
    # with a fixed seed, so that a narrow group can find a wider one's side.
    set best {}
    expr {srand(7)}
    for {set t 0} {$t < 40} {incr t} {
        set keyed [lmap g $groups {list [expr {[lindex [wool_block::gsize $g] 0] * ($t ? 0.6 + 0.8 * rand() : 1.0)}] $g}]
        set pool [lmap p [lsort -real -decreasing -index 0 $keyed] {lindex $p 1}]
        for {set H [expr {$my1 - $my0}]} {$H < 300} {set H [expr {$H + 3.0}]} {
            lassign [wool_block::twinshelve $pool $room $H $pads [expr {$my1 - $my0 + 0.5}]] left hl rest
            if {[llength $rest] == 0} {
                set area [expr {($xleft + $band + 3.0) * (max($hl, $my1 - $my0) + 2.0)}]
                if {$best eq {} || $area < [lindex $best 0]} { set best [list $area $left $hl {} 0 0] }
                break
            }
            set wr [tcl::mathfunc::max {*}[lmap g $rest {lindex [wool_block::gsize $g] 0}]]
            # about half the nets of both sides take a second trunk
            set lnets [list $bot $top]
            foreach sh $left { foreach b [concat [lindex $sh 0] {*}[lindex $sh 1]] { lappend lnets {*}[dict get $nets [dict get $b cell]] } }
            set rnets {}
            foreach g $rest { foreach b $g { lappend rnets {*}[dict get $nets [dict get $b cell]] } }
            set shared [llength [lmap n [lsort -unique $rnets] {expr {$n in $lnets ? $n : [continue]}}]]
            set wide [expr {$band + $shared * $wool_block::trunk / 2.0}]
            for {set W $wr} {$W < $wr + 45.0} {set W [expr {$W + 3.0}]} {
                lassign [wool_block::twinshelve $rest $W {} $pads] sh hr -
                set area [expr {($xleft + $wide + $W + 3.0) * (max($hl, $hr, $my1 - $my0) + 2.0)}]
                if {$best eq {} || $area < [lindex $best 0]} { set best [list $area $left $hl $sh $hr $W] }
            }
        }
    }
    lassign $best - shelf(left) height(left) shelf(right) height(right) width(right)
    puts "$me: shelves [llength $shelf(left)] left and [llength $shelf(right)] right, [format %.1f $height(left)] and [format %.1f $height(right)] um tall"

    # SHELVES TO BLOCKS AND WIRES.  x is kept as u, the distance from the
    # band's edge on the block's side; a wire is {net y u} to its trunk, or
    # a stub {net y u0 u1} to a drop, and a drop {u y0 y1} on met2.  Each
    # shelf is first drawn up from its own foot.
    foreach side {left right} {
        set recs($side) {}
        foreach sh $shelf($side) {
            lassign $sh inner cols
            set n 0
            foreach b [concat {*}$cols] { incr n [dict get $pads [dict get $b cell]] }
            set ch [expr {$n ? 0.35 + ($n - 1) * $pitch + 0.55 : 0}]
            # The tallest column goes outermost.  When the stack and the
            # other columns stay low enough, the channel runs over them,
            # beside the tallest column, and the shelf needs no room below.
            set base 0.35
            if {[llength $cols]} {
                set heights [lmap col $cols {set scratch {}; wool_block::pile $col 0 scratch 0}]
                set tall [lsearch -exact -real $heights [tcl::mathfunc::max {*}$heights]]
                set cols [concat [lreplace $cols $tall $tall] [list [lindex $cols $tall]]]
                set scratch {}
                set low [wool_block::pile $inner 0 scratch 0]
                foreach h [lreplace $heights $tall $tall] { set low [expr {max($low, $h)}] }
                # the tallest column's stubs cross the channel's height
                set scratch {}
                wool_block::pile [lindex $cols end] 0 scratch 0
                set ys {}
                foreach blk $scratch {
                    lassign $blk b - dy
                    lassign [dict get $b bb] - y0
                    foreach e [dict get $b esc] {
                        if {[lindex $e 1] in $trunks} { lappend ys [expr {$dy + ([lindex $e 3] + [lindex $e 5]) / 2.0 - $y0}] }
                    }
                }
                set y [expr {$low + 0.35}]
                set last [expr {($n - 1) * $pitch}]
                while {$y + $last + 0.55 <= [lindex $heights $tall]} {
                    set clear 1
                    foreach yp $ys {
                        if {$yp > $y - 0.6 && $yp < $y + $last + 0.6} { set clear 0; set y [expr {$yp + 0.6}]; break }
                    }
                    if {$clear} {
                        set base $y
                        set ch 0
                        break
                    }
                }
            }
            set blocks {}
            set wi 0
            set hs [wool_block::pile $inner $ch blocks 0]
            foreach b $inner {
                lassign [dict get $b bb] x0 y0 x1 y1
                set wi [expr {max($wi, $x1 - $x0)}]
            }
            set u $wi
            foreach col $cols {
                set nk 0
                set wk 0
                foreach b $col {
                    incr nk [dict get $pads [dict get $b cell]]
                    lassign [dict get $b bb] x0 y0 x1 y1
                    set wk [expr {max($wk, $x1 - $x0)}]
                }
                set u [expr {$u + [wool_block::hgap $nk]}]
                set hs [expr {max($hs, [wool_block::pile $col $ch blocks $u])}]
                set u [expr {$u + $wk}]
            }
            set reach($side) [expr {max([expr {[info exists reach($side)] ? $reach($side) : 0}], $u)}]
            set all [concat $inner {*}$cols]
            set r [dict create hs $hs ch $ch well [wool_block::wells $all] m3 [wool_block::m3 $all] \
                blocks {} plan {} stubs {} drops {}]
            set k 0
            array unset drop
            foreach blk $blocks {
                lassign $blk b u dy
                lassign [dict get $b bb] x0 y0 x1 y1
                dict lappend r blocks [list $b $u $dy]
                foreach e [dict get $b esc] {
                    lassign $e kind net ex0 ey0 ex1 ey1
                    if {$net ni $trunks} continue
                    set yc [expr {$dy + ($ey0 + $ey1) / 2.0 - $y0}]
                    set tip [expr {$u + $ex0 - $x0 + 0.3}]
                    if {$u == 0} {
                        dict lappend r plan [list $net $yc $tip]
                        continue
                    }
                    set j [expr {[info exists drop($u)] ? $drop($u) : 0}]
                    set drop($u) [expr {$j + 1}]
                    set ud [expr {$u - 0.7 - $j * $pitch}]
                    set yk [expr {$base + $k * $pitch}]
                    dict lappend r stubs [list $net $yc $tip $ud]
                    dict lappend r plan [list $net $yk $ud]
                    dict lappend r drops [list $ud $yk $yc]
                    incr k
                }
            }
            lappend recs($side) $r
        }
    }

    # The shelves of a side trade places, annealed five times with a fixed
    # seed, so that the nets' spans need few columns of the band and the
    # n-wells few wide gaps; a shelf with met3 stays clear of the MiM.
    set floor [expr {$my1 - $my0 + 1.0}]
    foreach side {left right} {
        set perm($side) {}
        for {set i 0} {$i < [llength $recs($side)]} {incr i} { lappend perm($side) $i }
    }
    set edge [expr {$xleft + 4.2 + [expr {[info exists reach(right)] ? $reach(right) : 0}]}]
    set start [array get perm]
    set least {}
    expr {srand(11)}
    for {set run 0} {$run < 5} {incr run} {
        array set perm $start
        set cost [wool_block::spancost recs perm $floor $edge]
        if {$least eq {}} { set least $cost; set keep [array get perm] }
        for {set k 0} {$k < 2000} {incr k} {
            set side [expr {rand() < 0.5 ? "left" : "right"}]
            set n [llength $perm($side)]
            if {$n < 2} continue
            set i [expr {int(rand() * $n)}]
            set j [expr {int(rand() * $n)}]
            set was $perm($side)
            set a [lindex $perm($side) $i]
            lset perm($side) $i [lindex $perm($side) $j]
            lset perm($side) $j $a
            set c [wool_block::spancost recs perm $floor $edge]
            set temp [expr {200.0 * pow(0.996, $k)}]
            if {$c <= $cost || rand() < exp(($cost - $c) / $temp)} {
                set cost $c
                if {$c < $least} { set least $c; set keep [array get perm] }
            } else {
                set perm($side) $was
            }
        }
    }
    array set perm $keep

    set Ytop 0
    foreach side {left right} {
        set place($side) {}
        set plan($side) {}
        set stubs($side) {}
        set drops($side) {}
        foreach i $perm($side) foot [wool_block::feet $recs($side) $perm($side)] {
            set r [lindex $recs($side) $i]
            foreach blk [dict get $r blocks] {
                lassign $blk b u dy
                lappend place($side) [list $b $u [expr {$foot + $dy}]]
            }
            foreach w [dict get $r plan] {
                lassign $w net yc u
                lappend plan($side) [list $net [expr {$foot + $yc}] $u]
            }
            foreach w [dict get $r stubs] {
                lassign $w net yc u0 u1
                lappend stubs($side) [list $net [expr {$foot + $yc}] $u0 $u1]
            }
            foreach d [dict get $r drops] {
                lassign $d u ya yb
                lappend drops($side) [list $u [expr {$foot + $ya}] [expr {$foot + $yb}]]
            }
            set Ytop [expr {max($Ytop, $foot + [dict get $r hs])}]
        }
    }

    # TRUNKS: THE LEFT SIDE'S NETS, THE NETS OF BOTH, THE RIGHT SIDE'S, SO
    # THAT A LEFT AND A RIGHT WIRE MEET ONLY ON A NET OF BOTH.  A RIGHT WIRE
    # THAT WOULD MEET A LEFT ONE GOES TO A COPY OF ITS TRUNK AT THE RIGHT,
    # WHICH A MET1 BRIDGE JOINS TO THE NET'S TRUNK.
    foreach side {left right} { set on($side) [lsort -unique [lmap w $plan($side) {lindex $w 0}]] }
    lappend on(left) $bot $top
    set rest [concat [lrange $trunks 1 1] [lrange $trunks 3 end]]
    set lonly [lmap n $rest {expr {$n in $on(left) && $n ni $on(right) ? $n : [continue]}}]
    set both [lmap n $rest {expr {$n in $on(left) && $n in $on(right) ? $n : [continue]}}]
    set ronly [lmap n $rest {expr {$n ni $on(left) ? $n : [continue]}}]
    set order [concat [list $bot] [lrange $lonly 0 0] [list $top] [lrange $lonly 1 end] $both $ronly]

    # The MiM's points: the bottom plate's via2 in the row gap nearest the
    # middle of its net, the top plate's stack at the middle of the bar.
    foreach side {left right} { foreach w $plan($side) { lappend span([lindex $w 0]) [lindex $w 1] } }
    set mdy [expr {0.5 - $my0}]
    set want [expr {[info exists span($bot)] ? ([tcl::mathfunc::min {*}$span($bot)] + [tcl::mathfunc::max {*}$span($bot)]) / 2.0 : 0}]
    set ygd {}
    foreach yg [dict get $mim gaps] {
        set yg [expr {$yg + $mdy}]
        if {$ygd eq {} || abs($yg - $want) < abs($ygd - $want)} { set ygd $yg }
    }
    lappend span($bot) $ygd
    set ycz [expr {([lindex $ybar 0] + [lindex $ybar 1]) / 2.0 + $mdy}]
    lappend span($top) $ycz
    lappend span(vss) [expr {-$wool_block::ring / 2.0}]

    # Nets whose spans do not meet share a column of the band, each section
    # apart (the first three stand alone, for the MiM); a bridge stays in
    # its net's span.
    foreach net $trunks {
        set lo($net) [tcl::mathfunc::min {*}$span($net)]
        set hi($net) [tcl::mathfunc::max {*}$span($net)]
        if {$net in $ports && $hi($net) - $lo($net) < 1.0} { set hi($net) [expr {$lo($net) + 1.0}] }
    }
    # A net of both sides stands right of every net of both sides whose left
    # wire would meet one of its right wires, as far as these claims do not
    # go round in a circle; a right wire that still meets a left one takes a
    # copy below.
    foreach w $plan(left) {
        lassign $w a ya
        if {$a ni $both} continue
        foreach v $plan(right) {
            lassign $v b yb
            if {$b ni $both || $b eq $a || abs($ya - $yb) >= 0.6} continue
            if {![info exists after($b)] || $a ni $after($b)} { lappend after($b) $a }
        }
    }
    set column 0
    foreach net [lrange $order 0 2] { set slot($net) $column; incr column }
    foreach part [list [lrange $lonly 1 end] $both $ronly] {
        set cols {}
        set left [lsort -command [list wool_block::bylow [array get lo]] $part]
        while {[llength $left]} {
            # the first net whose claims are met, else the one with fewest open
            set pick {}
            set open 1e9
            foreach net $left {
                set n 0
                if {[info exists after($net)]} {
                    foreach a $after($net) { if {$a in $left} { incr n } }
                }
                if {$n < $open} { set pick $net; set open $n }
                if {$n == 0} break
            }
            set left [lsearch -all -inline -not -exact $left $pick]
            set least 0
            if {[info exists after($pick)]} {
                foreach a $after($pick) {
                    if {[info exists slot($a)] && $a ni $left} { set least [expr {max($least, $slot($a) - $column + 1)}] }
                }
            }
            for {set c $least} {1} {incr c} {
                if {$c >= [llength $cols]} { lappend cols {}; break }
                set free 1
                foreach {a b} [lindex $cols $c] {
                    if {$lo($pick) < $b + 1.0 && $hi($pick) > $a - 1.0} { set free 0; break }
                }
                if {$free} break
            }
            lset cols $c [concat [lindex $cols $c] $lo($pick) $hi($pick)]
            set slot($pick) [expr {$column + $c}]
        }
        incr column [llength $cols]
    }
    set tp $wool_block::trunk
    set xb0 [expr {$xleft + 0.5}]
    foreach net $order { set xs($net) [expr {$xb0 + 0.6 + $slot($net) * $tp}] }
    set i $column
    set mdx [expr {$xs($top) - $xbar}]

    set wires {}
    foreach w $plan(left) {
        lassign $w net yc u
        lappend wires [list $net [expr {$xb0 - $u - 0.2}] [expr {$yc - 0.2}] [expr {$xs($net) + 0.13}] [expr {$yc + 0.2}]]
    }
    set copies {}
    set route {}
    foreach w $plan(right) {
        lassign $w net yc u
        set r [list $net [expr {$xs($net) - 0.13}] [expr {$yc - 0.2}] 1e9 [expr {$yc + 0.2}]]
        set to $net
        foreach v $wires {
            if {[wool_block::near $v $r]} {
                set to ${net}+
                if {$net ni $copies} { lappend copies $net }
                break
            }
        }
        lappend route $to
    }
    foreach net $copies { set xs(${net}+) [expr {$xb0 + 0.6 + $i * $tp}]; incr i }
    set xb1 [expr {$xb0 + 0.6 + ($i - 1) * $tp + 0.6}]
    foreach w $plan(right) to $route {
        lassign $w net yc u
        lappend wires [list $net [expr {$xs($to) - 0.13}] [expr {$yc - 0.2}] [expr {$xb1 + $u + 0.2}] [expr {$yc + 0.2}]]
    }

    # BLOCKS, THE LEFT SIDE TURNED
    foreach side {left right} sgn {-1 1} edge [list $xb0 $xb1] {
        foreach p $place($side) {
            lassign $p b u Y
            lassign [dict get $b bb] x0 y0 x1 y1
            set inst [string map [list ${me}_ {}] [dict get $b cell]]
            set X [expr {$sgn > 0 ? $edge + $u : $edge - $u - ($x1 - $x0)}]
            wool::setbox $X $Y $X $Y
            getcell [dict get $b cell]
            identify $inst
            if {$sgn < 0} {
                select cell $inst
                sideways
                select clear
            }
            wool::moveto $inst $X $Y
        }
        foreach s $stubs($side) {
            lassign $s net yc u0 u1
            set xa [expr {$edge + $sgn * $u0}]
            set xd [expr {$edge + $sgn * $u1}]
            wool::rect m1 [expr {min($xa, $xd) - 0.2}] [expr {$yc - 0.2}] [expr {max($xa, $xd) + 0.2}] [expr {$yc + 0.2}]
            wool::rect via1 [expr {$xd - 0.13}] [expr {$yc - 0.16}] [expr {$xd + 0.13}] [expr {$yc + 0.16}]
        }
        foreach d $drops($side) {
            lassign $d u ya yb
            set xd [expr {$edge + $sgn * $u}]
            wool::rect m2 [expr {$xd - 0.15}] [expr {$ya - 0.16}] [expr {$xd + 0.15}] [expr {$yb + 0.16}]
            wool::rect via1 [expr {$xd - 0.13}] [expr {$ya - 0.16}] [expr {$xd + 0.13}] [expr {$ya + 0.16}]
        }
    }
    foreach w $wires to [concat [lmap w $plan(left) {lindex $w 0}] $route] {
        lassign $w net xa ya xb yb
        wool::rect m1 $xa $ya $xb $yb
        set yc [expr {($ya + $yb) / 2.0}]
        wool::rect via1 [expr {$xs($to) - 0.13}] [expr {$yc - 0.16}] [expr {$xs($to) + 0.13}] [expr {$yc + 0.16}]
        lappend tpts($to) $yc
    }

    # MIM: BOTTOM AND LEFT EDGES 0.5 UM IN FROM THE RING
    wool_block::put $me [dict get $mim cell] [expr {$mx0 + $mdx}] [expr {$my0 + $mdy}]
    set Ytop [expr {max($Ytop, $my1 + $mdy)}]
    wool::rect via2 [expr {$xs($bot) - 0.2}] [expr {$ygd - 0.2}] [expr {$xs($bot) + 0.2}] [expr {$ygd + 0.2}]
    lappend tpts($bot) $ygd
    # the top plate's stack, its met2 no wider than the via
    set x $xs($top)
    foreach {layer h} {via2 0.2 m3 0.25 via3 0.2 m4 0.25} {
        wool::rect $layer [expr {$x - $h}] [expr {$ycz - $h}] [expr {$x + $h}] [expr {$ycz + $h}]
    }
    lappend tpts($top) $ycz

    # BRIDGES, EACH AT THE FREE HEIGHT NEAREST THE MIDDLE OF ITS NET
    foreach net $copies {
        set xa $xs($net)
        set xb $xs(${net}+)
        set mid [expr {($lo($net) + $hi($net)) / 2.0}]
        # the trunk may grow only as far as the nets that share its column
        set floor 0.5
        set ceiling 1e9
        foreach other $order {
            if {$other eq $net || $slot($other) != $slot($net)} continue
            if {$hi($other) < $lo($net)} { set floor [expr {max($floor, $hi($other) + 1.0)}] }
            if {$lo($other) > $hi($net)} { set ceiling [expr {min($ceiling, $lo($other) - 1.0)}] }
        }
        set yb {}
        for {set k 0} {$k < 4000} {incr k} {
            set yc [expr {0.005 * round(($mid + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.1) / 0.005)}]
            if {$yc < $floor || $yc > $ceiling} continue
            set r [list $net [expr {$xa - 0.13}] [expr {$yc - 0.2}] [expr {$xb + 0.13}] [expr {$yc + 0.2}]]
            set clash 0
            foreach v $wires { if {[wool_block::near $v $r]} { set clash 1; break } }
            if {!$clash} { set yb $yc; break }
        }
        if {$yb eq {}} { error "wool_block: no free height for the bridge of $net" }
        wool::rect m1 {*}[lrange $r 1 4]
        foreach x [list $xa $xb] {
            wool::rect via1 [expr {$x - 0.13}] [expr {$yb - 0.16}] [expr {$x + 0.13}] [expr {$yb + 0.16}]
        }
        lappend tpts($net) $yb
        lappend tpts(${net}+) $yb
        lappend wires $r
        set lo($net) [expr {min($lo($net), $yb)}]
        set hi($net) [expr {max($hi($net), $yb)}]
    }

    # RING TIE, TRUNKS, PORTS AND PROBES
    set yr [expr {-$wool_block::ring / 2.0}]
    wool::rect via1 [expr {$xs(vss) - 0.13}] [expr {$yr - 0.16}] [expr {$xs(vss) + 0.13}] [expr {$yr + 0.16}]
    lappend tpts(vss) $yr
    foreach net $trunks { lappend tpts($net) $lo($net) $hi($net) }
    foreach key [concat $order [lmap n $copies {string cat $n +}]] {
        set net [string trimright $key +]
        set x $xs($key)
        set y0 [tcl::mathfunc::min {*}$tpts($key)]
        set y1 [tcl::mathfunc::max {*}$tpts($key)]
        if {$net in $ports && $y1 - $y0 < 1.0} { set y1 [expr {$y0 + 1.0}] }
        wool::rect m2 [expr {$x - 0.15}] [expr {$y0 - 0.2}] [expr {$x + 0.15}] [expr {$y1 + 0.2}]
        if {$key ne $net} continue
        if {$net in $ports && $net ne "vss"} {
            wool::pin $net metal2 [expr {$x - 0.15}] [expr {$y1 - 0.5}] [expr {$x + 0.15}] [expr {$y1 + 0.2}]
        }
        if {$net in $probes} {
            set yl [expr {($y0 + $y1) / 2.0}]
            wool::setbox [expr {$x - 0.15}] [expr {$yl - 0.15}] [expr {$x + 0.15}] [expr {$yl + 0.15}]
            label $net c metal2
        }
    }
    foreach net $probes {
        if {$net ni $order} { puts "$me: probe $net has no trunk, so no label" }
    }

    set Xright [expr {$xb1 + ([info exists reach(right)] ? $reach(right) : 0) + 0.5}]
    set Xright [expr {0.005 * ceil($Xright / 0.005)}]
    set Ytop [expr {0.005 * ceil($Ytop / 0.005)}]
    set Ytop [expr {$Ytop + 0.5}]
    wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind p -net vss -width $wool_block::ring -label 1
    puts "$me: [llength $trunks] nets on $i columns, [llength $both] of both sides, copies of [join $copies {, }], [format %.2f $Xright] x [format %.2f $Ytop] um inside the ring"
}

# Whether two met1 wires {net x0 y0 x1 y1} break the spacing rules: they
# stand apart by less than 0.14 um, or touch while on different nets or,
# on one net, at different heights, where two via1 on one trunk could
# come closer than 0.17 um.
proc wool_block::near {r1 r2} {
    lassign $r1 n1 a0 b0 a1 b1
    lassign $r2 n2 c0 d0 c1 d1
    set dx [expr {max($c0 - $a1, $a0 - $c1)}]
    set dy [expr {max($d0 - $b1, $b0 - $d1)}]
    if {$dx <= 0 && $dy <= 0} { return [expr {$n1 ne $n2 || abs($b0 + $b1 - $d0 - $d1) > 0.01}] }
    return [expr {$dx < 0.14 && $dy < 0.14}]
}

# Stack BLOCKS upward from DY, at U from the band, onto the caller's list
# LISTVAR of {block u dy}; two n-well blocks touch, so that their wells
# merge, others stand wool_block::gap apart.  Returns the top's dy.
proc wool_block::pile {blocks dy listvar u} {
    upvar $listvar list
    set last {}
    foreach b $blocks {
        if {$last ne {}} {
            set dy [expr {$dy + ([wool_block::wells [list $last]] && [wool_block::wells [list $b]] ? 0.0 : $wool_block::gap)}]
        }
        lappend list [list $b $u $dy]
        lassign [dict get $b bb] x0 y0 x1 y1
        set dy [expr {$dy + $y1 - $y0}]
        set last $b
    }
    return $dy
}

# Whether a block of BLOCKS is bounded by an n-well.
proc wool_block::wells {blocks} {
    foreach b $blocks { if {[dict exists $b well] && [dict get $b well]} { return 1 } }
    return 0
}

# The gap from a shelf's stack to a column with N pads: their drops, and
# no less than two n-wells must stand apart.
proc wool_block::hgap {n} {
    return [expr {max($n * $wool_block::pitch + 0.8, 1.3)}]
}

# Order of two nets by the low ends of their spans, LOWS a dict.
proc wool_block::bylow {lows a b} {
    set d [expr {[dict get $lows $a] - [dict get $lows $b]}]
    return [expr {$d < 0 ? -1 : $d > 0 ? 1 : [string compare $a $b]}]
}

# The feet of a side's shelves RECS stacked in the order PERM, from 0.5 um:
# shelves stand wool_block::gap apart, and two n-wells 1.3 um or more.
proc wool_block::feet {recs perm} {
    set y 0.5
    set lastwell 0
    set feet {}
    foreach i $perm {
        set r [lindex $recs $i]
        if {[dict get $r well] && $lastwell} {
            set y [expr {$y + max(0.0, 1.3 - [dict get $r ch] - $wool_block::gap)}]
        }
        lappend feet $y
        set lastwell [dict get $r well]
        set y [expr {$y + [dict get $r hs] + $wool_block::gap}]
    }
    return $feet
}

# The area of the floor for the shelves of both sides in their order
# (arrays RECSVAR and PERMVAR of the caller, by side), EDGE um wide beside
# the band's columns that the nets' spans need, and a little of the spans'
# total length; huge when a shelf with met3 stands below FLOOR on the left.
proc wool_block::spancost {recsvar permvar floor edge} {
    upvar $recsvar recs $permvar perm
    set top 0.0
    foreach side {left right} {
        foreach i $perm($side) foot [wool_block::feet $recs($side) $perm($side)] {
            set r [lindex $recs($side) $i]
            if {$side eq "left" && [dict get $r m3] && $foot < $floor} { return 1e9 }
            set top [expr {max($top, $foot + [dict get $r hs])}]
            foreach w [dict get $r plan] {
                set net [lindex $w 0]
                set y [expr {$foot + [lindex $w 1]}]
                set on($net,$side) 1
                if {![info exists lo($net)]} { set lo($net) $y; set hi($net) $y; continue }
                if {$y < $lo($net)} { set lo($net) $y }
                if {$y > $hi($net)} { set hi($net) $y }
            }
        }
    }
    # each section of the band packed apart, as twin packs it
    set columns 3
    set length 0.0
    foreach part {1 2 3} {
        set spans {}
        foreach net [array names lo] {
            set l [info exists on($net,left)]
            set r [info exists on($net,right)]
            if {($l && !$r ? 1 : $l && $r ? 2 : 3) == $part} { lappend spans [list $lo($net) $hi($net)] }
        }
        set tops {}
        foreach s [lsort -real -index 0 $spans] {
            lassign $s a b
            set length [expr {$length + $b - $a}]
            set found -1
            for {set c 0} {$c < [llength $tops]} {incr c} {
                if {[lindex $tops $c] + 1.0 < $a} { set found $c; break }
            }
            if {$found < 0} { lappend tops $b } else { lset tops $found $b }
        }
        incr columns [llength $tops]
    }
    return [expr {($edge + $columns * $wool_block::trunk) * ($top + 2.0) + 0.01 * $length}]
}

# Whether a block of GROUP has met3 of its own.
proc wool_block::m3 {group} {
    foreach b $group { if {[dict exists $b m3]} { return 1 } }
    return 0
}

# Width and height of a group, its rows stacked.
proc wool_block::gsize {group} {
    set w 0
    set h [expr {-$wool_block::gap}]
    foreach b $group {
        lassign [dict get $b bb] x0 y0 x1 y1
        set w [expr {max($w, $x1 - $x0)}]
        set h [expr {$h + $y1 - $y0 + $wool_block::gap}]
    }
    return [list $w $h]
}

# Shelve GROUPS, widest first, on a side W um wide until it is H um tall
# (no limit if H is empty).  A shelf is a stack of groups on the band and
# a stack of single-row groups beyond it, the tallest that fits first; PADS gives
# each row's count of pads on trunks, which sets the gap for its drops.  A
# group with met3 (m3 in a block's dict) stands no lower than FLOOR.
# Returns {shelves height rest}, each shelf {rows outer}.
proc wool_block::twinshelve {pool W H pads {floor 0}} {
    set gap $wool_block::gap
    set pitch $wool_block::pitch
    set shelves {}
    set height [expr {-$gap}]
    set rest {}
    while {[llength $pool]} {
        set g [lindex $pool 0]
        set pool [lrange $pool 1 end]
        lassign [wool_block::gsize $g] w h
        set low [expr {$height + $gap < $floor}]
        if {$w > $W || ($H ne {} && $height + $gap + $h > $H) || ($low && [wool_block::m3 $g])} { lappend rest $g; continue }

        # columns beyond it, each started by the tallest single row that
        # fits and stacked up to the shelf's height
        set cols {}
        set colh {}
        set used $w
        set on 0
        set cap $h
        while 1 {
            set pick {}
            set ph 0
            foreach c $pool {
                if {[llength $c] != 1 || ($low && [wool_block::m3 $c])} continue
                lassign [wool_block::gsize $c] cw chh
                set n [dict get $pads [dict get [lindex $c 0] cell]]
                if {$used + [wool_block::hgap $n] + $cw <= $W && $chh > $ph} { set pick $c; set ph $chh; set pw $cw; set pn $n }
            }
            if {$pick eq {}} break
            set k [lsearch -exact $pool $pick]
            set pool [lreplace $pool $k $k]
            set cap [expr {max($cap, $ph)}]
            set col [list [lindex $pick 0]]
            set keep {}
            foreach c $pool {
                if {[llength $c] == 1 && !($low && [wool_block::m3 $c])} {
                    lassign [wool_block::gsize $c] cw chh
                    set n [dict get $pads [dict get [lindex $c 0] cell]]
                    if {$used + [wool_block::hgap [expr {$pn + $n}]] + max($pw, $cw) <= $W && $ph + $gap + $chh <= $cap} {
                        lappend col [lindex $c 0]
                        set ph [expr {$ph + $gap + $chh}]
                        set pw [expr {max($pw, $cw)}]
                        incr pn $n
                        continue
                    }
                }
                lappend keep $c
            }
            set pool $keep
            lappend cols $col
            lappend colh $ph
            set used [expr {$used + [wool_block::hgap $pn] + $pw}]
            incr on $pn
        }
        set ch [expr {$on ? 0.35 + ($on - 1) * $pitch + 0.55 : 0}]

        # the channel over the stack, beside the tallest column, where both
        # the stack and the other columns leave it room
        set roof $cap
        set over 0
        if {[llength $cols]} {
            set tall [tcl::mathfunc::max {*}$colh]
            set k [lsearch -exact -real $colh $tall]
            set others [concat 0 [lreplace $colh $k $k]]
            if {$h + $ch <= $tall && [tcl::mathfunc::max {*}$others] + $ch <= $tall} {
                set roof [expr {$tall - $ch}]
                set over 1
            }
        }

        # the band's stack filled up to the same height
        set rows $g
        set added {}
        set hs $h
        set limit [expr {$W - ($used - $w)}]
        set keep {}
        foreach c $pool {
            lassign [wool_block::gsize $c] cw chh
            if {$cw <= $limit && $hs + $gap + $chh <= $roof && !($low && [wool_block::m3 $c])} {
                lappend rows {*}$c
                lappend added $c
                set hs [expr {$hs + $gap + $chh}]
            } else {
                lappend keep $c
            }
        }
        set pool $keep
        if {$over} {
            set hs [expr {$cap + 0.9}]
        } else {
            set hs [expr {$ch + max($hs, $cap) + max(0.0, 1.3 - $ch - $gap)}]
        }
        if {$H ne {} && $height + $gap + $hs > $H} {
            # the shelf came out too tall: its groups wait for the other side
            lappend rest $g {*}[lmap b [concat {*}$cols] {list $b}] {*}$added
            continue
        }
        lappend shelves [list $rows $cols]
        set height [expr {$height + $gap + $hs}]
    }
    return [list $shelves [expr {max(0, $height)}] $rest]
}
