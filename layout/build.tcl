# A Tcl error would otherwise leave Magic at its prompt and exit 0.
proc build_layout {out} {
    uplevel #0 [list source [file join [file dirname [file normalize [info script]]] detector.tcl]]
    draw_detector
    cd $out
    writeall force

    # MAGIC DRC AND GDS
    # The detector is written whole, and each block that has its own schematic alone.
    set errors 0
    foreach cell {ladder tap_select comparator trip_latch detector} {
        load $cell
        select top cell
        drc catchup
        drc check
        drc catchup
        set count [drc list count total]
        puts "$cell: [lmap value [lrange [box values] 2 3] {magic::i2u $value}] um, magic drc $count"
        foreach {rule boxes} [drc listall why] {
            puts "  $rule: [llength $boxes] at [lmap value [lindex $boxes 0] {magic::i2u $value}]"
        }
        incr errors $count
        gds write $cell.gds
    }
    return $errors
}

if {[catch {build_layout [lindex $argv end]} errors]} {
    puts stderr "layout build failed: $errors"
    exit 1
}
if {$errors > 0} {
    puts stderr "magic drc found $errors errors"
    exit 1
}
quit -noprompt
