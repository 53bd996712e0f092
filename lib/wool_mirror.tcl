# wool_mirror: a 1.8 V current mirror of equal unit fingers (nfet or
# pfet), interleaved in one row, with a dummy at each row end, an optional
# cascode row, and a guard ring that ties the body.
#
#   wool_mirror ?-flavour DEV? ?-w UM? ?-l UM? ?-ratio LIST? ?-cascode 0|1?
#               ?-diode 0|1? ?-b NAME? ?-rows N? ?-margin UM? ?-join 0|1?
#               ?-fold 0|1?
#
#   -flavour  the kit device of every unit: nfet_01v8, nfet_01v8_lvt,
#             pfet_01v8_lvt or pfet_01v8 (default pfet_01v8_lvt); pfet_01v8
#             takes -diode 0 only, because a diode-connected plain PMOS needs
#             1.2 V at ss, -40 C
#   -w, -l    width and length of one unit finger in um, on the 0.005 um grid,
#             from the kit generator's wmin and lmin up to 100 um (the models'
#             last bin): w >= 0.42 for all four; l >= 0.15 for nfet_01v8,
#             nfet_01v8_lvt and pfet_01v8, l >= 0.35 for pfet_01v8_lvt
#             (default 2 and 4)
#   -ratio    units of each branch, whole numbers >= 1, the input branch
#             first: {1 1 2} is d_in of 1 unit, d_out0 of 1, d_out1 of 2
#             (default {1 1 2}); at most 64 units in all
#   -cascode  0: one row (default); 1: a second row of cascode units of the
#             same size and order above the mirror row, gates on port vc
#   -diode    1: d_in is the diode (default); 0: no diode, the mirror gate
#             is port g, driven from outside (d_in is then one more output)
#   -b        port name of the body (default b): the guard ring's net, which
#             also holds every dummy off
#   -rows     bands the row order is cut into, from 1 (default) to the
#             number of units; needs room for the gate tracks (l >= about
#             0.8 um)
#   -margin   um between a row and a channel, and between a channel or a
#             row and the ring, from 0.6 to 10 (default 1.0)
#   -join     1: the bands' tracks are joined in the cell (default); 0: every
#             band's tracks run out on the left, for the level above to join
#   -fold     1: the bands go in pairs that share their channel of branch
#             tracks, one of each pair drawn upside down (default 0); needs
#             an even -rows and l >= about 3 um
#
# Ports: d_in, d_out0, d_out1, ... (one per entry of -ratio after the
# first), s (the mirror units' sources), b (body, the ring), and vc with
# -cascode 1, and g with -diode 0.  s and b are separate ports: the cell does not tie them (the
# default instance does not either); the level above ties s to b where the
# mirror's source is its rail.
#
# Order of the units in a row (common-centroid-like): every branch with n
# units puts floor(n/2) units in the left half of the row and as many in the
# mirror image on the right half; inside the half the units of all branches
# are spread by ideal position (unit j of a branch with p pairs at
# (j + 0.5) / p, ties by branch order), so no branch bunches up.  The odd
# units (one of each branch with an odd count) stand in the middle, in
# branch order.  Every branch with an even count is centred on the row's
# middle exactly; an odd one is off by at most half the middle group.
# E.g. {1 1 2}: C A B C (A = d_in, B = d_out0, C = d_out1); {2 2 4}:
# C A B C C B A C.  Then one dummy at each end: D C A B C D for {1 1 2}.
#
# Bands.  With -rows N the row order is cut into N pieces of equal length,
# stacked bottom to top in one ring, each a band of its own with the
# channels and gate buses of a single row, and a short last band is filled
# with dummies.  The order is its own mirror image, so where N divides the
# number of units, or N is 2, band k and band N-1-k are mirror images and
# every even branch keeps its centroid at the array's centre.  The mirror
# gate always gets a gate track then.  Each track runs on over the ring on
# the right to a met2 column of its net, which joins the bands, and the
# ports stay on the first band (-join 0: every band's tracks run out on the
# left instead).  With -fold 1 the upper band of each pair (the lower one
# without a cascode) is drawn upside down with its branch tracks in
# reverse, so that they land on the other band's, and its straps into that
# channel step 1 um in over the gate to pass the other band's.  A tap bar
# between the bands, or between the pairs, keeps every unit within the
# latch-up distance of a tap.
#
# Drawing.  Every unit is one device of Magic's own kit generator (nf 1,
# gate contact on top only, no guard ring of its own); all units are copies
# of one generated cell, and the dummies are copies of it too.  A unit's two
# diffusion strips (met1, left and right of the gate) are its terminals: the
# left strip is the mirror unit's drain, the right strip its source.
#   - One row: the sources go down on met2 to the s track, the drains down
#     on met2 to their branch's track, all met3 tracks in a channel below the
#     row (via1 on the strip, via2 on the track).  The gate contacts are
#     joined by a met1 gate bus over the row, and the left strip of every
#     d_in unit runs up on met1 into that bus (the diode connection).
#   - -cascode 1: a second row of the same cell above, in the same columns.
#     Column by column a met2 strap joins the mirror unit's left strip (its
#     drain) to the cascode unit's left strip (its source): one internal node
#     per unit.  The mirror's sources go down to the s track below; the
#     cascode units' right strips (drains) go up on met2 to their branch's
#     met3 track in a channel above.  The cascode gates are joined by their
#     own met1 bus; the mirror gate bus takes d_in through a met2 strap
#     from each d_in cascode unit's drain strip down to a via1 on the bus.
#   - Gate tracks: a gate bus that is a port (vc, and g with -diode 0) has
#     a met3 track over it, joined to it by a via1 and via2 stack on every
#     active unit's gate, half way between its strips.  A unit too short
#     for the stack between the met2 straps there (l under about 0.8 um)
#     gets no gate tracks, and the port is labelled on the bus's met1.
#   - Dummies: a met1 plate over the dummy covers its two strips and its
#     gate contact and runs to the ring, so gate, drain, source and body are
#     all on the body net b (off: Vgs = 0).
#   - Ring: wool_guard_ring -kind p (nfet) or -kind n (pfet, with an n-well
#     painted over the whole inner box, so all units sit in one n-well that
#     the ring ties), net b, labelled on its met1.
#   - The tracks (met3), gate tracks included, run from left of the ring
#     over it to the last column; each is labelled with its port at its
#     left end.
# Returns the cell's outer box in microns {x0 y0 x1 y1}.

