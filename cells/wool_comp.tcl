namespace eval wool_comp {
    # DEVICE TABLE
    # xschem/wool_comp.py types the schematics out of this table.  In the N
    # cell o1 falls as vc rises, so M5 turns on at the edge that counts and
    # its bias copy draws nothing while Vc is below the threshold.
    variable table {
        n {
            main {
                bias {-flavour nfet_01v8_lvt -w 2 -l 4 -ratio {1 6 6} -b vss}
                     {s vss d_in ib d_out0 s1 d_out1 s2}
                load {-flavour pfet_01v8_lvt -w 0.42 -l 0.5 -ratio {1 1} -b vdd}
                     {s vdd d_in x d_out0 o1}
            }
            pair1 {{-flavour n -vt std -w 2 -l 1 -units 2 -b vss}
                   {ga vc gb ref da a db b s s1 b vss}}
            res   {{-w 0.35 -l 11.665 -units 18 -per_row 18 -taps {0 9 18} -sub vss}
                   {t0 a t1 vdd t2 b sub vss}}
            pair2 {{-flavour n -w 0.42 -l 0.5 -units 2 -b vss}
                   {ga a gb b da x db o1 s s2 b vss}}
            singles {
                M5  pfet_01v8_lvt 0.42 0.5  o2  o1 vdd
                MS1 nfet_01v8_lvt 2    4    o2  ib vss
                MS2 nfet_01v8_lvt 2    4    o2  ib vss
                MS3 nfet_01v8_lvt 2    4    o2  ib vss
                MIP pfet_01v8     0.84 0.15 o3  o2 vdd
                MIN nfet_01v8     0.42 0.15 o3  o2 vss
                MOP pfet_01v8     0.84 0.15 out o3 vdd
                MON nfet_01v8     0.42 0.15 out o3 vss
            }
        }
        p {
            main {
                nbias {-flavour nfet_01v8_lvt -w 2 -l 4 -ratio {1 1} -b vss}
                      {s vss d_in ib d_out0 pb}
                pbias {-flavour pfet_01v8_lvt -w 2 -l 4 -ratio {1 5 5} -b vdd}
                      {s vdd d_in pb d_out0 s1 d_out1 s2}
                load  {-flavour nfet_01v8_lvt -w 0.42 -l 0.5 -ratio {2 2} -b vss}
                      {s vss d_in x d_out0 o1}
            }
            pair1 {{-flavour p -vt std -w 2 -l 1 -units 2 -b vdd}
                   {ga vc gb ref da a db b s s1 b vdd}}
            res   {{-w 0.35 -l 11.665 -units 18 -per_row 18 -taps {0 9 18} -sub vss}
                   {t0 a t1 vss t2 b sub vss}}
            pair2 {{-flavour p -w 0.42 -l 0.5 -units 2 -b vdd}
                   {ga a gb b da x db o1 s s2 b vdd}}
            singles {
                M5  nfet_01v8_lvt 0.42 0.5  o2  o1 vss
                MS1 pfet_01v8_lvt 2    4    o2  pb vdd
                MS2 pfet_01v8_lvt 2    4    o2  pb vdd
                MIP pfet_01v8     0.84 0.15 out o2 vdd
                MIN nfet_01v8     0.42 0.15 out o2 vss
            }
        }
    }
    variable ports {vdd vss vc ref ib out}
    variable probes {a b x o1 o2 o3 s1 s2}
    # Trunks from the left: a quiet net (a rail, ref, ib, a tail) between
    # any two that must not couple (a and b; o1, o2 and out across the gain
    # of M5 and the inverters), at twice wool_ref's pitch.
    variable order {a vdd b ref o1 ib o2 vss out s2 x s1 vc pb}
    variable pitch 2.0
}

proc wool_comp::draw {me flavour} {
    set keep $wool_block::pitch
    set wool_block::pitch $wool_comp::pitch
    set err [catch {wool_comp::place $me $flavour} msg opts]
    set wool_block::pitch $keep
    if {$err} { return -options $opts $msg }
}

proc wool_comp::place {me flavour} {
    set t [dict get $wool_comp::table $flavour]
    # One row, from the left where the port trunks stand: pair1 (so vc and
    # ref are short), its loads, pair2, the second stage's mirror, the single
    # devices (M5, its bias, the inverters), then the bias mirrors; so a, b,
    # x, o1 and o2 each join neighbours only.
    set blocks {}
    foreach name {pair1 res pair2} {
        lassign [dict get $t $name] args map
        if {$name eq "res"} {
            lappend blocks [wool_block::resistor ${me}_$name $args $map]
        } else {
            lappend blocks [wool_block::diffpair ${me}_$name $args $map]
        }
    }
    foreach {name args map} [dict get $t main] {
        if {$name eq "load"} { lappend blocks [wool_block::mirror ${me}_$name $args $map] }
    }
    set kinds {}
    foreach {name model w l d g s} [dict get $t singles] {
        set key [list $model $w $l]
        if {$key ni $kinds} { lappend kinds $key }
        lappend rows($key) $name $d $g $s
    }
    set k 0
    foreach key $kinds {
        lappend blocks [wool_block::singlerow ${me}_row$k {*}$key $rows($key)]
        incr k
    }
    foreach {name args map} [dict get $t main] {
        if {$name ne "load"} { lappend blocks [wool_block::mirror ${me}_$name $args $map] }
    }
    wool_block::assemble $me {} $blocks {} $wool_comp::ports $wool_comp::probes \
        $wool_comp::order 1000.0
}

proc wool_comp_n {args} {
    wool::params wool_comp_n {} $args
    wool_comp::draw wool_comp_n n
}

proc wool_comp_p {args} {
    wool::params wool_comp_p {} $args
    wool_comp::draw wool_comp_p p
}
