source [file join [file dirname [info script]] common.tcl]

proc tap_select_device {cell model params} {
    set base {nf 1 guard 0 topc 0 botc 1 viagate 0}
    set parameters [dict merge [sky130::${model}_defaults] $base $params]
    layout_generate $cell $model [sky130::${model}_check $parameters]
}

# Tap column with a met2 strap and a stack at each listed height
proc tap_select_tap {kind x y0 y1 stacks} {
    layout_tap $kind $x $y0 $x $y1
    foreach y $stacks {
        layout_mcon_along $x $y none
        layout_box m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        layout_via1_along $x $y v v
    }
    layout_box m2 [expr {$x - 0.13}] [lindex $stacks 0] [expr {$x + 0.13}] [lindex $stacks end]
}

# One binary tree: MSB pair in band 0, leaf switches in band 4
proc tap_select_tree {kind leaves root} {
    upvar 1 geometry geometry band band gate gate sel_b sel_b top_edge top_edge

    if {$kind eq "t"} {
        set cell tap_select_pswitch
    } else {
        set cell tap_select_nswitch
    }
    lassign [dict get $geometry $cell] pcy m1_low m1_high sd

    set tracks [dict create]
    for {set level 0} {$level < 5} {incr level} {
        set yb [expr {$root + $level * $band}]
        set span [expr {1 << (4 - $level)}]
        for {set branch 0} {$branch < (2 << $level)} {incr branch} {
            set x [expr {([lindex $leaves [expr {$branch * $span}]] + [lindex $leaves [expr {($branch + 1) * $span - 1}]]) / 2.0}]
            layout_place $cell xm${kind}${level}_$branch $x [expr {$yb + $gate - $pcy}]

            # gate to sel or sel_b
            set value [expr {$branch & 1}]
            set true_sel [expr {$kind eq "t" ? $value == 0 : $value == 1}]
            if {$true_sel} {
                layout_mcon_along $x [expr {$yb + $gate}] none
            } else {
                layout_box li [expr {$x - 0.085}] [expr {$yb + $sel_b - 0.085}] [expr {$x + 0.085}] [expr {$yb + $gate}]
                layout_mcon_along $x [expr {$yb + $sel_b}] none
            }

            # parent side down on met2
            set xp [expr {$x - $sd}]
            set yv [expr {$yb + $gate + $m1_low + 0.16}]
            layout_via1_along $xp $yv v v
            if {$level == 0 && $kind eq "b"} {
                layout_box m2 [expr {$xp - 0.13}] 0.5 [expr {$xp + 0.13}] $yv
            } else {
                layout_box m2 [expr {$xp - 0.13}] [expr {$yb - 0.01}] [expr {$xp + 0.13}] $yv
                layout_via1_along $xp [expr {$yb + 0.15}] h v
                dict lappend tracks [list $level [expr {$branch >> 1}]] $xp
            }

            # child side up on met1
            set xc [expr {$x + $sd}]
            set ys [expr {$yb + $gate + $m1_high - 0.01}]
            if {$level < 4} {
                layout_box m1 [expr {$xc - 0.115}] $ys [expr {$xc + 0.115}] [expr {$yb + $band + 0.30}]
                dict lappend tracks [list [expr {$level + 1}] $branch] $xc
            } else {
                set index [expr {$kind eq "t" ? 186 - $branch : 31 - $branch}]
                layout_box m1 [expr {$xc - 0.115}] $ys [expr {$xc + 0.115}] [expr {$top_edge - 0.3}]
                layout_via1_along $xc [expr {$top_edge - 0.32}] v v
                layout_pin tap_select n$index [expr {$kind eq "t" ? $index - 153 : $index + 34}] met2 \
                    [expr {$xc - 0.25}] [expr {$top_edge - 0.6}] [expr {$xc + 0.25}] $top_edge
            }
        }
    }
    return $tracks
}

proc tap_select_node_tracks {tracks root extra} {
    upvar 1 band band
    dict for {key xs} $tracks {
        set level [lindex $key 0]
        set yb [expr {$root + $level * $band}]
        if {$level == 0} {
            lappend xs $extra
        }
        set xs [lsort -real $xs]
        layout_box m1 [expr {[lindex $xs 0] - 0.2}] $yb [expr {[lindex $xs end] + 0.2}] [expr {$yb + 0.30}]
    }
}

# Two groups of 16 leaf columns, each followed by a tap column
proc tap_select_columns {x tap_space pitch} {
    set leaves {}
    set taps {}
    foreach half {0 1} {
        set x [expr {$x + $tap_space}]
        for {set leaf 0} {$leaf < 16} {incr leaf} {
            lappend leaves [expr {$x + $leaf * $pitch}]
        }
        set x [expr {[lindex $leaves end] + $tap_space}]
        lappend taps $x
    }
    return [list $leaves $taps $x]
}