namespace eval wool_mirror {
    # The kit generator's least l and w of each flavour (sky130A.tcl
    # sky130::sky130_fd_pr__<dev>_defaults lmin and wmin; the models' bins
    # start there too: nfet_01v8_lvt at l 0.15, pfet_01v8_lvt at l 0.35).
    variable kit {
        nfet_01v8     {lmin 0.15 wmin 0.42 ring p}
        nfet_01v8_lvt {lmin 0.15 wmin 0.42 ring p}
        pfet_01v8_lvt {lmin 0.35 wmin 0.42 ring n}
        pfet_01v8     {lmin 0.15 wmin 0.42 ring n}
    }
    variable lmax 100.0      ;# the models' last bin ends at 100 um
    variable wmax 100.0
    variable maxunits 64
    # Layout constants, in microns.
    variable gap     0.60    ;# diffusion to diffusion between columns
    variable side    1.00    ;# diffusion to the ring's inner edge, left and right
    variable rowsep  0.80    ;# gate bus top to the next row's diffusion
    variable trk     1.00    ;# met3 track pitch
    variable trkw    0.50    ;# met3 track width
    variable v1x     0.26    ;# via1 on a strip: 0.26 wide, 0.32 tall
    variable v1y     0.32
    variable v2x     0.33    ;# via2 on a track: 0.33 wide, 0.40 tall
    variable v2y     0.40
    variable m2w     0.26    ;# met2 strap width
    variable busx    0.10    ;# gate bus: the contact's met1 plus this above
    variable stub    0.60    ;# track beyond the ring's outer edge
    variable ringw   0.47
    variable gv      0.40    ;# gate track stack: via1 and via2 squares
    variable gpad    0.50    ;# and their met1 and met2 pads
    variable pins    {}      ;# the last cell's track ends: {port x0 y0 x1 y1 ...}
    variable flip    {}      ;# while a folded band is drawn: twice its axis
    variable jog     1.0     ;# a turned band's straps step in by this
}

# The unit order of one row: a list of branch indices (see the header).
proc wool_mirror::order {ratio} {
    set items {}
    set mid {}
    set k 0
    foreach n $ratio {
        set p [expr {$n / 2}]
        for {set j 0} {$j < $p} {incr j} {
            lappend items [list [expr {($j + 0.5) / $p}] $k]
        }
        if {$n % 2} { lappend mid $k }
        incr k
    }
    set half {}
    foreach it [lsort -real -index 0 $items] { lappend half [lindex $it 1] }
    return [concat $half $mid [lreverse $half]]
}

