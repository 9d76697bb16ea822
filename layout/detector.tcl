set layout_dir [file dirname [file normalize [info script]]]
foreach block {common ladder tap_select comparator trip_latch detector_drive} {
    source [file join $layout_dir $block.tcl]
}

# A cell in ::mirrored, which holds its width, is flipped left to right within its own box.
proc detector_pin_centre {cell port x y} {
    lassign $::pins($cell,$port) layer x0 y0 x1 y1
    set centre [expr {($x0 + $x1) / 2.0}]
    if {[info exists ::mirrored($cell)]} {
        set centre [expr {$::mirrored($cell) - $centre}]
    }
    return [list [expr {$x + $centre}] [expr {$y + ($y0 + $y1) / 2.0}] \
        [expr {$y + $y0}] [expr {$y + $y1}]]
}

proc detector_place {cell x y} {
    load detector
    if {[info exists ::mirrored($cell)]} {
        box values 0 0 0 0
        getcell $cell h child 0 0 parent [layout_um [expr {$x + $::mirrored($cell)}]]um [layout_um $y]um
    } else {
        layout_place $cell $cell $x $y
    }
}

# One kit device from its generator, as the subcell NAME with its origin at (x, y)
proc detector_kit_cell {name device parameters x y} {
    cellname rename [magic::gencell_makecell sky130::$device {*}$parameters] $name
    load detector
    layout_place $name $name $x $y
}

