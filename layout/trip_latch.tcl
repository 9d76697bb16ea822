source [file join [file dirname [info script]] common.tcl]

proc draw_trip_latch {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set down {topc 0 botc 1}
    set width 8.74
    set height 8.2

    # At 0.23 um a gate line fits between the two contact lines of a 0.5 um
    # long finger; the mcon pads stand upright for the same reason.
    set line_width 0.23

    # ROWS AND TRACKS
    set yptap 0.5
    set npc 2.3                 ;# nmos gate contacts, all blocks
    set track(seta) 2.8
    set track(set_b) 3.24
    set track(arm) 3.68
    set track(hold) 4.12
    set track(above) 4.56
    set ppc 4.95                ;# pmos gate contacts, all blocks
    set yntap 6.6
    set vdd0 6.5
    set vdd1 7.5
    set ypin [expr {$height - 0.25}]

    layout_new_cell trip_latch

    # DEVICES
    # Each block shares one diffusion between its nmos fingers and one between
    # its pmos fingers, gates stacked in columns:
    #   decode  n: seta outn vss arm gs2 outp gs1 seta set_b
    #           p: seta outn vdd arm set_b outp vdd seta set_b
    #   above   n: vss hold as1 set_b above
    #           p: vdd hold above set_b vdd
    #   hold    n: vss arm hs1 above hold
    #           p: vdd arm hold above vdd
    set column(decode) 2.1
    set column(above) 5.16
    set column(hold) 7.43
    foreach {block nf w} {decode 4 0.42 above 2 0.84 hold 2 0.42} {
        set parameters [list w $w l 0.5 nf $nf]
        set n($block) [layout_device trip_latch ${block}_n $nfet $parameters $column($block) \
            [expr {$npc - $w / 2.0 - 0.275}]]
        set p($block) [layout_device trip_latch ${block}_p $pfet [concat $parameters $down] $column($block) \
            [expr {$ppc + $w / 2.0 + 0.32}]]
    }
    foreach block {decode above hold} {
        set nsd($block) [dict get $n($block) sd]
        set psd($block) [dict get $p($block) sd]
        set gate($block) [dict get $n($block) gates]
    }

    # WELL, TAPS AND RAILS
    layout_box nwell 0.15 4.6 [expr {$width - 0.15}] 7.0
    layout_tap p 0.5 $yptap [expr {$width - 0.5}] $yptap
    layout_tap n 0.5 $yntap [expr {$width - 0.5}] $yntap
    layout_box m2 0 0 $width 1.0
    layout_box m2 0 $vdd0 $width $vdd1

    foreach {block index} {decode 1 above 0 hold 0} {
        set x [lindex $nsd($block) $index]
        layout_m1 $x 0.3 [dict get $n($block) bottom] $line_width
        layout_mcon_along $x $yptap v
        layout_via1 $x 0.8
    }
    foreach {block index} {decode 1 decode 3 above 0 above 2 hold 0 hold 2} {
        set x [lindex $psd($block) $index]
        layout_m1 $x [dict get $p($block) top] [expr {$vdd1 - 0.2}] $line_width
        layout_mcon_along $x $yntap v
        layout_via1 $x [expr {$vdd1 - 0.4}]
    }

    # GATE COLUMNS
    foreach block {decode above hold} {
        foreach g $gate($block) {
            layout_mcon_along $g $npc v
            layout_mcon_along $g $ppc v
            layout_m1 $g $npc $ppc $line_width
        }
    }

    # OUTPUTS AND LINKS
    # The decode block's end contacts join nmos to pmos directly.
    foreach index {0 4} {
        layout_m1 [lindex $nsd(decode) $index] [dict get $n(decode) bottom] [dict get $p(decode) top] $line_width
    }
    set seta [lindex $nsd(decode) 0]
    set setb [lindex $nsd(decode) 4]
    layout_via1 $seta $track(seta)
    layout_via1 [lindex $gate(decode) 3] $track(seta)
    layout_m2 $track(seta) $seta [lindex $gate(decode) 3]

    layout_drop [lindex $psd(decode) 2] [dict get $p(decode) bottom] $track(set_b) $line_width
    layout_via1 $setb $track(set_b)
    layout_via1 [lindex $gate(above) 1] $track(set_b)
    layout_m2 $track(set_b) [lindex $psd(decode) 2] [lindex $gate(above) 1]

    layout_via1 [lindex $gate(decode) 1] $track(arm)
    layout_via1 [lindex $gate(hold) 0] $track(arm)
    layout_m2 $track(arm) [lindex $gate(decode) 1] [lindex $gate(hold) 0]

    layout_drop [lindex $nsd(hold) 2] [dict get $n(hold) top] $track(hold) $line_width
    layout_drop [lindex $psd(hold) 1] [dict get $p(hold) bottom] $track(hold) $line_width
    layout_via1 [lindex $gate(above) 0] $track(hold)
    layout_m2 $track(hold) [lindex $gate(above) 0] [lindex $nsd(hold) 2]

    layout_drop [lindex $nsd(above) 2] [dict get $n(above) top] $track(above) $line_width
    layout_drop [lindex $psd(above) 1] [dict get $p(above) bottom] $track(above) $line_width
    layout_via1 [lindex $gate(hold) 1] $track(above)
    layout_m2 $track(above) [lindex $psd(above) 1] [lindex $gate(hold) 1]

    # PINS
    # outn, arm and outp climb on their decode gate columns, above on the
    # output contact of its block.
    set top [expr {$height - 0.5}]
    set index 1
    foreach {port x} [list outp [lindex $gate(decode) 2] outn [lindex $gate(decode) 0] \
                         arm [lindex $gate(decode) 1] above [lindex $psd(above) 1]] {
        set y0 [expr {$port eq "above" ? [dict get $p(above) top] : $ppc}]
        layout_m1 $x $y0 $ypin $line_width
        layout_via1 $x $ypin
        layout_pin trip_latch $port $index met2 [expr {$x - 0.25}] $top [expr {$x + 0.25}] $height
        incr index
    }
    layout_pin trip_latch vdd 5 met2 0 $vdd0 $width $vdd1
    layout_pin trip_latch vss 6 met2 0 0 $width 1.0
}
