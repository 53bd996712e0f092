namespace eval wool_v2i {
    # DEVICE TABLE
    # xschem/wool_v2i.py types the schematic out of this table.  Each entry
    # is kind name args map; kinds mirror, pair, res and mim are the
    # primitives, and singles are name model w l drain gate source.
    # The driver, charge and feed units are plain pfet_01v8 because an lvt
    # unit leaks more at ff, 125 C and Vsg = 0.2 V than the 28 nA it must
    # carry at Vin = 0.1 V.  Their cascodes are lvt, so one vbp serves both.
    # The core's last two branches, half the charge copy each, bias the
    # comparators (ib_comp_n, ib_comp_p) on top of wool_ref's PTAT floor.
    variable table {
        mirror fold  {-flavour nfet_01v8_lvt -w 8 -l 16 -ratio {2 2} -diode 0 -b vss}
                     {s vss g ib d_in dl d_out0 dr}
        mirror nbias {-flavour nfet_01v8_lvt -w 2 -l 4 -ratio {2 2 1 1} -b vss}
                     {s vss d_in ib d_out0 tn d_out1 pb d_out2 vbp}
        mirror pbias {-flavour pfet_01v8_lvt -w 2 -l 4 -ratio {1 2 1} -b vdd}
                     {s vdd d_in pb d_out0 t d_out1 vbn}
        mirror top   {-flavour pfet_01v8 -w 16 -l 8 -ratio {1 1} -diode 0 -b vdd}
                     {s vdd g xl d_in ul d_out0 ur}
        mirror core  {-flavour pfet_01v8 -w 4 -l 2 -ratio {4 4 1 1 2 2} -diode 0 -b vdd}
                     {s vdd g gd d_in md d_out0 mq d_out1 mf d_out2 mg d_out3 bn d_out4 bp}
        mirror sink  {-flavour nfet_01v8 -w 4 -l 4 -ratio {1 4} -diode 0 -b vss}
                     {s vss g fn d_in mn d_out0 mk}
        pair   pp    {-flavour p -w 8 -l 8 -units 2 -b vdd}
                     {ga vr gb vin da dl db dr s t b vdd}
        pair   pn    {-flavour n -w 8 -l 8 -units 2 -b vss}
                     {ga vr gb vin da ul db ur s tn b vss}
        res    r     {-w 1.41 -l 84.1 -units 8 -per_row 8 -taps {0 8} -sub vss}
                     {t0 vr t1 vss sub vss}
        res    rz    {-w 0.35 -l 46.66 -units 1 -per_row 1 -taps {0 1} -sub vss}
                     {t0 vr t1 cz sub vss}
        mim    cc    {-w 10 -l 10 -rows 4 -cols 4}
                     {top cz bot gd}
    }
    # MZA and MZB hold cz near vr at DC: with only the Rz string to it, a
    # solver can park cz far off and still balance, because res_xhigh_po's
    # body grows with its voltage.
    variable singles {
        MDC1 pfet_01v8_lvt 8    4    vr  vbp md
        MDC2 pfet_01v8_lvt 8    4    vr  vbp md
        MDC3 pfet_01v8_lvt 8    4    vr  vbp md
        MDC4 pfet_01v8_lvt 8    4    vr  vbp md
        MQC1 pfet_01v8_lvt 8    4    pc  vbp mq
        MQC2 pfet_01v8_lvt 8    4    pc  vbp mq
        MQC3 pfet_01v8_lvt 8    4    pc  vbp mq
        MQC4 pfet_01v8_lvt 8    4    pc  vbp mq
        MFC  pfet_01v8_lvt 8    4    fn  vbp mf
        MGC  pfet_01v8_lvt 8    4    vbk vbp mg
        MBN1 pfet_01v8_lvt 8    4    ib_comp_n vbp bn
        MBN2 pfet_01v8_lvt 8    4    ib_comp_n vbp bn
        MBP1 pfet_01v8_lvt 8    4    ib_comp_p vbp bp
        MBP2 pfet_01v8_lvt 8    4    ib_comp_p vbp bp
        MTLC pfet_01v8_lvt 4    2    xl  vbp ul
        MTRC pfet_01v8_lvt 4    2    gd  vbp ur
        MS1  pfet_01v8_lvt 0.42 1    vc  s1b pc
        MS1D pfet_01v8_lvt 0.42 1    dn  s1  pc
        MS2  nfet_01v8_lvt 0.42 1    vc  s2  nc
        MS2D nfet_01v8_lvt 0.42 1    dp  s2b nc
        MDN  nfet_01v8_lvt 0.42 1    dn  dn  vss
        MNC  nfet_01v8_lvt 2    2    fn  vbk mn
        MKC1 nfet_01v8_lvt 2    2    nc  vbk mk
        MKC2 nfet_01v8_lvt 2    2    nc  vbk mk
        MKC3 nfet_01v8_lvt 2    2    nc  vbk mk
        MKC4 nfet_01v8_lvt 2    2    nc  vbk mk
        MCL  nfet_01v8_lvt 2    2    xl  vbn dl
        MCR  nfet_01v8_lvt 2    2    gd  vbn dr
        MZA  nfet_01v8_lvt 2    2    cz  cz  vr
        MZB  nfet_01v8_lvt 2    2    vr  vr  cz
        MBP  pfet_01v8_lvt 0.42 8    vbp vbp vdd
        MBN  nfet_01v8_lvt 0.42 20   vbn vbn vss
        MBK  nfet_01v8     0.84 8    vbk vbk vss
        MDP  pfet_01v8     0.84 0.15 dp  dp  vdd
        MI1P pfet_01v8     0.84 0.15 s1b s1  vdd
        MI2P pfet_01v8     0.84 0.15 s2b s2  vdd
        MI1N nfet_01v8     0.42 0.15 s1b s1  vss
        MI2N nfet_01v8     0.42 0.15 s2b s2  vss
    }
    # Rows of the layout, each of one model and size.  The switches are the
    # smallest the 1 um length allows, because a switch that is on puts its
    # whole gate on Vc.
    variable rows {
        pdiode {MBP}
        ndiode {MBN}
        kdiode {MBK}
        inp   {MDP MI1P MI2P}
        inn   {MI1N MI2N}
        pcas  {MTLC MTRC}
        pfeed {MFC MGC}
        pcomp {MBN1 MBP1 MBP2 MBN2}
        ncas  {MCL MCR MZA MZB}
        pcopy {MDC1 MQC1 MDC2 MQC2 MQC3 MDC3 MQC4 MDC4}
        psw   {MS1 MS1D}
        nsw   {MS2 MS2D MDN}
        ncopy {MKC1 MKC2 MNC MKC3 MKC4}
    }
    variable ports {vdd vss vin vc s1 s2 ib vr ib_comp_n ib_comp_p}
    variable probes {gd xl cz pc nc fn md mq t tn dl dr ul ur vbp vbn}
}

