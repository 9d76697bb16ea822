source [file join [file dirname [info script]] common.tcl]

# Dummy transistor tied off to vss: one li plate joins the gate pad and both
# contacts, and the contact named by drop runs down in li to the substrate tap row.
proc comparator_dummy {device drop ytap} {
    lassign [dict get $device sd] left right
    set middle [expr {([dict get $device top] + [dict get $device bottom]) / 2.0}]
    layout_box li [expr {$left - 0.085}] $middle [expr {$right + 0.085}] [expr {[dict get $device pc] + 0.085}]
    set x [lindex [dict get $device sd] $drop]
    layout_box li [expr {$x - 0.085}] $ytap [expr {$x + 0.085}] $middle
}

proc draw_comparator {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set down {topc 0 botc 1}
    set bare {viasrc 0 viadrn 0}

    set xc 5.5
    set width [expr {2 * $xc}]
    set height 12.5

    # ROWS AND TRACKS
    set yptap 0.5
    set track(xn,0) 1.40
    set track(xp,0) 1.84
    set track(tail,0) 2.28
    set yn1 3.0
    set track(inp,1) 4.10
    set track(inn,1) 4.54
    set track(xp,1) 4.98
    set track(xn,1) 5.42
    set yn2 6.25
    set track(xp,2) 7.45
    set track(outp,2) 7.89
    set track(outn,2) 8.33
    set track(clk,2) 8.77
    set yp 9.85
    set yntap 10.9
    set vdd0 10.8
    set vdd1 11.8
    set ypin [expr {$height - 0.25}]

    layout_new_cell comparator

    # INPUT PAIR AND TAIL
    # Each half is inp and inn on a shared tail contact; the right half is
    # mirrored, so the fingers run inp inn inn inp with the tail in the middle.
    set pairl [layout_device comparator pairl $nfet {w 0.5 l 0.35 nf 2} [expr {$xc - 3.12}] $yn1]
    set pairr [layout_device comparator pairr $nfet {w 0.5 l 0.35 nf 2} [expr {$xc + 3.12}] $yn1]
    set tail1 [layout_device comparator tail1 $nfet {w 1 l 0.15} [expr {$xc - 0.5}] $yn1]
    set tail2 [layout_device comparator tail2 $nfet {w 1 l 0.15} [expr {$xc + 0.5}] $yn1]

    # END DUMMIES
    # Own diffusions, 0.27 um from the pair's, with every terminal on vss, so that
    # only the pair's own nets sit beside the input gates. That spacing puts their
    # poly at a 1.2 um pitch from the outer real gates instead of the 0.64 um finger
    # pitch. They carry no metal1, so that the xn and xp columns can pass over them.
    set dummy_params [concat {w 0.5 l 0.35} $bare]
    set dummyl_outer [layout_device comparator dummyl_outer $nfet $dummy_params [expr {$xc - 4.64}] $yn1]
    set dummyl_inner [layout_device comparator dummyl_inner $nfet $dummy_params [expr {$xc - 1.60}] $yn1]
    set dummyr_inner [layout_device comparator dummyr_inner $nfet $dummy_params [expr {$xc + 1.60}] $yn1]
    set dummyr_outer [layout_device comparator dummyr_outer $nfet $dummy_params [expr {$xc + 4.64}] $yn1]

    # LATCH AND RESET
    set xln [layout_device comparator xln $nfet {w 1 l 0.15} [expr {$xc - 0.65}] $yn2]
    set xlp [layout_device comparator xlp $nfet {w 1 l 0.15} [expr {$xc + 0.65}] $yn2]
    set xun [layout_device comparator xun $pfet [concat {w 1 l 0.15} $down] [expr {$xc - 0.65}] $yp]
    set xup [layout_device comparator xup $pfet [concat {w 1 l 0.15} $down] [expr {$xc + 0.65}] $yp]
    set xrxn [layout_device comparator xrxn $pfet [concat {w 0.5 l 0.15} $down] [expr {$xc - 3.66}] $yp]
    set xrn [layout_device comparator xrn $pfet [concat {w 0.5 l 0.15} $down] [expr {$xc - 2.40}] $yp]
    set xrp [layout_device comparator xrp $pfet [concat {w 0.5 l 0.15} $down] [expr {$xc + 2.40}] $yp]
    set xrxp [layout_device comparator xrxp $pfet [concat {w 0.5 l 0.15} $down] [expr {$xc + 3.66}] $yp]

    set pl [dict get $pairl sd]
    set pr [dict get $pairr sd]

    # WELL, TAPS AND RAILS
    layout_box nwell [expr {$xc - 4.3}] 8.6 [expr {$xc + 4.3}] 11.3
    layout_tap p 0.6 $yptap [expr {$width - 0.6}] $yptap
    layout_tap n [expr {$xc - 4.0}] $yntap [expr {$xc + 4.0}] $yntap
    layout_box m2 0 0 $width 1.0
    layout_box m2 0 $vdd0 $width $vdd1

    # vss
    set stacks [list 0.9 [expr {$width - 0.9}] [expr {$xc - 2.2}] [expr {$xc + 2.2}]]
    lappend stacks [lindex [dict get $tail1 sd] 0] [lindex [dict get $tail2 sd] 1]
    foreach x $stacks {
        layout_m1 $x 0.3 0.9
        layout_mcon $x $yptap
        layout_via1 $x 0.75
    }
    layout_m1 [lindex [dict get $tail1 sd] 0] 0.9 [dict get $tail1 bottom]
    layout_m1 [lindex [dict get $tail2 sd] 1] 0.9 [dict get $tail2 bottom]

    # vdd
    foreach {device index} [list $xrxn 1 $xrn 0 $xun 1 $xup 0 $xrp 1 $xrxp 0] {
        set x [lindex [dict get $device sd] $index]
        layout_m1 $x [dict get $device top] [expr {$vdd1 - 0.2}]
        layout_mcon $x $yntap
        layout_via1 $x [expr {$vdd1 - 0.4}]
    }

    # BELOW THE PAIR
    set bottom [dict get $pairl bottom]
    foreach {x net} [list [lindex $pl 0] xn [lindex $pl 1] tail [lindex $pl 2] xp \
                         [lindex $pr 0] xp [lindex $pr 1] tail [lindex $pr 2] xn] {
        layout_drop $x $bottom $track($net,0)
    }
    layout_drop [lindex [dict get $tail1 sd] 1] [dict get $tail1 bottom] $track(tail,0)
    layout_drop [lindex [dict get $tail2 sd] 0] [dict get $tail2 bottom] $track(tail,0)

    # xn rises over the left outer dummy and xp over the right inner one, each
    # 1 um from the input gate beside its drain.
    set xnl [expr {$xc - 4.44}]
    set xpr [expr {$xc + 1.80}]
    layout_m2 $track(xn,0) $xnl [lindex $pr 2]
    layout_m2 $track(xp,0) [lindex $pl 2] [lindex $pr 0]
    layout_m2 $track(tail,0) [lindex $pl 1] [lindex $pr 1]

    comparator_dummy $dummyl_outer 1 $yptap
    comparator_dummy $dummyl_inner 1 $yptap
    comparator_dummy $dummyr_inner 0 $yptap
    comparator_dummy $dummyr_outer 0 $yptap

    # PAIR GATES
    set xinp [expr {$xc - 5.0}]
    set xinn [expr {$xc + 5.0}]
    foreach {device finger net} [list $pairl 0 inp $pairl 1 inn $pairr 0 inn $pairr 1 inp] {
        set g [lindex [dict get $device gates] $finger]
        layout_gate $device $finger $g
        layout_drop $g [dict get $device pc] $track($net,1)
    }
    layout_m2 $track(inp,1) $xinp [lindex [dict get $pairr gates] 1]
    layout_m2 $track(inn,1) [lindex [dict get $pairl gates] 1] $xinn
    layout_drop $xinp $ypin $track(inp,1)
    layout_drop $xinn $ypin $track(inn,1)
    layout_via1 $xinp $ypin
    layout_via1 $xinn $ypin

    # xn AND xp
    # One column each, so that the two nets share no track run; the xn track
    # passes the reset pmos on its way to the latch.
    layout_via1 $xnl $track(xn,0)
    layout_drop $xnl $track(xn,0) $track(xn,1)
    layout_via1 $xpr $track(xp,0)
    layout_drop $xpr $track(xp,0) $track(xp,1)
    layout_m2 $track(xn,1) $xnl [lindex [dict get $xln sd] 1]
    layout_m2 $track(xp,1) [lindex [dict get $xlp sd] 0] $xpr
    layout_drop [lindex [dict get $xln sd] 1] [dict get $xln bottom] $track(xn,1)
    layout_drop [lindex [dict get $xlp sd] 0] [dict get $xlp bottom] $track(xp,1)
    layout_drop [lindex [dict get $xrxn sd] 0] [dict get $xrxn bottom] $track(xn,1)
    layout_drop $xpr $track(xp,1) $track(xp,2)
    set rxp [lindex [dict get $xrxp sd] 1]
    layout_drop $rxp [dict get $xrxp bottom] $track(xp,2)
    layout_m2 $track(xp,2) $xpr $rxp

    # CLOCK
    # One column from the pin to the tail gates, which share an li bar.
    set tailpc [dict get $tail1 pc]
    layout_box li [expr {[lindex [dict get $tail1 gates] 0] - 0.165}] [expr {$tailpc - 0.085}] \
        [expr {[lindex [dict get $tail2 gates] 0] + 0.165}] [expr {$tailpc + 0.085}]
    layout_mcon $xc $tailpc
    layout_m1 $xc $tailpc $ypin
    layout_via1 $xc $track(clk,2)
    layout_via1 $xc $ypin
    foreach {device index} [list $xrxn 1 $xrn 0 $xrp 1 $xrxp 0] {
        set x [lindex [dict get $device sd] $index]
        layout_gate $device 0 $x
        layout_drop $x [dict get $device pc] $track(clk,2)
    }
    layout_m2 $track(clk,2) [lindex [dict get $xrxn sd] 1] [lindex [dict get $xrxp sd] 0]

    # CROSS-COUPLED LATCH
    # Drain lines run from the nmos to the pins; each gate line joins an nmos
    # and a pmos gate over their sources.
    set outn [lindex [dict get $xln sd] 0]
    set outp [lindex [dict get $xlp sd] 1]
    set gn [lindex [dict get $xln sd] 1]
    set gp [lindex [dict get $xlp sd] 0]
    layout_m1 $outn [dict get $xln bottom] $ypin
    layout_m1 $outp [dict get $xlp bottom] $ypin
    layout_via1 $outn $track(outn,2)
    layout_via1 $outp $track(outp,2)
    layout_via1 $outn $ypin
    layout_via1 $outp $ypin
    layout_gate $xln 0 $gn
    layout_gate $xun 0 $gn
    layout_gate $xlp 0 $gp
    layout_gate $xup 0 $gp
    layout_m1 $gn [dict get $xln pc] [dict get $xun pc]
    layout_m1 $gp [dict get $xlp pc] [dict get $xup pc]
    layout_via1 $gn $track(outp,2)
    layout_via1 $gp $track(outn,2)
    set rn [lindex [dict get $xrn sd] 1]
    set rp [lindex [dict get $xrp sd] 0]
    layout_drop $rn [dict get $xrn bottom] $track(outn,2)
    layout_drop $rp [dict get $xrp bottom] $track(outp,2)
    layout_m2 $track(outn,2) $rn $gp
    layout_m2 $track(outp,2) $gn $rp

    # PINS
    set top [expr {$height - 0.5}]
    layout_pin comparator inp 1 met2 [expr {$xinp - 0.25}] $top [expr {$xinp + 0.25}] $height
    layout_pin comparator inn 2 met2 [expr {$xinn - 0.25}] $top [expr {$xinn + 0.25}] $height
    layout_pin comparator clk 3 met2 [expr {$xc - 0.25}] $top [expr {$xc + 0.25}] $height
    layout_pin comparator outp 4 met2 [expr {$outp - 0.25}] $top [expr {$outp + 0.25}] $height
    layout_pin comparator outn 5 met2 [expr {$outn - 0.25}] $top [expr {$outn + 0.25}] $height
    layout_pin comparator vdd 6 met2 0 $vdd0 $width $vdd1
    layout_pin comparator vss 7 met2 0 0 $width 1.0
}