# The port name of branch k.
proc wool_mirror::port {k} {
    if {$k == 0} { return d_in }
    return d_out[expr {$k - 1}]
}

# Bounding box in microns of the paint of LAYERS inside box {x0 y0 x1 y1}
# (microns) of the current cell, or {} if none.
proc wool_mirror::paintbox {layers bx} {
    wool::setbox {*}$bx
    select clear
    select area $layers
    set b [select bbox]
    select clear
    if {$b eq {} || [lindex $b 0] >= [lindex $b 2]} { return {} }
    set um {}
    foreach v $b { lappend um [expr {$v * 0.005}] }
    return $um
}

# One unit U_0 of GEN (w W, l L) in the cell being drawn, from the kit's
# generator.  Returns {cell geometry}: the generator's cell and what measure
# reads of U_0.
proc wool_mirror::unit {me gen flavour w l} {
    set top [cellname list self]
    wool::device $gen U_0 0 0 [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0]
    set cell {}
    foreach c [cellname list children $top] {
        if {[string match ${gen}_* $c]} { set cell $c }
    }
    if {$cell eq {}} { error "$me: the kit generator $gen drew no cell" }
    return [list $cell [wool_mirror::measure $top U_0 $flavour]]
}

# Measure a placed unit: flatten it into a scratch cell and read its
# diffusion, left strip and gate contact.  Returns a dict of offsets in um
# from the unit's bounding box's lower left corner.
proc wool_mirror::measure {top inst dev} {
    select cell $inst
    set bb [magic::box values]
    set u {}
    foreach v $bb { lappend u [expr {$v * 0.005}] }
    lassign $u bx0 by0 bx1 by1
    flatten -nolabels -dobox wool_mirror_probe
    select clear
    load wool_mirror_probe -silent
    if {[string match n* $dev]} {
        set diff {ndiff ndiffc}
    } else {
        set diff {pdiff pdiffc}
    }
    set d [wool_mirror::paintbox [join $diff ,] $u]
    if {$d eq {}} { error "wool_mirror: no diffusion found in the generated unit" }
    lassign $d dx0 dy0 dx1 dy1
    set xm [expr {($dx0 + $dx1) / 2.0}]
    set s [wool_mirror::paintbox metal1 [list $dx0 $by0 $xm $dy1]]
    set g [wool_mirror::paintbox metal1 [list $dx0 $dy1 $dx1 $by1]]
    load $top -silent
    cellname delete wool_mirror_probe
    if {$s eq {} || $g eq {}} {
        error "wool_mirror: the generated unit has no met1 strip or gate contact where expected"
    }
    set m {}
    foreach {n v} [list dx0 $dx0 dx1 $dx1 dy0 $dy0 dy1 $dy1] {
        dict set m $n [expr {$v - ([string match dx* $n] ? $bx0 : $by0)}]
    }
    dict set m sx0 [expr {[lindex $s 0] - $bx0}]
    dict set m sx1 [expr {[lindex $s 2] - $bx0}]
    dict set m gx0 [expr {[lindex $g 0] - $bx0}]
    dict set m gx1 [expr {[lindex $g 2] - $bx0}]
    dict set m gy0 [expr {[lindex $g 1] - $by0}]
    dict set m gy1 [expr {[lindex $g 3] - $by0}]
    dict set m bw [expr {$bx1 - $bx0}]
    dict set m bh [expr {$by1 - $by0}]
    return $m
}

# Place another instance of the generated unit cell, bbox lower left at
# (x, y) microns.
proc wool_mirror::place {cell inst x y} {
    wool::setbox $x $y $x $y
    getcell $cell
    identify $inst
    select clear
}

# Paint LAYER on a rectangle (um), turned upside down about y = flip / 2
# while wool_mirror::flip is set (a folded band).
proc wool_mirror::rect {layer x0 y0 x1 y1} {
    set f $wool_mirror::flip
    if {$f eq {}} {
        wool::rect $layer $x0 $y0 $x1 $y1
    } else {
        wool::rect $layer $x0 [expr {$f - $y1}] $x1 [expr {$f - $y0}]
    }
}

# A via1 (0.26 x 0.32) centred at x on a strip, bottom-aligned at y0 or
# top-aligned at y1 (the other given as {}).
proc wool_mirror::via1 {x y0 y1} {
    set hx [expr {$wool_mirror::v1x / 2.0}]
    if {$y0 ne {}} {
        set y1 [expr {$y0 + $wool_mirror::v1y}]
    } else {
        set y0 [expr {$y1 - $wool_mirror::v1y}]
    }
    wool_mirror::rect via1 [expr {$x - $hx}] $y0 [expr {$x + $hx}] $y1
}

