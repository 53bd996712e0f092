namespace eval wool_ref {
    # START-UP CORNER AND SMALL DEVICES
    # The sizes follow xschem/wool_ref.py.  Each device is a kit device of
    # its own: name model w l drain gate source.  The body is vss for an
    # nfet and vdd for a pfet.  Devices of one model, w and l share a row.
    variable singles {
        MST  nfet_01v8_lvt 0.42 20  pg   g   vss
        MS2  nfet_01v8_lvt 0.42 4   vcp  g   vss
        MS1  nfet_01v8_lvt 0.42 4   h    g   ea
        MIN  nfet_01v8_lvt 4    0.5 g    h   vss
        MIP  pfet_01v8_lvt 0.42 20  g    h   vdd
        MCP1 pfet_01v8_lvt 0.42 6   vcp  vcp vdd
        MK1A nfet_01v8_lvt 4    4   x1   vn1 a1
        MK1B nfet_01v8_lvt 4    4   pg   vn1 b1
        MK2A nfet_01v8_lvt 4    4   x2   vn2 a2
        MK2B nfet_01v8_lvt 4    4   f2   vn2 b2
        MD1  nfet_01v8_lvt 0.42 20  vn1  vn1 t1
        MD2  nfet_01v8_lvt 0.42 20  vn2  vn2 t2
        MF2  nfet_01v8_lvt 10   0.5 pc   f2  ec
    }
    # MLK1 ... MLKn in series from vdd to nb, gates on vss: model w l units
    variable leak {pfet_01v8 0.42 20 20}
    variable nbias {4 10 10 2 1}     ;# units of nb, t1, t2, vcp, h
    variable hold {10 10}            ;# CH, w and l of its one MiM unit
    # R1, R2 and the Vref2 resistor: devices, l, ends; R2 is 3.3 % over
    # sizing/design.json for the window's slope
    variable resistors {
        r2 7 146.165 ec    vss
        rv 4 128.895 vref2 vss
        r1 1 83.705  eb    e8
    }

    # MIRRORS, AMPLIFIERS AND PASSIVES
    variable ptat {eb 11 ea 11 iw 6 ib_comp_p 1 ib_comp_n 1 ib_v2i 4}
    variable ctat {pc 20 iw 5 vref2 8}
    variable copies {nb 4 h 2 vn1 1 vn2 1}
    variable comp {10 10 10}         ;# CF: MiM units, w and l of each
    variable bands {ptat 2 ctat 2 nbias 2}
    variable ports {vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i}
    variable probes {pg pc f2 h g vcp nb ea eb ec e8}
    variable quiet {pg f2 x1 x2 h g}  ;# high-impedance nodes
}

# ---- the block -------------------------------------------------------------------

