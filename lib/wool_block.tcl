# Placer and router of the blocks built from WOOL's primitives.

namespace eval wool_block {
    # LAYOUT CONSTANTS (um)
    variable pitch 1.0               ;# buses, drops and trunks
    variable wire  0.5
    variable via   0.40              ;# via1, via2 and via3 squares of a stack
    variable pad   0.50              ;# their metal pads
    variable gap   2.0               ;# between blocks
    variable ring  0.47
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

# One row of single devices of one kind, a dummy at each end, in a guard
# ring of net BODY.  DEVICES: {name drain gate source ...}.  Drains and
# sources go down to met3 tracks below the row, gates up to tracks above
# it; the body's track is tied to the ring.  Returns {box pins}, each pin
# {net x0 y0 x1 y1}: a track's left end, on met3.
proc wool_block::devrow {model w l body devices} {
    set gen sky130_fd_pr__$model
    set top [cellname list self]
    wool::device $gen U_0 0 0 [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0]
    set cell {}
    foreach c [cellname list children $top] {
        if {[string match ${gen}_* $c]} { set cell $c }
    }
    if {$cell eq {}} { error "wool_block: the kit generator $gen drew no cell" }
    set geo [wool_mirror::measure $top U_0 $model]
    dict with geo {}

    set margin 1.0
    set trk $wool_block::pitch
    set htw [expr {$wool_block::wire / 2.0}]
    set dw [expr {$dx1 - $dx0}]
    set P [expr {$dw + 0.6}]
    set sxl [expr {($sx0 + $sx1) / 2.0 - $dx0}]
    set sxr [expr {$dw - $sxl}]
    set sw [expr {($sx1 - $sx0) / 2.0}]
    set gxc [expr {($gx0 + $gx1) / 2.0 - $dx0}]
    set diffh [expr {$dy1 - $dy0}]

    # nets of the two channels, the body's track first
    set low [list $body]
    set high {}
    foreach {name d g s} $devices {
        foreach n [list $d $s] { if {$n ni $low} { lappend low $n } }
        if {$g ni $high} { lappend high $g }
    }

    # vertical plan, y = 0 at the ring's inner bottom edge
    set i 0
    foreach n $low { set ylo($n) [expr {$margin + $i * $trk}]; incr i }
    set yM [expr {$margin + ($i - 1) * $trk + $htw + $margin}]
    set yg0 [expr {$yM + $gy0 - $dy0}]
    set yg1 [expr {max($yM + $gy1 - $dy0, $yg0 + 0.38)}]
    set i 0
    foreach n $high { set yhi($n) [expr {$yg1 + $margin + $htw + $i * $trk}]; incr i }
    set Ytop [expr {$yg1 + $margin + ($i - 1) * $trk + 2 * $htw + $margin}]
    set Ytop [expr {0.005 * round($Ytop / 0.005)}]

    # devices: column 0 and the last are the dummies
    set n [expr {[llength $devices] / 4}]
    set ncol [expr {$n + 2}]
    set X0 1.0
    set Xright [expr {$X0 + ($ncol - 1) * $P + $dw + 1.0}]
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$X0 + $c * $P - $dx0}]
        if {$c == 0} {
            wool::moveto U_0 $x [expr {$yM - $dy0}]
        } else {
            wool_mirror::place $cell D_$c $x [expr {$yM - $dy0}]
        }
    }

    # drains (left strip) and sources (right strip) down, gates up
    set hm2 0.13
    set xend 0
    set c 0
    foreach {name d g s} $devices {
        incr c
        set xd [expr {$X0 + $c * $P}]
        foreach {xs net} [list [expr {$xd + $sxl}] $d [expr {$xd + $sxr}] $s] {
            wool_mirror::via1 $xs $yM {}
            wool_mirror::totrack $xs $yM [expr {$yM + $wool_mirror::v1y}] $ylo($net)
        }
        # the gate contact's met1 is lower than a via1: a pad grows it upward
        set xg [expr {$xd + $gxc}]
        set yv [expr {$yg0 + 0.19}]
        wool::rect m1 [expr {$xg - 0.22}] $yg0 [expr {$xg + 0.22}] [expr {$yg0 + 0.38}]
        wool::rect via1 [expr {$xg - 0.13}] [expr {$yv - 0.13}] [expr {$xg + 0.13}] [expr {$yv + 0.13}]
        wool_mirror::totrack $xg [expr {$yv - 0.19}] [expr {$yv + 0.19}] $yhi($g)
        set xend [expr {$xd + $sxr + 0.3}]
    }

    # dummies: a met1 plate from the ring over strips and gate contact
    set cr [expr {$ncol - 1}]
    set ytp [expr {$yg1 + 0.10}]
    wool::rect m1 -0.20 $yM [expr {$X0 + $dw - ($sx0 - $dx0)}] $ytp
    wool::rect m1 [expr {$X0 + $cr * $P + ($sx0 - $dx0)}] $yM [expr {$Xright + 0.20}] $ytp

    # well and ring
    if {[string match p* $model]} {
        wool::rect nwell 0 0 $Xright $Ytop
        set kind n
    } else {
        set kind p
    }
    set outer [wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind $kind -net $body \
        -width $wool_block::ring -label 0]
    lassign $outer ox0 oy0 ox1 oy1

    # body track tied to the ring's left side
    set xr [expr {-$wool_block::ring / 2.0}]
    set h [expr {$wool_block::via / 2.0}]
    set p [expr {$wool_block::pad / 2.0}]
    foreach m {m1 m2} { wool::rect $m [expr {$xr - $p}] [expr {$ylo($body) - $p}] [expr {$xr + $p}] [expr {$ylo($body) + $p}] }
    foreach v {via1 via2} { wool::rect $v [expr {$xr - $h}] [expr {$ylo($body) - $h}] [expr {$xr + $h}] [expr {$ylo($body) + $h}] }

    # tracks
    set Xp0 [expr {$ox0 - 0.6}]
    set pins {}
    foreach {arr nets} [list ylo $low yhi $high] {
        foreach net $nets {
            set y [set ${arr}($net)]
            wool::rect m3 $Xp0 [expr {$y - $htw}] $xend [expr {$y + $htw}]
            lappend pins [list $net $Xp0 [expr {$y - $htw}] [expr {$Xp0 + 0.5}] [expr {$y + $htw}]]
        }
    }
    puts "wool_block: row of $model w $w l $l: [join [lmap {a b c d} $devices {set a}] { }]"
    return [list [list $Xp0 $oy0 $ox1 $oy1] $pins]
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

