source [file join [file dirname [info script]] common.tcl]

# UNIT
# Offsets from a row's centre line follow the generated unit: its end contacts
# span end - 0.08 to end + 2.08, and its guard ring starts at end + 2.56.
proc ladder_length {} {
    return 4.3
}

proc ladder_end {} {
    return [expr {[ladder_length] / 2.0}]
}

proc ladder_half_row {} {
    return [expr {[ladder_end] + 2.91}]
}

proc ladder_track_pitch {} {
    return 0.35
}

# ROW PLAN
# From the bottom: upper, lower, lower, upper. Each row gives its centre line,
# first unit, unit count, first slot, slot step and the end of its first node.
# Row 1 clears the 32 fan-out tracks below it, and rows 2 and 3 hold the
# 32-track channel between them, each row's edge 0.29 from the nearest track's centre.
# Rows 1 and 2 are 47/46 of a row pitch apart, which puts the halves' centroids
# at the same height; in x they coincide, because both rows of 46 give slot 47 to a dummy.
proc ladder_rows {} {
    set pitch [expr {2 * [ladder_half_row]}]
    set tracks [expr {31 * [ladder_track_pitch]}]
    set clear [expr {[ladder_half_row] + 0.29}]
    set y0 [layout_um [expr {1.0 + $tracks + $clear}]]
    set y1 [layout_um [expr {$y0 + $pitch * 47 / 46.0}]]
    set y2 [layout_um [expr {$y1 + 2 * $clear + $tracks}]]
    set y3 [layout_um [expr {$y2 + $pitch}]]
    return [list \
        [list $y0 140 46 1 1 top] \
        [list $y1 0 46 46 -1 top] \
        [list $y2 46 47 1 1 bottom] \
        [list $y3 93 47 47 -1 bottom]]
}

proc ladder_row_y {row} {
    return [lindex [ladder_rows] $row 0]
}

proc ladder_slot_x {slot} {
    return [expr {1.2 + 0.83 * $slot}]
}

proc ladder_other {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# met1 bar over the end contacts between x0 and x1
proc ladder_bar {yc side x0 x1} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set end [ladder_end]
    layout_box m1 [expr {min($x0, $x1) - 0.125}] [expr {$yc + $sign * ($end + 1.6)}] \
        [expr {max($x0, $x1) + 0.125}] [expr {$yc + $sign * ($end + 2.05)}]
}