proc draw_tap_select {} {
    set geometry [dict create \
        tap_select_pswitch {-1.14 0.32 2.32 0.27} \
        tap_select_nswitch {-0.37 0.275 0.775 0.27} \
        tap_select_pinv {-0.35 0.32 0.74 0.395} \
        tap_select_ninv {-0.33 0.275 0.695 0.395}]
    tap_select_device tap_select_pswitch sky130_fd_pr__pfet_01v8 {w 2 l 0.25}
    tap_select_device tap_select_nswitch sky130_fd_pr__nfet_01v8 {w 0.5 l 0.25}
    tap_select_device tap_select_pinv sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5}
    tap_select_device tap_select_ninv sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5}

    layout_new_cell tap_select

    # BAND LAYOUT
    # Within each band: node track at 0, sel_b at 0.57, sel and gate contacts at 0.97.
    set pitch 1.1                  ;# leaf switch pitch
    set tap_space 1.02             ;# tap column to nearest switch
    set inverter_space 1.145       ;# tap column to inverter
    set lane 0.7                   ;# met2 lanes of top and sel0..sel4
    set band 3.45
    set root 1.2
    set gate 0.97
    set sel_b 0.57
    set stack 1.5
    set top_edge [expr {$root + 4 * $band + 4.0}]
    set tap_low 0.4
    set tap_high [expr {$root + 4 * $band + 3.2}]
    set stacks [list 0.5]
    for {set level 0} {$level < 5} {incr level} {
        lappend stacks [expr {$root + $level * $band + $stack}]
    }

    # COLUMNS
    set x 0.45
    set ntaps [list $x]
    lassign [tap_select_columns $x $tap_space $pitch] pleaves more x
    lappend ntaps {*}$more
    set pinverter [expr {$x + $inverter_space}]
    set nwell_edge [expr {$pinverter + 0.75}]
    set lanes {}
    for {set i 0} {$i < 6} {incr i} {
        lappend lanes [expr {$pinverter + 1.25 + $i * $lane}]
    }
    set ninverter [expr {[lindex $lanes end] + 1.0}]
    set x [expr {$ninverter + $inverter_space}]
    set ptaps [list $x]
    lassign [tap_select_columns $x $tap_space $pitch] nleaves more x
    lappend ptaps {*}$more
    set right_edge [expr {$x + 0.5}]

    # WELL AND TAPS
    layout_box nwell 0 0.05 $nwell_edge [expr {$top_edge - 0.2}]
    foreach x $ntaps {
        tap_select_tap n $x $tap_low $tap_high $stacks
    }
    foreach x $ptaps {
        tap_select_tap p $x $tap_low $tap_high $stacks
    }

    # TREES
    set ptracks [tap_select_tree t $pleaves $root]
    set ntracks [tap_select_tree b $nleaves $root]
    tap_select_node_tracks $ptracks $root [lindex $lanes 0]
    tap_select_node_tracks $ntracks $root {}

    # SELECT LINES AND COMPLEMENTS
    set ntap_right [lindex $ntaps end]
    set ptap_left [lindex $ptaps 0]
    for {set level 0} {$level < 5} {incr level} {
        set bit [expr {4 - $level}]
        set yb [expr {$root + $level * $band}]
        set yg [expr {$yb + $gate}]
        layout_box m1 0.7 [expr {$yb + 0.84}] [expr {$right_edge - 0.7}] [expr {$yb + 1.10}]
        layout_box m1 0.7 [expr {$yb + 0.44}] [expr {$right_edge - 0.7}] [expr {$yb + 0.70}]

        foreach cell {tap_select_pinv tap_select_ninv} x [list $pinverter $ninverter] \
                instance [list xip$bit xin$bit] side {1 -1} tap [list $ntap_right $ptap_left] {
            lassign [dict get $geometry $cell] pcy m1_low m1_high sd
            layout_place $cell $instance $x [expr {$yg - $pcy}]
            layout_mcon_along $x $yg none

            # source to the tap column on li
            set xs [expr {$x - $side * $sd}]
            set span [lsort -real [list $tap $xs]]
            layout_box li [lindex $span 0] [expr {$yb + 1.38}] [lindex $span 1] [expr {$yb + 1.62}]

            # drain down to sel_b on met2
            set xd [expr {$x + $side * $sd}]
            set yv [expr {$yg + $m1_low + 0.16}]
            layout_via1_along $xd $yv v v
            layout_box m2 [expr {$xd - 0.13}] [expr {$yb + $sel_b}] [expr {$xd + 0.13}] $yv
            layout_via1_along $xd [expr {$yb + $sel_b}] h v
        }

        set lane_x [lindex $lanes [expr {1 + $bit}]]
        layout_box m2 [expr {$lane_x - 0.15}] 0 [expr {$lane_x + 0.15}] [expr {$yg + 0.16}]
        layout_via1_along $lane_x $yg h v
    }
    set lane_x [lindex $lanes 0]
    layout_box m2 [expr {$lane_x - 0.15}] 0 [expr {$lane_x + 0.15}] [expr {$root + 0.31}]
    layout_via1_along $lane_x [expr {$root + 0.15}] h v

    # BOTTOM PINS
    layout_pin tap_select top 1 met2 [expr {$lane_x - 0.25}] 0 [expr {$lane_x + 0.25}] 0.6
    for {set bit 0} {$bit < 5} {incr bit} {
        set lane_x [lindex $lanes [expr {1 + $bit}]]
        layout_pin tap_select sel$bit [expr {66 + $bit}] met2 [expr {$lane_x - 0.25}] 0 [expr {$lane_x + 0.25}] 0.6
    }
    layout_pin tap_select vdd 71 met2 0 0 [expr {$ntap_right + 0.3}] 1.0
    layout_pin tap_select vss 72 met2 [expr {$ptap_left - 0.3}] 0 $right_edge 1.0

    select clear
    box values 0 0 0 0
}
