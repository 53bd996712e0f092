# Build one cell of WOOL in Magic and write its GDS.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         lib/build.tcl
# with the environment:
#   WOOL_CELL  the cell (and proc) name, e.g. wool_guard_ring
#   WOOL_GDS   the GDS to write (default build/gds/$WOOL_CELL.gds)
#   WOOL_ARGS  the proc's named parameters, a Tcl list (default: none, so the
#              default instance)
#   WOOL_TOP   the top cell's name (default $WOOL_CELL)
# Any error stops Magic with exit code 1 and the message on stderr; no GDS is
# written then.
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here wool.tcl]
    foreach f [lsort [glob -nocomplain -directory [file join $here .. cells] *.tcl]] {
        source $f
    }
    if {![info exists env(WOOL_CELL)] || $env(WOOL_CELL) eq ""} {
        error "build.tcl: WOOL_CELL is not set"
    }
    set cell $env(WOOL_CELL)
    if {[info commands ::$cell] eq ""} {
        error "build.tcl: no primitive or block named '$cell' in lib/"
    }
    set top $cell
    if {[info exists env(WOOL_TOP)] && $env(WOOL_TOP) ne ""} { set top $env(WOOL_TOP) }
    set gds build/gds/$top.gds
    if {[info exists env(WOOL_GDS)] && $env(WOOL_GDS) ne ""} { set gds $env(WOOL_GDS) }
    set cargs {}
    if {[info exists env(WOOL_ARGS)]} { set cargs $env(WOOL_ARGS) }
    wool::newcell $top
    $cell {*}$cargs
    select top cell
    wool::writegds $gds
    puts "build.tcl: wrote $gds"
} msg]} {
    puts stderr "ERROR: $msg\n$::errorInfo"
    exit 1
}
quit -noprompt