# Label a top-level port on a met2 square centred at (x, y)
proc detector_port {port index x y} {
    layout_pin detector $port $index m2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
        [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Stacked step from a met2 wire up to met4, with the two cuts 0.7 um apart in x
proc detector_up {x y} {
    layout_via2 $x $y
    layout_wire m3 0.5 $x $y [expr {$x + 0.7}] $y
    layout_via3 [expr {$x + 0.7}] $y
}

proc draw_detector {} {
    foreach block {ladder tap_select comparator trip_latch detector_drive} {
        draw_$block
    }
    layout_new_cell detector

    # FLOORPLAN
    # The ladder's taps land exactly over the tap trees' inputs, so each joins its tree
    # on a short straight wire. The comparator sits beside them under the fixed node's run.
    set base 9.0
    set ladder_y [expr {$base + 20.0}]
    set place(tap_select) [list 0 $base]
    set place(ladder) [list 0 $ladder_y]
    set place(detector_drive) [list 117.8 $base]
    set place(trip_latch) [list 134.5 $base]
    set place(comparator) [list 146.0 $base]
    # The drivers face the latch and comparator, so that the outputs stay short.
    load detector_drive
    select top cell
    set ::mirrored(detector_drive) [magic::i2u [lindex [box values] 2]]
    foreach cell [array names place] {
        detector_place $cell {*}$place($cell)
    }
    load detector
    set right 159.0

    # SUPPLY RAILS
    layout_box m3 0 0.5 $right 2.5
    layout_box m3 0 3.3 $right 5.3
    detector_port vdd 12 [expr {$right - 1.0}] 1.5
    layout_via2 [expr {$right - 1.0}] 1.5
    detector_port vss 13 [expr {$right - 2.5}] 4.3
    layout_via2 [expr {$right - 2.5}] 4.3

    # Tap-tree rails sit on the cell's lower edge and drop straight to the rails.
    layout_box m2 10.0 0.5 14.0 [expr {$base + 0.5}]
    layout_via_array via2 10.0 0.5 14.0 2.5
    layout_box m2 60.0 3.3 64.0 [expr {$base + 0.5}]
    layout_via_array via2 60.0 3.3 64.0 5.3

    # The other cells keep vss on their lower edge and vdd inside, so vdd climbs on met4.
    foreach {cell strap} {detector_drive 121.8 trip_latch 137.5 comparator 147.5} {
        lassign $::pins($cell,vss) layer x0 y0 x1 y1
        layout_box m2 $strap 3.3 [expr {$strap + 2.0}] [expr {$base + $y1}]
        layout_via_array via2 $strap 3.3 [expr {$strap + 2.0}] 5.3
        lassign $::pins($cell,vdd) layer x0 y0 x1 y1
        set rail [expr {$base + ($y0 + $y1) / 2.0}]
        set x [expr {[lindex $place($cell) 0] + 1.0}]
        detector_up $x $rail
        layout_wire m4 0.6 [expr {$x + 0.7}] 1.5 [expr {$x + 0.7}] $rail
        layout_via3 [expr {$x + 0.7}] 1.5
    }

    # Ladder vss leaves its strip over the trees' middle lane on met4 and drops beside the trees.
    lassign $::pins(ladder,vss) layer x0 y0 x1 y1
    set strip [expr {($x0 + $x1) / 2.0}]
    set y [expr {$ladder_y + 2.0}]
    layout_via_array via2 $x0 [expr {$ladder_y + 0.5}] $x1 [expr {$ladder_y + 3.5}]
    layout_box m3 $x0 [expr {$ladder_y + 0.5}] $x1 [expr {$ladder_y + 3.5}]
    layout_via3 [expr {$x1 + 0.2}] $y
    layout_wire m3 0.5 $strip $y [expr {$x1 + 0.2}] $y
    layout_wire m4 0.6 [expr {$x1 + 0.2}] $y 86.0 $y
    layout_wire m4 0.6 86.0 $y 86.0 4.3
    layout_via3 86.0 4.3

    # TAP WIRES
    foreach key [array names ::pins ladder,n*] {
        set port [lindex [split $key ,] 1]
        if {$port eq "n93"} {
            continue
        }
        lassign [detector_pin_centre ladder $port 0 $ladder_y] ladder_x ladder_pin
        lassign [detector_pin_centre tap_select $port 0 $base] tree_x tree_pin
        if {abs($ladder_x - $tree_x) > 0.001} {
            error "ladder tap $port at x $ladder_x is not over its tree input at x $tree_x"
        }
        layout_wire m2 0.5 $tree_x $tree_pin $tree_x $ladder_pin
    }

    # SELECT LINES
    for {set bit 0} {$bit < 5} {incr bit} {
        lassign [detector_pin_centre tap_select sel$bit 0 $base] x - bottom
        layout_wire m2 0.5 $x 0.25 $x $bottom
        detector_port sel$bit [expr {6 + $bit}] $x 0.25
    }

    # DRIVER EDGE PINS
    # fire and power end at ports beside the driver. The outputs turn up at their own
    # columns, 1.6 um apart and the lower pin farther out, so that neither runs beside another signal.
    set drive_x [lindex $place(detector_drive) 0]
    set drive_edge [expr {$drive_x + $::mirrored(detector_drive)}]
    foreach {port index} {fire 3 power 2} {
        lassign [detector_pin_centre detector_drive $port $drive_x $base] - y
        layout_wire m2 0.5 [expr {$drive_edge - 0.25}] $y [expr {$drive_edge + 1.0}] $y
        detector_port $port $index [expr {$drive_edge + 1.0}] $y
    }
    foreach {port column end} {outp 3.2 23.0 outn 1.6 23.9} {
        set column [expr {$drive_edge + $column}]
        lassign [detector_pin_centre detector_drive $port $drive_x $base] - y
        layout_wire m2 0.5 [expr {$drive_edge - 0.25}] $y $column $y
        layout_wire m2 0.5 $column $y $column $end
        set edge($port) $column
    }

    # LATCH AND COMPARATOR NETS
    # The comparator clock keeps 2 um from its outputs. Run beside one of them, its edge
    # pushed both outputs 0.3 V above the supply and shifted the trip by 0.026 VDD.
    foreach {net y ends} {
        outp 23.0 {detector_drive {} trip_latch outp comparator outp}
        outn 23.9 {detector_drive {} trip_latch outn comparator outn}
        fire_d 27.5 {detector_drive fire_d comparator clk}
    } {
        set xs {}
        foreach {cell port} $ends {
            if {$port eq ""} {
                set x $edge($net)
            } else {
                lassign [detector_pin_centre $cell $port {*}$place($cell)] x - - top
                layout_wire m2 0.5 $x $top $x $y
            }
            layout_via2 $x $y
            lappend xs $x
        }
        layout_wire m3 0.5 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }

    foreach {cell port index} {trip_latch arm 4 trip_latch above 11 detector_drive shift 5 comparator inp 1} {
        lassign [detector_pin_centre $cell $port {*}$place($cell)] x - - top
        layout_wire m2 0.5 $x $top $x 30.0
        detector_port [expr {$port eq "inp" ? "vgnd" : $port}] $index $x 30.0
    }

    # TEST-MODE UNIT
    # One more ladder unit between head and top, placed above the drivers.
    set unit_x [expr {$drive_x + 6.0}]
    set unit_y 40.0
    detector_kit_cell detector_test_unit sky130_fd_pr__res_high_po_0p35 \
        [list w 0.35 l [ladder_length] nx 1 guard 1 vias 1 viagr 100] $unit_x $unit_y
    set low [expr {$unit_y - [ladder_end] - 1.8}]
    set high [expr {$unit_y + [ladder_end] + 1.8}]
    layout_via1 $unit_x $low
    layout_via1 $unit_x $high

    lassign [detector_pin_centre detector_drive head {*}$place(detector_drive)] x - - top
    layout_wire m2 0.5 $x $top $x 33.0
    layout_wire m2 0.5 $x 33.0 $unit_x 33.0
    layout_wire m2 0.5 $unit_x 33.0 $unit_x $low

    # TOP NODE
    # The top tree's root comes out under the trees and crosses to the drivers on met3.
    lassign [detector_pin_centre tap_select top 0 $base] x - bottom
    layout_wire m2 0.5 $x $bottom $x 7.0
    layout_via2 $x 7.0
    layout_wire m3 0.5 $x 7.0 90.5 7.0
    layout_via2 90.5 7.0
    layout_wire m2 0.5 90.5 7.0 90.5 25.7
    layout_via2 90.5 25.7
    lassign [detector_pin_centre detector_drive top {*}$place(detector_drive)] x - - top
    layout_wire m3 0.5 90.5 25.7 $x 25.7
    layout_via2 $x 25.7
    layout_wire m2 0.5 $x $top $x 47.0
    layout_wire m2 0.5 $x 47.0 $unit_x 47.0
    layout_wire m2 0.5 $unit_x 47.0 $unit_x $high

    # FIXED NODE AND FILTER
    # The fixed node leaves the ladder's right edge and comes down to the comparator on met2.
    # The filter's top plate leaves upward, clear of the bottom-plate strip on its right.
    lassign [detector_pin_centre comparator inn {*}$place(comparator)] node_x - - top
    lassign [detector_pin_centre ladder n93 0 $ladder_y] ladder_x node_y
    layout_wire m2 0.5 $ladder_x $node_y $node_x $node_y
    layout_wire m2 0.5 $node_x $top $node_x $node_y
    set filter_x 137.0
    set filter_y 50.0
    detector_kit_cell detector_filter sky130_fd_pr__cap_mim_m3_1 {w 11 l 11} $filter_x $filter_y
    layout_wire m4 0.6 [expr {$filter_x - 3.0}] [expr {$filter_y + 5.0}] [expr {$filter_x - 3.0}] 58.0
    layout_wire m4 0.6 [expr {$filter_x - 3.0}] 58.0 [expr {$node_x - 0.7}] 58.0
    layout_via3 [expr {$node_x - 0.7}] 58.0
    layout_wire m3 0.5 [expr {$node_x - 0.7}] 58.0 $node_x 58.0
    layout_via2 $node_x 58.0

    # Bottom plate down to the vss rail on met4
    set strip [expr {$filter_x + 6.19}]
    layout_wire m4 0.6 $strip $filter_y 157.5 $filter_y
    layout_wire m4 0.6 157.5 $filter_y 157.5 4.3
    layout_via3 157.5 4.3
}