proc wool_ref {args} {
    set me wool_ref
    wool::params $me {} $args
    set blocks {}

    # MIRRORS
    set ratio {}; set map {s vss}; set k 0
    foreach {net n} [concat nb [lindex $wool_ref::nbias 0] t1 [lindex $wool_ref::nbias 1] \
                         t2 [lindex $wool_ref::nbias 2] vcp [lindex $wool_ref::nbias 3] \
                         h [lindex $wool_ref::nbias 4]] {
        lappend ratio $n
        lappend map [wool_mirror::port $k] $net
        incr k
    }
    lappend blocks [wool_block::bands wool_ref_nbias \
        [list -flavour nfet_01v8_lvt -w 1 -l 8 -ratio $ratio -b vss -rows [dict get $wool_ref::bands nbias] -margin 0.6 -fold 1] $map]
    foreach {name branches extra flags} [list \
            ctat $wool_ref::ctat {vc vcp} {-w 1 -l 8 -cascode 1} \
            ptat $wool_ref::ptat {vc vcp g pg} {-w 4 -l 8 -cascode 1 -diode 0}] {
        set ratio {}; set map [concat {s vdd} $extra]; set k 0
        foreach {net n} $branches {
            lappend ratio $n
            lappend map [wool_mirror::port $k] $net
            incr k
        }
        lappend flags -ratio $ratio -b vdd -rows [dict get $wool_ref::bands $name] -margin 0.6 -fold 1
        lappend blocks [wool_block::bands wool_ref_$name $flags $map]
    }
    foreach {n out} {1 pg 2 f2} {
        lappend blocks [wool_block::mirror wool_ref_load$n {-w 20 -l 8 -ratio {1 1} -b vdd -margin 0.6} \
            [list s vdd d_in x$n d_out0 $out]]
    }
    set ratio {}; set map {s vdd g pg}; set k 0
    foreach {net n} $wool_ref::copies {
        lappend ratio $n
        lappend map [wool_mirror::port $k] $net
        incr k
    }
    lappend blocks [wool_block::mirror wool_ref_copies [list -w 4 -l 8 -ratio $ratio -diode 0 -b vdd -margin 0.6] $map]

    # PAIRS, PNP AND PASSIVES
    foreach {n ga gb} {1 eb ea 2 ea ec} {
        lappend blocks [wool_block::diffpair wool_ref_pair$n {-flavour n -w 8 -l 8 -units 2 -b vss} \
            [list ga $ga gb $gb da a$n db b$n s t$n b vss]]
    }
    lappend blocks [wool_block::pnp wool_ref_pnp {e1 ea e8 e8 b vss c vss}]
    # R1, R2 and RV side by side, the tallest first, CF and CH over them
    set bank {}
    foreach {name n l a b} $wool_ref::resistors {
        lappend bank [list $l [wool_block::resistor wool_ref_$name \
            [list -w 1.41 -l $l -units $n -per_row $n -taps [list 0 $n] -sub vss] \
            [list t0 $a t1 $b sub vss]]]
    }
    set bank [lmap r [lsort -real -decreasing -index 0 $bank] {lindex $r 1}]
    lassign $wool_ref::comp units cw cl
    set cf [wool_block::mim wool_ref_cf -w $cw -l $cl -rows $units -cols 1 -top f2 -bot vss]
    lassign $wool_ref::hold hw hl
    set ch [wool_block::mim wool_ref_ch -w $hw -l $hl -rows 1 -cols 1 -top h -bot vss]
    dict set ch keep 1.4
    lappend blocks $ch
    set tower [wool_block::bank wool_ref_bank $bank [list $cf]]

    # SINGLES: LONG ONES UPRIGHT, THE LEAK CHAIN AS ONE UPRIGHT ROW
    set singles $wool_ref::singles
    lassign $wool_ref::leak model w l n
    set chain {}
    for {set i 1} {$i <= $n} {incr i} {
        set d [expr {$i < $n ? "lk$i" : "nb"}]
        set s [expr {$i > 1 ? "lk[expr {$i - 1}]" : "vdd"}]
        # every other unit turned, so that neighbours meet on one side
        lappend chain MLK$i {*}[expr {$i % 2 ? [list $s vss $d] : [list $d vss $s]}]
    }
    lappend blocks [wool_block::upright ${me}_leak $model $w $l $chain]
    set kinds {}
    foreach {name model w l d g s} $singles {
        set key [list $model $w $l]
        if {$key ni $kinds} { lappend kinds $key }
        lappend rows($key) $name $d $g $s
    }
    set k 0
    foreach key $kinds {
        if {[lindex $key 2] >= 10} {
            lappend blocks [wool_block::upright ${me}_row$k {*}$key $rows($key)]
        } else {
            lappend blocks [wool_block::singlerow ${me}_row$k {*}$key $rows($key)]
        }
        incr k
    }

    # SHELVES LEFT OF THE BANK, THE WIDTH THAT GIVES THE LEAST AREA
    set wide 0
    foreach b $blocks {
        lassign [dict get $b bb] x0 y0 x1 y1
        set wide [expr {max($wide, [dict get $b left] + $x1 - $x0)}]
    }
    set best {}
    lassign [dict get $tower bb] x0 y0 x1 y1
    set Wt [expr {$x1 - $x0 + $wool_block::space}]
    set Ht [expr {$y1 - $y0}]
    set low 0
    foreach b $blocks {
        lassign [dict get $b bb] x0 y0 x1 y1
        set low [expr {max($low, $y1 - $y0)}]
    }
    set tries {}
    for {set W $wide} {$W < 3.0 * $wide} {set W [expr {$W + 4.0}]} {
        lappend tries $W 0 0 $W 1 0 $W 1 1
    }
    foreach {W over under} $tries {
        set below [expr {$under * ($low + 1.0)}]
        set shelves [wool_block::shelve $blocks $W [expr {$W + $over * $Wt}] [expr {$Ht + $below}] $below]
        set n [llength $shelves]
        # the first-fit order, and each swap of two of its shelves
        set orders [list $shelves]
        for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set o $shelves
                lset o $i [lindex $shelves $j]
                lset o $j [lindex $shelves $i]
                lappend orders $o
            }
        }
        foreach o $orders {
            set plan [wool_block::tierplan $o $wool_ref::ports $tower]
            set area [expr {[dict get $plan Xright] * [dict get $plan Ytop]}]
            # a high-impedance node on a trunk counts as 200 um2
            foreach net [dict get $plan trunks] {
                if {$net in $wool_ref::quiet} { set area [expr {$area + 200.0}] }
            }
            if {$best eq {} || $area < [lindex $best 0]} { set best [list $area $W $o] }
        }
    }
    lassign $best area W shelves
    puts "$me: shelves $W um wide, about [format %.0f $area] um2"
    wool_block::tiers $me $shelves $wool_ref::ports $wool_ref::probes $tower
}
