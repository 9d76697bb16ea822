source [file join [file dirname [info script]] common.tcl]

# Inverter column: the gate line runs over the sources from the nmos gate
# contact to the pmos one, the drain line joins the drains. side names the
# source side. Returns the x of both lines.
proc detector_drive_inverter {name nparams pparams x side ny py} {
    set n [layout_device detector_drive ${name}n sky130_fd_pr__nfet_01v8 $nparams $x $ny]
    set p [layout_device detector_drive ${name}p sky130_fd_pr__pfet_01v8 [concat $pparams {topc 0 botc 1}] $x $py]
    set source [expr {$side eq "left" ? 0 : 1}]
    set drain [expr {1 - $source}]
    set ns [lindex [dict get $n sd] $source]
    set ps [lindex [dict get $p sd] $source]
    set nd [lindex [dict get $n sd] $drain]
    set pd [lindex [dict get $p sd] $drain]

    layout_gate $n 0 $ns
    layout_gate $p 0 $ps
    layout_box m1 [expr {min($ns, $ps) - 0.13}] [dict get $n pc] \
        [expr {max($ns, $ps) + 0.13}] [dict get $p pc]
    layout_box m1 [expr {min($nd, $pd) - 0.13}] [dict get $n bottom] \
        [expr {max($nd, $pd) + 0.13}] [dict get $p top]
    return [dict create gate [expr {($ns + $ps) / 2.0}] drain [expr {($nd + $pd) / 2.0}] \
        vss $ns vdd $ps nbottom [dict get $n bottom] ptop [dict get $p top]]
}