proc wool_v2i {args} {
    wool::params wool_v2i {} $args
    set keep [list $wool_block::pitch $wool_block::wire $wool_block::gap]
    set wool_block::pitch 0.6
    set wool_block::wire 0.3
    set wool_block::gap 0.4
    set err [catch {wool_v2i::place wool_v2i} msg opts]
    lassign $keep wool_block::pitch wool_block::wire wool_block::gap
    if {$err} { return -options $opts $msg }
}

proc wool_v2i::place {me} {
    # the MiM first, since the rows under it must fit its width
    set mim {}
    foreach {kind name a map} $wool_v2i::table {
        if {$kind ne "mim"} continue
        if {$mim ne {}} { error "$me: the table has more than one MiM array" }
        set mim [wool_block::mimgaps ${me}_$name {*}$a -top [dict get $map top] -bot [dict get $map bot]]
    }
    if {$mim eq {}} { error "$me: the table has no MiM array" }
    lassign [dict get $mim bb] x0 - x1
    set most [expr {$x1 - $x0 - 3.0}]

    set groups {}
    foreach {kind name a map} $wool_v2i::table {
        set cell ${me}_$name
        switch $kind {
            mirror { lappend groups [wool_block::mirrorrows $cell $a $map $most] }
            pair   { lappend groups [list [wool_block::pairpads $cell $a $map]] }
            res    { lappend groups [list [wool_block::resrow $cell $a $map]] }
            mim    {}
            default { error "$me: the table has an entry of unknown kind '$kind'" }
        }
    }

    # single devices in the rows of the table
    foreach {name model w l d g src} $wool_v2i::singles {
        set dev($name) [list $model $w $l $d $g $src]
    }
    set placed {}
    foreach {row names} $wool_v2i::rows {
        set key [lrange $dev([lindex $names 0]) 0 2]
        set list {}
        foreach n $names {
            if {![info exists dev($n)]} { error "$me: row $row names $n, which is not a single device" }
            lassign $dev($n) model w l d g src
            if {[list $model $w $l] ne $key} { error "$me: row $row mixes $n ($model $w $l) with [join $key { }]" }
            if {$n in $placed} { error "$me: $n stands in two rows" }
            lappend placed $n
            lappend list $n $d $g $src
        }
        set body [expr {[string match p* [lindex $key 0]] ? "vdd" : "vss"}]
        lappend groups [list [wool_block::m1row ${me}_$row {*}$key $body $list]]
    }
    if {[llength $placed] != [array size dev]} { error "$me: a single device is in no row" }

    wool_block::twin $me $groups $mim $wool_v2i::ports $wool_v2i::probes
}
