# WOOL: common helpers of the Magic Tcl primitives, and the package index.
#
# Every primitive is one file lib/wool_NAME.tcl holding a proc wool_NAME that
# takes named parameters (-name value ...) with defaults and draws into the
# cell that is being edited.  Coordinates are in microns throughout; the
# helpers below turn them into Magic's internal grid (magscale 1 2, so one
# internal unit is 0.005 um with the sky130A rc file).

namespace eval wool {
    variable libdir [file dirname [file normalize [info script]]]
    # Kit limits used by the parameter checks (sky130A, Magic device generators).
    variable xhigh_widths {0.35 0.69 1.41 2.85 5.73}
    variable mim_min 2.00
    variable mim_max 30.0
}

# ---- parameters ------------------------------------------------------------

# wool::params PROC DEFAULTS ARGS: the named parameters of a call.
# DEFAULTS is a dict {name default ...}; ARGS a list -name value ...
# An unknown name, a name without a value or a missing value stops with an
# error that names the parameter.
proc wool::params {procname defaults arglist} {
    set p $defaults
    if {[llength $arglist] % 2 != 0} {
        error "$procname: parameter '[lindex $arglist end]' has no value"
    }
    foreach {k v} $arglist {
        set name [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $defaults $name]} {
            error "$procname: unknown parameter '$k' (known: [join [dict keys $defaults] {, }])"
        }
        if {$v eq ""} {
            error "$procname: parameter '$name' is empty"
        }
        dict set p $name $v
    }
    return $p
}

# A number (a real that Tcl reads whole), else an error naming the parameter.
proc wool::num {procname name value} {
    if {![string is double -strict $value]} {
        error "$procname: parameter '$name' is not a number: '$value'"
    }
    return $value
}

# A whole number from lo to hi (hi may be {} for none).
proc wool::int {procname name value lo {hi {}}} {
    if {![string is integer -strict $value]} {
        error "$procname: parameter '$name' is not a whole number: '$value'"
    }
    if {$value < $lo} {
        error "$procname: parameter '$name' = $value is below the least allowed $lo"
    }
    if {$hi ne {} && $value > $hi} {
        error "$procname: parameter '$name' = $value is above the most allowed $hi"
    }
    return $value
}

# 0 or 1.
proc wool::flag {procname name value} {
    if {$value ni {0 1}} {
        error "$procname: parameter '$name' must be 0 or 1, got '$value'"
    }
    return $value
}

# A number from lo to hi (either may be {}).
proc wool::range {procname name value lo hi {why {}}} {
    wool::num $procname $name $value
    if {$lo ne {} && $value < $lo - 1e-9} {
        error "$procname: parameter '$name' = $value is below the kit minimum $lo$why"
    }
    if {$hi ne {} && $value > $hi + 1e-9} {
        error "$procname: parameter '$name' = $value is above the kit maximum $hi$why"
    }
    return $value
}

# A value on the 0.005 um manufacturing grid.
proc wool::ongrid {procname name value} {
    set n [expr {$value / 0.005}]
    if {abs($n - round($n)) > 1e-6} {
        error "$procname: parameter '$name' = $value is off the 0.005 um grid"
    }
    return $value
}

# ---- drawing ---------------------------------------------------------------

# Microns to Magic internal units (0.005 um each).
proc wool::i {um} {
    return [expr {int(round($um / 0.005))}]
}

# Set the box to a rectangle given in microns.
proc wool::setbox {x0 y0 x1 y1} {
    magic::box values [wool::i $x0] [wool::i $y0] [wool::i $x1] [wool::i $y1]
}

# Paint one or more layers on a rectangle given in microns.
proc wool::rect {layers x0 y0 x1 y1} {
    wool::setbox $x0 $y0 $x1 $y1
    foreach l $layers { paint $l }
}

# Label a port on a rectangle (microns) of a metal layer, in the top cell.
proc wool::pin {name layer x0 y0 x1 y1 {index {}}} {
    wool::setbox $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    if {$index eq {}} {
        port make
    } else {
        port make $index
    }
    select clear
}

# A via stack between two metals on a rectangle (microns): via1 m1-m2,
# via2 m2-m3, via3 m3-m4, via4 m4-m5.  Magic cuts the contact array itself.
proc wool::via {kind x0 y0 x1 y1} {
    wool::rect $kind $x0 $y0 $x1 $y1
}

# Place a kit device drawn by Magic's own generator, with its lower left
# corner of the bounding box at (x, y) microns.  Returns {inst llx lly urx ury}
# with the bounding box in microns after placement.
proc wool::device {gencell inst x y params} {
    wool::setbox $x $y $x $y
    magic::gencell sky130::$gencell $inst {*}$params
    return [list $inst {*}[wool::moveto $inst $x $y]]
}

# Move a placed instance so that its bounding box's lower left corner is at
# (x, y) microns; returns the new bounding box in microns.
proc wool::moveto {inst x y} {
    select cell $inst
    set b [magic::box values]
    set dx [expr {[wool::i $x] - [lindex $b 0]}]
    set dy [expr {[wool::i $y] - [lindex $b 1]}]
    move e ${dx}i
    move n ${dy}i
    set b [magic::box values]
    select clear
    set um {}
    foreach v $b { lappend um [expr {$v * 0.005}] }
    return $um
}

# ---- build -----------------------------------------------------------------

# Start a new top cell of the given name (the editing cell).
proc wool::newcell {name} {
    load $name -silent
    select top cell
    erase *
    magic::box values 0 0 0 0
    units internal
    snap internal
}

# The bounding box of the edit cell in microns {llx lly urx ury}.
proc wool::bbox {} {
    select top cell
    set b [magic::box values]
    select clear
    set um {}
    foreach v $b { lappend um [expr {$v * 0.005}] }
    return $um
}

# Write the edit cell (flattened hierarchy kept) as GDS.
proc wool::writegds {path} {
    file mkdir [file dirname $path]
    gds write $path
}

foreach f [lsort [glob -nocomplain -directory $wool::libdir wool_*.tcl]] {
    source $f
}