proc draw_detector_drive {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set down {topc 0 botc 1}
    set width 12.2
    set height 10.55

    # ROWS AND TRACKS
    set yptap 0.5
    set track(hdr_g,0) 1.35
    set npc 2.75                ;# nmos gate contacts
    set track(fire) 3.2
    set track(fire_b) 3.64
    set track(power) 4.08
    set track(fire_d) 4.52
    set track(outp) 4.96
    set track(hdr_g,1) 5.40
    set track(outn) 5.84
    set ppc 6.3                 ;# pmos gate contacts
    set track(hm) 8.0
    set track(top) 8.0
    set track(hdr_g,2) 8.44
    set track(head) 8.44
    set yntap 8.95
    set vdd0 8.85
    set vdd1 9.85
    set ypin [expr {$height - 0.25}]

    layout_new_cell detector_drive

    # FIRE BUFFER
    # xf2n and xf2p are drawn as two mirrored halves whose drains face each other.
    set nw05 {w 0.5 l 0.15}
    set pw1 {w 1 l 0.25}
    set ny [expr {$npc - 0.25 - 0.275}]
    set py [expr {$ppc + 0.5 + 0.32}]
    set f1 [detector_drive_inverter xf1 $nw05 $pw1 0.85 left $ny $py]
    set f2a [detector_drive_inverter xf2a $nw05 $pw1 1.95 left $ny $py]
    set f2b [detector_drive_inverter xf2b $nw05 $pw1 3.05 right $ny $py]

    # HEADER DRIVE
    # nmos: vss power hdr_g fire_d hn1 outp hn2 outn vss
    # pmos: vdd power hm fire_d hdr_g outp hm outn hdr_g
    set xdrive 5.2
    set hn [layout_device detector_drive xhn $nfet {w 0.84 l 0.35 nf 4} $xdrive [expr {$npc - 0.42 - 0.275}]]
    set hp [layout_device detector_drive xhp $pfet [concat {w 0.84 l 0.35 nf 4} $down] $xdrive \
        [expr {$ppc + 0.42 + 0.32}]]
    set hnsd [dict get $hn sd]
    set hpsd [dict get $hp sd]
    set hgates [dict get $hn gates]

    # HEADER AND TEST-MODE SWITCH
    set xedge [expr {[lindex $hnsd 4] + 0.5}]
    set hdr [layout_device detector_drive xhdr $pfet [concat {w 1 l 0.35 nf 2} $down] 8.1 [expr {$ppc + 0.5 + 0.32}]]
    set short [layout_device detector_drive xshort $pfet {w 5 l 0.15 nf 4} 10.3 5.4]
    set ssd [dict get $short sd]
    set xshift [expr {[lindex $ssd 4] + 0.5}]

    # WELLS, TAPS AND RAILS
    layout_box nwell 0.15 6.05 [expr {$width - 0.15}] 9.35
    layout_box nwell [expr {[lindex $ssd 0] - 0.55}] 2.0 [expr {$width - 0.15}] 9.35
    layout_tap p 0.5 $yptap [expr {$width - 0.5}] $yptap
    layout_tap n 0.5 $yntap [expr {$width - 0.5}] $yntap
    layout_box m2 0 0 $width 1.0
    layout_box m2 0 $vdd0 $width $vdd1

    set grounds [list [dict get $f1 vss] [dict get $f1 nbottom] [dict get $f2a vss] [dict get $f2a nbottom] \
        [dict get $f2b vss] [dict get $f2b nbottom] \
        [lindex $hnsd 0] [dict get $hn bottom] [lindex $hnsd 4] [dict get $hn bottom]]
    foreach {x y} $grounds {
        layout_m1 $x 0.3 $y
        layout_mcon $x $yptap
        layout_via1 $x 0.8
    }
    set supplies [list [dict get $f1 vdd] [dict get $f1 ptop] [dict get $f2a vdd] [dict get $f2a ptop] \
        [dict get $f2b vdd] [dict get $f2b ptop] \
        [lindex $hpsd 0] [dict get $hp top] [lindex [dict get $hdr sd] 1] [dict get $hdr top]]
    foreach {x y} $supplies {
        layout_m1 $x $y [expr {$vdd1 - 0.2}]
        layout_mcon $x $yntap
        layout_via1 $x [expr {$vdd1 - 0.4}]
    }

    # FIRE BUFFER WIRING
    layout_via1 [dict get $f1 gate] $track(fire)
    layout_m2 $track(fire) 0.16 [dict get $f1 gate]
    foreach x [list [dict get $f1 drain] [dict get $f2a gate] [dict get $f2b gate]] {
        layout_via1 $x $track(fire_b)
    }
    layout_m2 $track(fire_b) [dict get $f1 drain] [dict get $f2b gate]
    foreach x [list [dict get $f2a drain] [dict get $f2b drain] [lindex $hgates 1]] {
        layout_via1 $x $track(fire_d)
    }
    layout_m2 $track(fire_d) [dict get $f2a drain] [lindex $hgates 1]
    set xfired [dict get $f2a drain]
    layout_m1 $xfired [dict get $f2a ptop] $ypin
    layout_via1 $xfired $ypin

    # HEADER DRIVE WIRING
    # Gate lines climb straight from the nmos to the pmos contacts; the
    # sources and drains leave away from them, to tracks below and above.
    foreach g $hgates {
        layout_mcon $g $npc
        layout_mcon $g $ppc
        layout_m1 $g $npc $ppc
    }
    foreach {net finger} {power 0 outp 2 outn 3} {
        set g [lindex $hgates $finger]
        layout_via1 $g $track($net)
        layout_m2 $track($net) 0.16 $g
    }
    layout_drop [lindex $hnsd 1] [dict get $hn bottom] $track(hdr_g,0)
    layout_m2 $track(hdr_g,0) [lindex $hnsd 1] $xedge
    foreach index {1 3} {
        layout_drop [lindex $hpsd $index] [dict get $hp top] $track(hm)
    }
    layout_m2 $track(hm) [lindex $hpsd 1] [lindex $hpsd 3]
    foreach index {2 4} {
        layout_drop [lindex $hpsd $index] [dict get $hp top] $track(hdr_g,2)
    }
    layout_m2 $track(hdr_g,2) [lindex $hpsd 2] $xedge
    layout_m1 $xedge $track(hdr_g,0) $track(hdr_g,2)
    foreach y [list $track(hdr_g,0) $track(hdr_g,1) $track(hdr_g,2)] {
        layout_via1 $xedge $y
    }

    # HEADER WIRING
    foreach g [dict get $hdr gates] {
        layout_mcon $g $ppc
        layout_drop $g $ppc $track(hdr_g,1)
    }
    layout_m2 $track(hdr_g,1) $xedge [lindex [dict get $hdr gates] 1]
    foreach index {0 2} {
        layout_drop [lindex [dict get $hdr sd] $index] [dict get $hdr top] $track(head)
    }

    # TEST-MODE SWITCH WIRING
    # At l = 0.15 the kit puts every other gate contact below the fingers;
    # li bars join each row, and an li strap beyond the last contact joins both.
    set low [dict get $short pclow]
    set high [dict get $short pchigh]
    set first [expr {[lindex [dict get $short gates] 0] - 0.165}]
    layout_box li $first [expr {$low - 0.085}] [expr {$xshift + 0.085}] [expr {$low + 0.085}]
    layout_box li $first [expr {$high - 0.085}] [expr {$xshift + 0.085}] [expr {$high + 0.085}]
    layout_box li [expr {$xshift - 0.085}] $low [expr {$xshift + 0.085}] $high
    layout_mcon $xshift [expr {$high - 0.3}]
    layout_m1 $xshift [expr {$high - 0.3}] $ypin
    layout_via1 $xshift $ypin
    foreach {index net} {0 head 1 top 2 head 3 top 4 head} {
        layout_drop [lindex $ssd $index] [dict get $short top] $track($net)
    }
    layout_m2 $track(head) [lindex [dict get $hdr sd] 0] [lindex $ssd 4]
    layout_m2 $track(top) [lindex $ssd 1] [lindex $ssd 3]
    set xhead [lindex $ssd 0]
    set xtop [lindex $ssd 3]
    foreach x [list $xhead $xtop] {
        layout_m1 $x [dict get $short top] $ypin
        layout_via1 $x $ypin
    }

    # PINS
    set top [expr {$height - 0.5}]
    set index 1
    foreach port {fire fire_d power outp outn head top shift} {
        switch $port {
            fire_d {set x $xfired}
            head {set x $xhead}
            top {set x $xtop}
            shift {set x $xshift}
            default {set x {}}
        }
        if {$x eq {}} {
            layout_pin detector_drive $port $index met2 0 [expr {$track($port) - 0.25}] 0.5 [expr {$track($port) + 0.25}]
        } else {
            layout_pin detector_drive $port $index met2 [expr {$x - 0.25}] $top [expr {$x + 0.25}] $height
        }
        incr index
    }
    layout_pin detector_drive vdd $index met2 0 $vdd0 $width $vdd1
    layout_pin detector_drive vss [incr index] met2 0 0 $width 1.0
}
