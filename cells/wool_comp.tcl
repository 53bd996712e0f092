namespace eval wool_comp {
    # DEVICE TABLE
    # xschem/wool_comp.py types the schematics out of this table.  Rows are
    # listed bottom to top; pair stands for the input pair.  A row is
    # {model w l {name drain gate source ...}}, one unit device each, the
    # body on vdd (pfet) or vss (nfet).
    # Each preamplifier load is a diode of two units against one weaker
    # cross-coupled unit (a share of 0.35 in N, 0.5 in P), which raises the
    # gain by 1 / (1 - share) and keeps the swing small.  M5 copies the
    # second stage's mirror diode x, so that o1 trips at x's level and both
    # mirror halves see the same drain voltage at every supply; its source
    # load MS is off while Vc waits.
    variable table {
        n {
            pair {{-flavour n -vt std -w 1 -l 1 -units 2 -b vss -dpitch 1.6}
                  {ga vc gb ref da a db b s s1 b vss}}
            rows {
                {nfet_01v8_lvt 1 2 {MT1A s1 ib vss MT2A s2 ib vss MB ib ib vss
                                    MT2B s2 ib vss MT1B s1 ib vss}}
                pair
                {cmos {
                    {nfet_01v8_lvt 1 0.5 {M2A x a s2 M2B o1 b s2}}
                    {nfet_01v8_lvt 1 2 {MS o2 ib vss}}
                    {nfet_01v8 0.42 1 {MIN0 o3 o2 vss MIN1 out o3 vss}}
                } {
                    {pfet_01v8 0.84 0.15 {MX x x vdd MY o1 x vdd M5 o2 o1 vdd}}
                    {pfet_01v8 1.68 0.15 {MIP0 o3 o2 vdd MIP1 out o3 vdd}}
                    {pfet_01v8 0.6 0.15 {MLA1 a a vdd MLA2 a a vdd}}
                    {pfet_01v8 0.42 0.15 {MXB b a vdd}}
                    {pfet_01v8 0.6 0.15 {MLB1 b b vdd MLB2 b b vdd}}
                    {pfet_01v8 0.42 0.15 {MXA a b vdd}}
                }}
            }
        }
        p {
            pair {{-flavour p -vt std -w 1 -l 1 -units 2 -b vdd -dpitch 1.6}
                  {ga vc gb ref da a db b s s1 b vdd}}
            rows {
                {nfet_01v8_lvt 1 2 {MB1 ib ib vss MBP pb ib vss MB2 ib ib vss}}
                {pfet_01v8_lvt 1 2 {MT1A s1 pb vdd MT2A s2 pb vdd MT1B s1 pb vdd MT2B s2 pb vdd
                                    MPB pb pb vdd MT2C s2 pb vdd MT1C s1 pb vdd MT2D s2 pb vdd
                                    MT1D s1 pb vdd}}
                pair
                {cmos {
                    {nfet_01v8 0.42 0.15 {MY o1 x vss MX x x vss M5 o2 o1 vss}}
                    {nfet_01v8 0.84 0.15 {MIN0 o3 o2 vss}}
                    {nfet_01v8 0.42 0.15 {MIN1 o4 o3 vss MIN2 out o4 vss}}
                    {nfet_01v8 0.84 0.15 {MXB b a vss MLA1 a a vss MLA2 a a vss MXA a b vss
                                          MLB1 b b vss MLB2 b b vss}}
                } {
                    {pfet_01v8_lvt 1 0.5 {M2B o1 b s2 M2A x a s2}}
                    {pfet_01v8_lvt 1 2 {MSA o2 pb vdd MSB o2 pb vdd}}
                    {pfet_01v8 0.84 0.15 {MIP0 o3 o2 vdd MIP1 o4 o3 vdd MIP2 out o4 vdd}}
                }}
            }
        }
    }
    variable ports {vdd vss vc ref ib out}
    # The core's channel from the bottom, and the shift of its upper row.
    # Each order keeps every strap of one row clear of the other row's and
    # puts o1, the slowest node, nearest the row that holds most of it.
    variable channel {
        n {s2 ib o2 out b o3 a o1 x}
        p {o1 a o4 b x o3 pb out s2 o2}
    }
    variable shift {n 0.8 p -3.3}
    variable leave {a b s2 ib out pb}
    variable probes {a b x o1 o2 s1 s2}
    # trunks from the left, the fast nodes nearest the rows and a and b
    # apart
    variable order {vss vdd ib vc ref pb s1 s2 out o4 o3 x a b o2 o1}
}

proc wool_comp::draw {me flavour} {
    set keep [list $wool_block::pitch $wool_block::wire $wool_block::gap]
    set wool_block::pitch 0.6
    set wool_block::wire 0.3
    set wool_block::gap 1.4
    set err [catch {wool_comp::place $me $flavour} msg opts]
    lassign $keep wool_block::pitch wool_block::wire wool_block::gap
    if {$err} { return -options $opts $msg }
}

proc wool_comp::place {me flavour} {
    set t [dict get $wool_comp::table $flavour]
    set rows {}
    set k 0
    foreach row [dict get $t rows] {
        if {$row eq "pair"} {
            lassign [dict get $t pair] args map
            lappend rows [wool_block::pairleft ${me}_pair $args $map]
            continue
        }
        if {[lindex $row 0] eq "cmos"} {
            set sides {}
            foreach groups [lrange $row 1 2] {
                set list {}
                foreach group $groups {
                    lassign $group model w l devices
                    foreach {name d g s} $devices { lappend list [list $name $model $w $l $d $g $s] }
                }
                lappend sides $list
            }
            lappend rows [wool_block::cmos ${me}_core {*}$sides [dict get $wool_comp::channel $flavour] \
                $wool_comp::leave [dict get $wool_comp::shift $flavour]]
            continue
        }
        lassign $row model w l devices
        lappend rows [wool_block::singlerow ${me}_row$k $model $w $l $devices m1]
        incr k
    }
    wool_block::column $me $rows $wool_comp::ports $wool_comp::probes $wool_comp::order
}

proc wool_comp_n {args} {
    wool::params wool_comp_n {} $args
    wool_comp::draw wool_comp_n n
}

proc wool_comp_p {args} {
    wool::params wool_comp_p {} $args
    wool_comp::draw wool_comp_p p
}