# A met2 strap at x from y0 to y1 and a via2 onto the track centred at yt.
proc wool_mirror::totrack {x y0 y1 yt} {
    set hw [expr {$wool_mirror::m2w / 2.0}]
    wool_mirror::rect m2 [expr {$x - $hw}] [expr {min($y0, $yt)}] [expr {$x + $hw}] [expr {max($y1, $yt)}]
    set hx [expr {$wool_mirror::v2x / 2.0}]
    set hy [expr {$wool_mirror::v2y / 2.0}]
    wool_mirror::rect via2 [expr {$x - $hx}] [expr {$yt - $hy}] [expr {$x + $hx}] [expr {$yt + $hy}]
}

# A tap bar across the ring at height yc, from its left side (x = 0) to its
# right side (x = x1), drawn as the ring is: tap, li and met1 bands, and
# contact strips that stop 0.4 um short of the ring's own.  With -rows it
# keeps every unit within the latch-up distance of a tap (LU.2, LU.3).
proc wool_mirror::tapbar {kind x1 yc} {
    set w $wool_mirror::ringw
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    wool::rect $diff 0 [expr {$yc - $w / 2.0}] $x1 [expr {$yc + $w / 2.0}]
    foreach {layer hw} {li 0.165 m1 0.175} {
        wool::rect $layer [expr {-$w / 2.0}] [expr {$yc - $hw}] [expr {$x1 + $w / 2.0}] [expr {$yc + $hw}]
    }
    set hc 0.085
    foreach c [list $cont mcon] {
        wool::rect $c [expr {-$w / 2.0 + $hc + 0.4}] [expr {$yc - $hc}] [expr {$x1 + $w / 2.0 - $hc - 0.4}] [expr {$yc + $hc}]
    }
}