# A mirror and the tie of its ring to its source track.  MAP: port net ...
proc wool_block::mirror {cell args map} {
    set bb [wool_block::sub $cell {
        wool_mirror {*}$args
        set ys [wool_block::labelbox s]
        set ys [expr {([lindex $ys 1] + [lindex $ys 3]) / 2.0}]
        set xr [expr {-$wool_mirror::ringw / 2.0}]
        set h [expr {$wool_block::via / 2.0}]
        set p [expr {$wool_block::pad / 2.0}]
        foreach m {m1 m2} { wool::rect $m [expr {$xr - $p}] [expr {$ys - $p}] [expr {$xr + $p}] [expr {$ys + $p}] }
        foreach v {via1 via2} { wool::rect $v [expr {$xr - $h}] [expr {$ys - $h}] [expr {$xr + $h}] [expr {$ys + $h}] }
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

proc wool_block::singlerow {cell model w l devices} {
    set body [expr {[string match p* $model] ? "vdd" : "vss"}]
    set bb [wool_block::sub $cell {
        lassign [wool_block::devrow $model $w $l $body $devices] box pins
        set esc {}
        foreach p $pins { lappend esc [list left3 {*}$p] }
    }]
    return [dict create cell $cell bb $bb esc $esc left [wool_block::reserve $esc]]
}

# ---- assembly ------------------------------------------------------------------

# Shelve the blocks of MAIN (a column, bottom to top) and SHELF (three
# shelves below it, filled in order), cut SINGLES ({name model w l drain
# gate source ...}) into rows of one model and size, join every net reached
# in more than one place by a met4 trunk, pin the PORTS on met4 at the
# trunks' tops, label the PROBES, and ring it all on vss.  ME names the
# cell, and prefixes the cells of the rows.  ORDER, if given, is the order
# of the trunks from the left (nets it leaves out follow, by name); a block
# sets it to keep quiet nets between the ones that must not couple.  WIDTH,
# if given, is the shelves' width in um in place of the main column's; with
# an empty MAIN and a WIDTH that holds them all, every block stands in one
# row in the order given, and each net is one bus over the blocks it joins.
proc wool_block::assemble {me main shelf singles ports probes {order {}} {width {}}} {
    set pitch $wool_block::pitch
    set kinds {}
    foreach {name model w l d g s} $singles {
        set key [list $model $w $l]
        if {$key ni $kinds} { lappend kinds $key }
        lappend rows($key) $name $d $g $s
    }
    # a long row is cut in rows no wider than the main column
    set W 0
    foreach b $main {
        lassign [dict get $b bb] x0 y0 x1 y1
        set W [expr {max($W, $x1 - $x0)}]
    }
    if {$width ne {}} { set W $width }
    set k 0
    foreach key $kinds {
        set l [lindex $key 2]
        set most [expr {max(1, int(($W - 6.0) / ($l + 1.2)) - 2)}]
        set n [expr {[llength $rows($key)] / 4}]
        set parts [expr {($n + $most - 1) / $most}]
        set per [expr {($n + $parts - 1) / $parts}]
        for {set i 0} {$i < $n} {incr i $per} {
            set part [lrange $rows($key) [expr {4 * $i}] [expr {4 * ($i + $per) - 1}]]
            lappend shelf [wool_block::singlerow ${me}_row$k {*}$key $part]
            incr k
        }
    }

    # ---- shelving: shelf a below the first channel, b above it, c above
    # the second channel, and what is left on top of the main column
    foreach s {a b c} { set used($s) 0; set in($s) {} }
    foreach b $shelf {
        lassign [dict get $b bb] x0 y0 x1 y1
        set need [expr {[dict get $b left] + $x1 - $x0 + $wool_block::gap}]
        set where main
        foreach s {a b c} {
            if {$used($s) + $need <= $W + $wool_block::gap} { set where $s; break }
        }
        if {$where eq "main"} {
            if {[dict get $b left] > 0 && [llength [dict get $b esc]] == [llength [lsearch -all -index 0 [dict get $b esc] left3]]} {
                lappend main $b
                continue
            }
            set where [lindex [lsort -real -index 1 [list [list a $used(a)] [list b $used(b)] [list c $used(c)]]] 0 0]
        }
        lappend in($where) $b
        set used($where) [expr {$used($where) + $need}]
    }

    foreach s {a b c} {
        puts "$me: shelf $s: [join [lmap b $in($s) {string map [list ${me}_ {}] [dict get $b cell]}] { }] ([format %.1f $used($s)] of [format %.1f [expr {$W + $wool_block::gap}]] um)"
    }
    puts "$me: main column: [join [lmap b $main {string map [list ${me}_ {}] [dict get $b cell]}] { }]"

    # ---- nets: where each one is reached
    foreach s {a b c} {
        set nets($s) {}
        foreach b $in($s) {
            foreach e [dict get $b esc] {
                set net [lindex $e 1]
                if {$net ni $nets($s)} { lappend nets($s) $net }
            }
        }
    }
    # a trunk joins the places that reach a net: the shelves' buses and each
    # block of the main column
    set places {}
    foreach s {a b c} {
        foreach net $nets($s) { dict lappend places $net $s }
    }
    set k 0
    foreach b $main {
        foreach e [dict get $b esc] {
            set net [lindex $e 1]
            if {![dict exists $places $net] || "m$k" ni [dict get $places $net]} {
                dict lappend places $net m$k
            }
        }
        incr k
    }
    set trunks {}
    set named [lsort [dict keys $places]]
    set first [lmap n $order {expr {$n in $named ? $n : [continue]}}]
    foreach net [concat $first [lmap n $named {expr {$n in $first ? [continue] : $n}}]] {
        if {[llength [dict get $places $net]] > 1 || $net in $ports} { lappend trunks $net }
    }
    set i 0
    foreach net $trunks { set xt($net) [expr {2.0 + $i * $pitch}]; incr i }
    set xband [expr {2.0 + $i * $pitch + 1.0}]

    # ---- vertical plan (y = 0: the outer ring's inner edge)
    foreach s {a b c} {
        set H($s) 0
        foreach b $in($s) {
            lassign [dict get $b bb] x0 y0 x1 y1
            set H($s) [expr {max($H($s), $y1 - $y0)}]
        }
    }
    set ya1 [expr {2.0 + $H(a)}]
    set y [expr {$ya1 + 1.5}]
    foreach s {a b} {
        foreach net $nets($s) { set ybus($s,$net) $y; set y [expr {$y + $pitch}] }
        set y [expr {$y + 1.0}]
    }
    set yb0 [expr {$y + 0.5}]
    set y [expr {$yb0 + $H(b)}]
    set yc0 $y
    if {[llength $in(c)]} {
        set y [expr {$y + 1.5}]
        foreach net $nets(c) { set ybus(c,$net) $y; set y [expr {$y + $pitch}] }
        set yc0 [expr {$y + 1.5}]
        set y [expr {$yc0 + $H(c)}]
    }
    set y [expr {$y + $wool_block::gap}]

    # ---- placement
    set placed {}
    foreach s {a b c} {
        set x $xband
        foreach b $in($s) {
            lassign [dict get $b bb] x0 y0 x1 y1
            set x [expr {$x + [dict get $b left]}]
            set yy [expr {$s eq "a" ? $ya1 - ($y1 - $y0) : $s eq "b" ? $yb0 : $yc0}]
            lappend placed [list $b $s [expr {$x - $x0}] [expr {$yy - $y0}]]
            set x [expr {$x + $x1 - $x0 + $wool_block::gap}]
        }
    }
    foreach b $main {
        lassign [dict get $b bb] x0 y0 x1 y1
        set x [expr {$xband + [dict get $b left]}]
        lappend placed [list $b main [expr {$x - $x0}] [expr {$y - $y0}]]
        set y [expr {$y + $y1 - $y0 + $wool_block::gap}]
    }
    set Ytop [expr {$y - $wool_block::gap + 2.0}]
    set Xright 0
    set k 0
    foreach p $placed {
        lassign $p b s dx dy
        lassign [dict get $b bb] x0 y0 x1 y1
        set inst [string map [list ${me}_ {}] [dict get $b cell]]
        wool::setbox [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x0 + $dx}] [expr {$y0 + $dy}]
        getcell [dict get $b cell]
        identify $inst
        select clear
        wool::moveto $inst [expr {$x0 + $dx}] [expr {$y0 + $dy}]
        set Xright [expr {max($Xright, $x1 + $dx + 2.0)}]
    }

    # ---- escapes to drops (shelves) and trunks (main column)
    set drops {}
    foreach p $placed {
        lassign $p b s dx dy
        set k 0
        foreach e [dict get $b esc] {
            set kind [lindex $e 0]
            set net [lindex $e 1]
            switch $kind {
                left3 - left2 {
                    lassign [lrange $e 2 5] x0 y0 x1 y1
                    set x0 [expr {$x0 + $dx}]; set x1 [expr {$x1 + $dx}]
                    set yc [expr {($y0 + $y1) / 2.0 + $dy}]
                    set layer [expr {$kind eq "left3" ? "m3" : "m2"}]
                    set from [expr {$kind eq "left3" ? 3 : 2}]
                    if {$s eq "main"} {
                        if {![info exists xt($net)]} continue
                        set xd $xt($net)
                    } else {
                        set xd [expr {$x0 - 0.75 - $k * $pitch}]
                        incr k
                    }
                    wool_block::hwire $layer $xd [expr {$x0 + 0.25}] $yc
                    wool_block::stack $from $xd $yc
                    if {$s eq "main"} {
                        lappend tpts($net) $yc
                    } else {
                        lappend drops [list $s $net $xd $yc]
                    }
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
                    set yc [expr {($s eq "a" ? $yhi : $ylo) + $dy}]
                    if {$from < 4} { wool_block::stack $from $x $yc }
                    lappend drops [list $s $net $x $yc]
                }
            }
        }
    }

    # ---- drops and buses
    foreach d $drops {
        lassign $d s net x yc
        set yb $ybus($s,$net)
        wool_block::vwire m4 $x $yc $yb
        wool_block::stack 3 $x $yb
        lappend bx($s,$net) $x
    }
    foreach s {a b c} {
        foreach net $nets($s) {
            set xs $bx($s,$net)
            if {[info exists xt($net)]} {
                lappend xs $xt($net)
                wool_block::stack 3 $xt($net) $ybus($s,$net)
                lappend tpts($net) $ybus($s,$net)
            }
            wool_block::hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ybus($s,$net)
        }
    }

    # ---- outer ring, its tie to the vss trunk, trunks and ports
    lappend tpts(vss) [expr {-$wool_block::ring / 2.0}]
    wool_block::stack 1 $xt(vss) [expr {-$wool_block::ring / 2.0}]
    foreach net $trunks {
        set ys $tpts($net)
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports && $net ne "vss"} {
            set y1 [expr {$y1 + 1.0}]
        }
        wool_block::vwire m4 $xt($net) $y0 $y1
        if {$net in $ports && $net ne "vss"} {
            wool::pin $net metal4 [expr {$xt($net) - 0.25}] [expr {$y1 - 0.5}] [expr {$xt($net) + 0.25}] [expr {$y1 + 0.25}]
        }
    }

    # ---- labels of the inner nets that the benches probe
    foreach net $probes {
        if {[info exists xt($net)]} {
            set y [tcl::mathfunc::max {*}$tpts($net)]
            wool::setbox [expr {$xt($net) - 0.25}] [expr {$y - 0.25}] [expr {$xt($net) + 0.25}] [expr {$y + 0.25}]
            label $net c metal4
            continue
        }
        foreach s {a b c} {
            if {[info exists ybus($s,$net)]} {
                set x [tcl::mathfunc::min {*}$bx($s,$net)]
                wool::setbox [expr {$x - 0.25}] [expr {$ybus($s,$net) - 0.25}] [expr {$x + 0.25}] [expr {$ybus($s,$net) + 0.25}]
                label $net c metal3
                break
            }
        }
    }

    wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind p -net vss -width $wool_block::ring -label 1
    puts "$me: shelves of [llength $in(a)], [llength $in(b)] and [llength $in(c)] blocks, main column [llength $main], [llength $trunks] trunks, [format %.2f $Xright] x [format %.2f $Ytop] um inside the ring"
}