proc draw_ladder {} {
    set ring [expr {[ladder_slot_x 48] + 0.74}]   ;# right side of the guard rings
    set width 82.5
    set unit_end [ladder_end]
    set track_pitch [ladder_track_pitch]

    set ports {}
    for {set node 0} {$node < 32} {incr node} {lappend ports $node}
    lappend ports 93
    for {set node 155} {$node <= 186} {incr node} {lappend ports $node}

    # UNIT ROWS
    # 49 slots a row: slots 0 and 48 are dummies, and so is slot 47 in the rows of 46.
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l [ladder_length] nx 49 guard 1 vias 1 viagr 100]
    cellname rename $generated ladder_units
    load ladder
    set row 0
    foreach entry [ladder_rows] {
        lassign $entry yc first count start step side
        incr row
        layout_place ladder_units row$row [ladder_slot_x 24] $yc

        set used {}
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend used [expr {$start + $step * $unit}]
        }
        for {set slot 0} {$slot < 49} {incr slot} {
            if {$slot in $used} {continue}
            set x [ladder_slot_x $slot]
            foreach sign {1 -1} {
                layout_box locali [expr {$x - 0.175}] [expr {$yc + $sign * ($unit_end + 2.08)}] \
                    [expr {$x + 0.175}] [expr {$yc + $sign * ($unit_end + 2.56)}]
            }
        }

        # Node first+k is on the low end of unit k, and the low ends alternate.
        # A tap leaves half a slot beside its end contact.
        for {set unit 0} {$unit <= $count} {incr unit} {
            set node [expr {$first + $unit}]
            set low [expr {$unit % 2 ? [ladder_other $side] : $side}]
            if {$unit == 0} {
                set xs [list [ladder_slot_x $start]]
                set xtap [ladder_slot_x [expr {$start - 0.5 * $step}]]
            } elseif {$unit == $count} {
                set last [expr {$start + $step * ($count - 1)}]
                set xs [list [ladder_slot_x $last]]
                set xtap [ladder_slot_x [expr {$last + 0.5 * $step}]]
            } else {
                set xs [list [ladder_slot_x [expr {$start + $step * ($unit - 1)}]] \
                    [ladder_slot_x [expr {$start + $step * $unit}]]]
                set xtap [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
                ladder_bar $yc $low {*}$xs
            }
            if {![info exists end($node)]} {
                set end($node) [list $yc $low [lindex $xs end] $xtap]
            }
        }
    }

    # JUMPERS BETWEEN ROWS
    foreach node {46 93} row {2 3} {
        lassign $end($node) yc - x
        layout_box m1 [expr {$x - 0.125}] [expr {$yc + $unit_end - 0.055}] \
            [expr {$x + 0.125}] [expr {[ladder_row_y $row] - $unit_end + 0.055}]
    }

    # n140 runs down the left edge on met2, clear of the lower rows.
    set x140 [ladder_slot_x 1]
    set y140 {}
    foreach row {0 3} {
        set y [expr {[ladder_row_y $row] + $unit_end + 1.8}]
        lappend y140 $y
        layout_via1_along $x140 $y h h 0.18
        layout_box m2 0 [expr {$y - 0.13}] [expr {$x140 + 0.18}] [expr {$y + 0.13}]
    }
    layout_box m2 0 [expr {[lindex $y140 0] - 0.13}] 0.26 [expr {[lindex $y140 1] + 0.13}]

    # n93 pin on the right edge, between rows 3 and 4
    lassign $end(93) yc - x93
    set y93 [expr {($yc + [ladder_row_y 3]) / 2.0}]
    layout_via1_along $x93 $y93 v h
    layout_box m2 $x93 [expr {$y93 - 0.13}] $width [expr {$y93 + 0.13}]
    layout_pin ladder n93 [expr {[lsearch $ports 93] + 1}] met2 \
        [expr {$width - 0.5}] [expr {$y93 - 0.3}] $width [expr {$y93 + 0.3}]

    # TAP COLUMNS
    for {set i 0} {$i < 32} {incr i} {
        set offset [expr {$i < 16 ? 1.1 * $i : 18.54 + 1.1 * ($i - 16)}]
        set column([expr {186 - $i}]) [expr {1.74 + $offset}]
        set column([expr {31 - $i}]) [expr {46.86 + $offset}]
    }

    # Upper taps reach their columns in reverse order under row 1. The shortest
    # jog takes the lowest track, so no column rises through a longer jog.
    set jogs {}
    for {set node 155} {$node <= 186} {incr node} {
        lappend jogs [list $node [expr {abs([lindex $end($node) 3] - $column($node))}]]
    }
    set level 0
    foreach item [lsort -real -index 1 $jogs] {
        set track([lindex $item 0]) [expr {1.0 + $track_pitch * $level}]
        incr level
    }

    # Lower taps rise into the channel and run right to columns beside rows 2 and 1.
    set channel [expr {[ladder_row_y 1] + [ladder_half_row] + 0.29}]
    for {set node 0} {$node < 32} {incr node} {
        set track($node) [expr {$channel + $track_pitch * (31 - $node)}]
    }

    # TAP WIRES
    # met1 riser between the node's own two units, met2 jog and column
    foreach node [lsort -integer [array names track]] {
        lassign $end($node) yc side xpad xtap
        set y $track($node)
        set x $column($node)
        set yend [expr {$side eq "top" ? $yc + $unit_end + 1.825 : $yc - $unit_end - 1.825}]
        if {$node in {0 186}} {
            ladder_bar $yc $side $xpad [expr {$xtap - 0.025}]
        }
        layout_box m1 [expr {$xtap - 0.1}] [expr {min($y, $yend)}] [expr {$xtap + 0.1}] [expr {max($y, $yend)}]
        layout_via1_along $xtap $y v h
        layout_box m2 [expr {min($x, $xtap)}] [expr {$y - 0.07}] [expr {max($x, $xtap)}] [expr {$y + 0.07}]
        layout_box m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y + 0.07}]
        layout_pin ladder n$node [expr {[lsearch $ports $node] + 1}] met2 \
            [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6
    }

    # SUBSTRATE TIE
    # A met1 strap joins the rings; the vss strip stops short of the channel.
    set bottom [expr {[ladder_row_y 0] - $unit_end - 2.62}]
    set top [expr {[ladder_row_y 3] + $unit_end + 2.62}]
    layout_box m1 [expr {$ring - 0.115}] $bottom [expr {$ring + 0.6}] $top
    set strip_top [expr {$channel - 0.6}]
    for {set y [expr {$bottom + 0.3}]} {$y < $strip_top - 0.3} {set y [expr {$y + 0.8}]} {
        layout_box via1 [expr {$ring + 0.11}] $y [expr {$ring + 0.37}] [expr {$y + 0.26}]
    }
    layout_pin ladder vss [expr {[llength $ports] + 1}] met2 \
        [expr {$ring - 0.18}] 0 [expr {$ring + 2.82}] $strip_top

    select clear
}