proc wool_mirror {args} {
    set me wool_mirror
    set p [wool::params $me {
        flavour pfet_01v8_lvt w 2 l 4 ratio {1 1 2} cascode 0 diode 1 b b rows 1
        margin 1.0 join 1 fold 0
    } $args]

    # ---- parameter checks ----------------------------------------------
    set flavour [dict get $p flavour]
    if {![dict exists $wool_mirror::kit $flavour]} {
        error "$me: parameter 'flavour' = '$flavour' is not one of [join [dict keys $wool_mirror::kit] {, }]"
    }
    set kit [dict get $wool_mirror::kit $flavour]
    set gen sky130_fd_pr__$flavour
    set w [wool::range $me w [dict get $p w] [dict get $kit wmin] $wool_mirror::wmax " (kit generator $gen)"]
    wool::ongrid $me w $w
    set l [wool::range $me l [dict get $p l] [dict get $kit lmin] $wool_mirror::lmax " (kit generator $gen)"]
    wool::ongrid $me l $l
    set ratio [dict get $p ratio]
    if {[catch {llength $ratio} nb]} {
        error "$me: parameter 'ratio' is not a list of whole numbers: '$ratio'"
    }
    if {$nb == 0} {
        error "$me: parameter 'ratio' is empty: give the units of d_in and of each output"
    }
    set r {}
    foreach n $ratio {
        wool::int $me ratio $n 1
        lappend r [expr {int($n)}]
    }
    set ratio $r
    set nunits [tcl::mathop::+ {*}$ratio]
    if {$nunits > $wool_mirror::maxunits} {
        error "$me: parameter 'ratio' asks for $nunits units, above the most allowed $wool_mirror::maxunits"
    }
    set cascode [wool::flag $me cascode [dict get $p cascode]]
    set diode [wool::flag $me diode [dict get $p diode]]
    if {$diode && $flavour eq "pfet_01v8"} {
        error "$me: flavour pfet_01v8 takes -diode 0 only (a diode-connected PMOS is lvt only)"
    }
    set rows [wool::int $me rows [dict get $p rows] 1 $nunits]
    set join [wool::flag $me join [dict get $p join]]
    set fold [wool::flag $me fold [dict get $p fold]]
    set b [dict get $p b]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $b]} {
        error "$me: parameter 'b' is not a port name: '$b'"
    }
    if {$b in {d_in s vc g} || [regexp {^d_out[0-9]+$} $b]} {
        error "$me: parameter 'b' = '$b' clashes with the ports d_in, d_outK, s, vc, g"
    }

    set gap    $wool_mirror::gap
    set side   $wool_mirror::side
    set margin [wool::range $me margin [dict get $p margin] 0.6 10.0]
    wool::ongrid $me margin $margin
    set trk    $wool_mirror::trk
    set htw    [expr {$wool_mirror::trkw / 2.0}]
    set ringw  $wool_mirror::ringw
    set busx   $wool_mirror::busx
    set v1x    $wool_mirror::v1x
    set v1y    $wool_mirror::v1y
    set hm2    [expr {$wool_mirror::m2w / 2.0}]

    # Units per band: with -rows N the row order is cut into N bands of
    # equal length, bottom to top, and a short last band is filled with
    # dummies on its right.
    set order [wool_mirror::order $ratio]
    set per [expr {($nunits + $rows - 1) / $rows}]
    set ncol [expr {$per + 2}]
    set bands {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend bands [lrange $order [expr {$i * $per}] [expr {($i + 1) * $per - 1}]]
    }

    # ---- the unit cell and its geometry --------------------------------
    lassign [wool_mirror::unit $me $gen $flavour $w $l] cell g
    dict with g {}
    # dx0 dx1 dy0 dy1: diffusion; sx0 sx1: left strip's met1; gx0 gx1 gy0
    # gy1: gate contact's met1; bw bh: the unit's box (all from its box's
    # lower left).
    set dw  [expr {$dx1 - $dx0}]
    set P   [expr {$dw + $gap}]
    set sxl [expr {($sx0 + $sx1) / 2.0 - $dx0}]      ;# left strip centre from the diffusion's left edge
    set sxr [expr {$dw - $sxl}]                      ;# right strip centre
    set bus0 [expr {$gy0 - $dy0}]                    ;# gate bus bottom and top above the diffusion's bottom
    set bus1 [expr {$gy1 - $dy0 + $busx}]
    set diffh [expr {$dy1 - $dy0}]

    # ---- vertical plan of one band (y = 0 is the ring's inner bottom edge) -
    set nbr [llength $ratio]
    set ports {}
    for {set k 0} {$k < $nbr} {incr k} { lappend ports [wool_mirror::port $k] }
    set y 0.0
    # the channel below the mirror row: s, then (one row) the branches
    set below [list s]
    if {!$cascode} { set below [concat [list s] [lreverse $ports]] }
    set i 0
    foreach n $below {
        set yt0($n) [expr {$y + $margin + $i * $trk}]
        incr i
    }
    set yM0 [expr {$yt0([lindex $below end]) + $htw + $margin}]   ;# mirror diffusion bottom
    set yM0 [expr {0.005 * round($yM0 / 0.005)}]
    set ybusM0 [list [expr {$yM0 + $bus0}] [expr {$yM0 + $bus1}]]
    if {$cascode} {
        # the cascode row's diffusion bottom: rowsep above the bus, plus the
        # unit's own reach below its diffusion
        set yC0 [expr {[lindex $ybusM0 1] + $wool_mirror::rowsep + $dy0}]
        set yC0 [expr {0.005 * round($yC0 / 0.005)}]
        set ybusC0 [list [expr {$yC0 + $bus0}] [expr {$yC0 + $bus1}]]
        set i 0
        foreach n $ports {
            set yt0($n) [expr {[lindex $ybusC0 1] + $margin + $htw + $i * $trk}]
            incr i
        }
        set H [expr {$yt0([lindex $ports end]) + $htw + $margin}]
    } else {
        set H [expr {[lindex $ybusM0 1] + ($bh - $gy1) + $margin}]
    }
    set H [expr {0.005 * round($H / 0.005)}]

    # Band placement.  Folded, the bands go in pairs that share the channel
    # of branch tracks between them: with a cascode the upper band of a pair
    # is drawn upside down (its channel is above its rows), without one the
    # lower.  A tap bar stands between the pairs, or between all bands
    # unfolded.
    set shared [expr {$cascode ? $ports : $below}]
    set overlap [expr {$cascode ? $H - [lindex $ybusC0 1] : $yM0}]
    set Y 0.0
    set bars {}
    for {set band 0} {$band < $rows} {incr band} {
        set pair [expr {$fold && $band % 2 == 0 && $band + 1 < $rows}]
        set second [expr {$fold && $band % 2 == 1}]
        if {$band > 0 && !$second} { lappend bars $Y }
        if {$second} { set Y [expr {$Y - $overlap}] }
        set boff($band) $Y
        set bflip($band) [expr {$fold && ($cascode ? $second : $pair)}]
        set Y [expr {$Y + $H}]
    }
    set Ytop $Y

    # ---- horizontal plan (x = 0 is the ring's inner left edge) ------------
    set X0 $side                              ;# diffusion left edge of column 0
    set Xright [expr {$X0 + ($ncol - 1) * $P + $dw + $side}]

    # x of column c's left and right strip centres, and its gate contact
    set xl {}; set xr {}
    for {set c 0} {$c < $ncol} {incr c} {
        set xd [expr {$X0 + $c * $P}]
        lappend xl [expr {$xd + $sxl}]
        lappend xr [expr {$xd + $sxr}]
    }
    set gcx0 [expr {$gx0 - $dx0}]
    set gcx1 [expr {$gx1 - $dx0}]
    set sw [expr {($sx1 - $sx0) / 2.0}]
    set hx [expr {$v1x / 2.0}]

    # Gate tracks: the stack sits half way between the unit's strips; the
    # met2 straps on the strips (the internal node under g, the cascode
    # drain under vc) must clear its met2 pad.  With more than one band the
    # diode's gate bus gets a track too, so that the bands' buses can be
    # joined.
    set hv [expr {$wool_mirror::gv / 2.0}]
    set hp [expr {$wool_mirror::gpad / 2.0}]
    set room [expr {($sxr - $sxl) / 2.0}]
    set need [expr {$hp + 0.14 + $hm2}]
    set gtracks [expr {$room >= $need - 1e-9}]
    if {$rows > 1 && !$gtracks} {
        error "$me: parameter 'rows' = $rows needs gate tracks, and a unit of l $l has no room for them"
    }
    if {$fold && $rows % 2} {
        error "$me: parameter 'fold' needs an even 'rows', got $rows"
    }
    if {$fold && $rows > 1 && $room < $wool_mirror::jog + $need + 0.1} {
        error "$me: parameter 'fold' needs room for the straps' step, and a unit of l $l has none"
    }
    set gnames {}
    if {!$diode || $rows > 1} { lappend gnames g }
    if {$cascode} { lappend gnames vc }

    # ---- bands ------------------------------------------------------------
    set nrow [expr {$cascode ? 2 : 1}]
    set tracks [concat [list s] $ports $gnames]
    for {set band 0} {$band < $rows} {incr band} {
        set yoff $boff($band)
        set units [lindex $bands $band]
        set nact [llength $units]
        foreach n [array names yt0] { set yt($n) [expr {$yt0($n) + $yoff}] }
        set wool_mirror::flip {}
        if {$bflip($band)} {
            # the shared tracks in reverse, so that they meet the other
            # band's once turned
            set wool_mirror::flip [expr {2.0 * $yoff + $H}]
            foreach n $shared {
                set local [expr {$cascode ? [lindex $ybusC0 1] + $H - $yt0($n) : $yM0 - $yt0($n)}]
                set yt($n) [expr {$yoff + $local}]
            }
        }
        set yM [expr {$yM0 + $yoff}]
        set rowy [list $yM]
        set ybusM [list [expr {[lindex $ybusM0 0] + $yoff}] [expr {[lindex $ybusM0 1] + $yoff}]]
        if {$cascode} {
            set yC [expr {$yC0 + $yoff}]
            lappend rowy $yC
            set ybusC [list [expr {[lindex $ybusC0 0] + $yoff}] [expr {[lindex $ybusC0 1] + $yoff}]]
        }

        # devices: column c's diffusion spans X0 + c P .. + dw; column 0 and
        # every column right of the band's units are dummies.  Unit names:
        # M<row>_<col>, rows counted over all bands (U_0 becomes M0_0).
        for {set rw 0} {$rw < $nrow} {incr rw} {
            set yd [lindex $rowy $rw]
            set name [expr {$band * $nrow + $rw}]
            for {set c 0} {$c < $ncol} {incr c} {
                set x [expr {$X0 + $c * $P - $dx0}]
                set yb [expr {$yd - $dy0}]
                set inst [expr {$name == 0 && $c == 0 ? "U_0" : "M${name}_$c"}]
                if {$inst ne "U_0"} { wool_mirror::place $cell $inst $x $yb }
                if {$wool_mirror::flip ne {}} {
                    select cell $inst
                    upsidedown
                    select clear
                    set yb [expr {$wool_mirror::flip - $yb - $bh}]
                }
                wool::moveto $inst $x $yb
            }
        }

        # gate buses: over every active column from its left strip's outer
        # edge to the right strip's (the bus passes above the strips, clear
        # of them)
        set ga [expr {min([lindex $xl 1] - $sw, $X0 + $P + $gcx0)}]
        set gb [expr {max([lindex $xr $nact] + $sw, $X0 + $nact * $P + $gcx1)}]
        wool_mirror::rect m1 $ga {*}[lindex $ybusM 0] $gb [lindex $ybusM 1]
        if {$cascode} {
            wool_mirror::rect m1 $ga [lindex $ybusC 0] $gb [lindex $ybusC 1]
        }

        # wiring of the active columns
        for {set c 1} {$c <= $nact} {incr c} {
            set k [lindex $units [expr {$c - 1}]]
            set net [wool_mirror::port $k]
            set L [lindex $xl $c]
            set R [lindex $xr $c]
            # In a turned band the straps into the shared channel step a
            # micron in over the gate, clear of the other band's straps.
            set jog [expr {$bflip($band) ? $wool_mirror::jog : 0.0}]
            # mirror source (right strip) down to s
            wool_mirror::via1 $R $yM {}
            set Rs [expr {$cascode ? $R : $R - $jog}]
            wool_mirror::rect m2 [expr {$Rs - $hm2}] $yM [expr {$R + $hm2}] [expr {$yM + $v1y}]
            wool_mirror::totrack $Rs $yM [expr {$yM + $v1y}] $yt(s)
            if {!$cascode} {
                # mirror drain (left strip) down to its branch's track
                wool_mirror::via1 $L $yM {}
                wool_mirror::rect m2 [expr {$L - $hm2}] $yM [expr {$L + $jog + $hm2}] [expr {$yM + $v1y}]
                wool_mirror::totrack [expr {$L + $jog}] $yM [expr {$yM + $v1y}] $yt($net)
                if {$k == 0 && $diode} {
                    # diode: the d_in drain strip up into the gate bus (met1)
                    wool_mirror::rect m1 [expr {$L - $sw}] [expr {$yM + $diffh - 0.01}] [expr {$L + $sw}] [lindex $ybusM 0]
                }
            } else {
                # internal node: mirror left strip (top) to cascode left strip (bottom)
                set ytopM [expr {$yM + $diffh}]
                wool_mirror::via1 $L {} $ytopM
                wool_mirror::via1 $L $yC {}
                wool_mirror::rect m2 [expr {$L - $hm2}] [expr {$ytopM - $v1y}] [expr {$L + $hm2}] [expr {$yC + $v1y}]
                # cascode drain (right strip) up to its branch's track
                set ytopC [expr {$yC + $diffh}]
                wool_mirror::via1 $R {} $ytopC
                wool_mirror::rect m2 [expr {$R - $jog - $hm2}] [expr {$ytopC - $v1y}] [expr {$R + $hm2}] $ytopC
                wool_mirror::totrack [expr {$R - $jog}] [expr {$ytopC - $v1y}] $ytopC $yt($net)
                if {$k == 0 && $diode} {
                    # diode: a met2 strap from the d_in drain strip down to a
                    # via1 (0.32 wide, 0.26 tall) inside the mirror gate bus
                    set b1 [lindex $ybusM 1]
                    wool_mirror::rect via1 [expr {$R - 0.16}] [expr {$b1 - 0.26}] [expr {$R + 0.16}] $b1
                    wool_mirror::rect m2 [expr {$R - $hm2}] [expr {$b1 - 0.26}] [expr {$R + $hm2}] $ytopC
                }
            }
        }

        # gate tracks: a via1 and via2 stack on every active unit's gate
        foreach n $gnames {
            set yb [expr {$n eq "g" ? $ybusM : $ybusC}]
            set yg [expr {([lindex $yb 0] + [lindex $yb 1]) / 2.0}]
            if {!$gtracks} {
                wool::pin $n metal1 $ga [lindex $yb 0] [expr {$ga + 0.5}] [lindex $yb 1]
                continue
            }
            for {set c 1} {$c <= $nact} {incr c} {
                set xg [expr {([lindex $xl $c] + [lindex $xr $c]) / 2.0}]
                foreach layer {m1 m2} {
                    wool_mirror::rect $layer [expr {$xg - $hp}] [expr {$yg - $hp}] [expr {$xg + $hp}] [expr {$yg + $hp}]
                }
                foreach v {via1 via2} {
                    wool_mirror::rect $v [expr {$xg - $hv}] [expr {$yg - $hv}] [expr {$xg + $hv}] [expr {$yg + $hv}]
                }
            }
            set yt($n) $yg
        }

        # dummies: a met1 plate from the ring over the whole dummy
        foreach yd $rowy {
            set y0 $yd
            set y1 [expr {$yd + $bus1}]
            set cr [expr {$nact + 1}]
            wool_mirror::rect m1 -0.20 $y0 [expr {$X0 + $dw - ($sx0 - $dx0)}] $y1
            wool_mirror::rect m1 [expr {$X0 + $cr * $P + ($sx0 - $dx0)}] $y0 [expr {$Xright + 0.20}] $y1
        }

        foreach n $tracks {
            if {![info exists yt($n)]} continue
            set f $wool_mirror::flip
            set yband($band,$n) [expr {$f eq {} ? $yt($n) : $f - $yt($n)}]
        }
        set last($band) $nact
        unset yt
    }
    set wool_mirror::flip {}

    # ---- n-well (pfet) and ring ---------------------------------------------
    set kind [dict get $kit ring]
    if {$kind eq "n"} {
        wool::rect nwell 0 0 $Xright $Ytop
    }
    set outer [wool_guard_ring -inner [list 0 0 $Xright $Ytop] -kind $kind -net $b \
        -width $ringw -label 1]
    lassign $outer ox0 oy0 ox1 oy1
    foreach yc $bars {
        wool_mirror::tapbar $kind $Xright $yc
    }

    # ---- tracks and ports -------------------------------------------------------
    # The first band's tracks carry the ports on the left.  With more than
    # one band, every track runs on over the ring on the right to a met2
    # column of its net, which joins the bands; with -join 0 each band's
    # tracks run out on the left instead, and the level above joins them.
    set Xp0 [expr {$ox0 - $wool_mirror::stub}]
    set used [lmap n $tracks {expr {[info exists yband(0,$n)] ? $n : [continue]}}]
    set joined [expr {$rows > 1 && $join}]
    set k 0
    foreach n $used {
        set xj($n) [expr {$ox1 + $wool_mirror::gpad / 2.0 + 0.5 + $k * $wool_mirror::trk}]
        incr k
    }
    set wool_mirror::pins {}
    for {set band 0} {$band < $rows} {incr band} {
        set x0 [expr {$band == 0 || !$join ? $Xp0 : 0.0}]
        set x1 [expr {[lindex $xr $last($band)] + 0.30}]
        foreach n $used {
            set yc $yband($band,$n)
            if {$joined} { set x1 [expr {$xj($n) + $wool_mirror::gpad / 2.0}] }
            wool::rect m3 $x0 [expr {$yc - $htw}] $x1 [expr {$yc + $htw}]
            set pin [list $n $Xp0 [expr {$yc - $htw}] [expr {$Xp0 + 0.50}] [expr {$yc + $htw}]]
            if {($band == 0 || !$join) && $pin ni $wool_mirror::pins} {
                lappend wool_mirror::pins $pin
            }
        }
    }
    if {$joined} {
        set hv [expr {$wool_mirror::gv / 2.0}]
        set hp [expr {$wool_mirror::gpad / 2.0}]
        foreach n $used {
            set ys {}
            for {set band 0} {$band < $rows} {incr band} {
                set yc $yband($band,$n)
                lappend ys $yc
                wool::rect m2 [expr {$xj($n) - $hp}] [expr {$yc - $hp}] [expr {$xj($n) + $hp}] [expr {$yc + $hp}]
                wool::rect via2 [expr {$xj($n) - $hv}] [expr {$yc - $hv}] [expr {$xj($n) + $hv}] [expr {$yc + $hv}]
            }
            wool::rect m2 [expr {$xj($n) - $hp}] [expr {[tcl::mathfunc::min {*}$ys] - $hp}] [expr {$xj($n) + $hp}] [expr {[tcl::mathfunc::max {*}$ys] + $hp}]
        }
    }
    foreach n $used {
        if {$n eq "g" && $diode} continue
        set yc $yband(0,$n)
        wool::pin $n metal3 $Xp0 [expr {$yc - $htw}] [expr {$Xp0 + 0.50}] [expr {$yc + $htw}]
    }
    if {$joined} { set ox1 [expr {$xj([lindex $used end]) + $wool_mirror::gpad / 2.0}] }
    puts "$me: $flavour w $w l $l, ratio [join $ratio :], cascode $cascode, diode $diode, row order D [join $order { }] D (branch indices, 0 = d_in)"
    if {$rows > 1} {
        puts "$me: $rows bands of $per columns: [join [lmap u $bands {join $u { }}] { | }]"
    }
    return [list $Xp0 $oy0 $ox1 $oy1]
}
