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
    variable nbias {4 10 10 2}       ;# units of nb, t1, t2, vcp
    variable hold {7 7}              ;# CH, w and l of its one MiM unit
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
    variable copies {nb 4 h 1 vn1 1 vn2 1}
    variable ports {vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i}
    variable probes {pg pc f2 h g vcp nb ea eb ec e8}
}

# ---- the block -------------------------------------------------------------------

proc wool_ref {args} {
    set me wool_ref
    wool::params $me {} $args
    set top [cellname list self]
    set pitch $wool_block::pitch

    # ---- mirrors of the main column, bottom to top
    set main {}
    set ratio {}; set map {s vss}; set k 0
    foreach {net n} [concat nb [lindex $wool_ref::nbias 0] t1 [lindex $wool_ref::nbias 1] \
                         t2 [lindex $wool_ref::nbias 2] vcp [lindex $wool_ref::nbias 3]] {
        lappend ratio $n
        lappend map [wool_mirror::port $k] $net
        incr k
    }
    lappend main [wool_block::mirror wool_ref_nbias \
        [list -flavour nfet_01v8_lvt -w 1 -l 8 -ratio $ratio -b vss] $map]
    foreach {name branches extra flags} [list \
            ctat $wool_ref::ctat {vc vcp} {-w 1 -l 8 -cascode 1} \
            ptat $wool_ref::ptat {vc vcp g pg} {-w 4 -l 8 -cascode 1 -diode 0}] {
        set ratio {}; set map [concat {s vdd} $extra]; set k 0
        foreach {net n} $branches {
            lappend ratio $n
            lappend map [wool_mirror::port $k] $net
            incr k
        }
        lappend main [wool_block::mirror wool_ref_$name [concat $flags [list -ratio $ratio -b vdd]] $map]
    }

    # ---- blocks of the shelves, in the order they are shelved
    set shelf {}
    lappend shelf [wool_block::mim wool_ref_cf -w 10 -l 10 -rows 2 -cols 5 -top f2 -bot vss]
    foreach {name n l a b} $wool_ref::resistors {
        lappend shelf [wool_block::resistor wool_ref_$name [list -w 1.41 -l $l -units $n -per_row $n -taps [list 0 $n] -sub vss] \
            [list t0 $a t1 $b sub vss]]
    }
    lappend shelf [wool_block::pnp wool_ref_pnp {e1 ea e8 e8 b vss c vss}]
    lassign $wool_ref::hold hw hl
    lappend shelf [wool_block::mim wool_ref_ch -w $hw -l $hl -rows 1 -cols 1 -top h -bot vss]
    foreach {n ga gb} {1 eb ea 2 ea ec} {
        lappend shelf [wool_block::diffpair wool_ref_pair$n {-flavour n -w 8 -l 8 -units 2 -b vss} \
            [list ga $ga gb $gb da a$n db b$n s t$n b vss]]
    }
    foreach {n out} {1 pg 2 f2} {
        lappend shelf [wool_block::mirror wool_ref_load$n {-w 20 -l 8 -ratio {1 1} -b vdd} \
            [list s vdd d_in x$n d_out0 $out]]
    }
    set ratio {}; set map {s vdd g pg}; set k 0
    foreach {net n} $wool_ref::copies {
        lappend ratio $n
        lappend map [wool_mirror::port $k] $net
        incr k
    }
    lappend shelf [wool_block::mirror wool_ref_copies [list -w 4 -l 8 -ratio $ratio -diode 0 -b vdd] $map]
    set singles $wool_ref::singles
    lassign $wool_ref::leak model w l n
    for {set i 1} {$i <= $n} {incr i} {
        set d [expr {$i < $n ? "lk$i" : "nb"}]
        set s [expr {$i > 1 ? "lk[expr {$i - 1}]" : "vdd"}]
        lappend singles MLK$i $model $w $l $d vss $s
    }
    wool_block::assemble $me $main $shelf $singles $wool_ref::ports $wool_ref::probes
}
