# GRID
proc layout_um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc layout_box {layer x0 y0 x1 y1} {
    box values [layout_um [expr {min($x0, $x1)}]]um [layout_um [expr {min($y0, $y1)}]]um \
        [layout_um [expr {max($x0, $x1)}]]um [layout_um [expr {max($y0, $y1)}]]um
    paint $layer
}

# WIRES
# Horizontal or vertical run of `width` centred on the line from (x0, y0) to (x1, y1)
proc layout_wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        layout_box $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        layout_box $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    }
}

proc layout_mcon {x y} {
    layout_box m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    layout_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc layout_via1 {x y} {
    layout_box m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    layout_box m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    layout_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# VIAS ABOVE MET2
# Square 0.5 um landing pads meet the minimum met3 and met4 area on their own.
# A via2 and a via3 never share a place, because the two cuts do not stack here.
proc layout_via2 {x y} {
    layout_box m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    layout_box m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    layout_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc layout_via3 {x y} {
    layout_box m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    layout_box m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    layout_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Rows and columns of via2 or via3 over a rectangle, for supply straps
proc layout_via_array {kind x0 y0 x1 y1} {
    set pitch 0.8
    set columns [expr {max(1, int(($x1 - $x0 - 0.4) / $pitch) + 1)}]
    set rows [expr {max(1, int(($y1 - $y0 - 0.4) / $pitch) + 1)}]
    set left [expr {($x0 + $x1) / 2.0 - ($columns - 1) * $pitch / 2.0}]
    set bottom [expr {($y0 + $y1) / 2.0 - ($rows - 1) * $pitch / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            layout_$kind [expr {$left + $column * $pitch}] [expr {$bottom + $row * $pitch}]
        }
    }
}

# PINS
proc layout_pin {cell port index layer x0 y0 x1 y1} {
    layout_box $layer $x0 $y0 $x1 $y1
    label $port c $layer
    port make $index
    set ::pins($cell,$port) [list $layer [layout_um $x0] [layout_um $y0] [layout_um $x1] [layout_um $y1]]
}

# BLOCK WIRING
# Vertical met1 line; the default width takes a via1 anywhere along it
proc layout_m1 {x y0 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    layout_box m1 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Horizontal met2 track
proc layout_m2 {y x0 x1} {
    layout_box m2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.13}]
}

# Contact at (x, y) down or up to the met2 track at ty
proc layout_drop {x y ty {width 0.26}} {
    layout_m1 $x $y $ty $width
    layout_via1 $x $ty
}

# mcon with its met1 pad long along h or v, or none for the cut alone under a met1 line
proc layout_mcon_along {x y direction} {
    switch $direction {
        h {layout_box m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]}
        v {layout_box m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]}
    }
    layout_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via1 whose metals each take the longer enclosure along their own wire, h or v
proc layout_via1_along {x y m1_direction m2_direction {reach 0.16}} {
    foreach layer {m1 m2} direction [list $m1_direction $m2_direction] {
        set dx [expr {$direction eq "h" ? $reach : 0.13}]
        set dy [expr {$direction eq "v" ? $reach : 0.13}]
        layout_box $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    layout_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# TAPS
# n or p diffusion tap with li over the contact row from (x0, y0) to (x1, y1),
# horizontal or vertical
proc layout_tap {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    foreach layer [list $diffusion li $contact] along {0.12 0.08 0} across {0.205 0.085 0.085} {
        if {$y0 == $y1} {
            layout_box $layer [expr {min($x0, $x1) - $along}] [expr {$y0 - $across}] \
                [expr {max($x0, $x1) + $along}] [expr {$y0 + $across}]
        } else {
            layout_box $layer [expr {$x0 - $across}] [expr {min($y0, $y1) - $along}] \
                [expr {$x0 + $across}] [expr {max($y0, $y1) + $along}]
        }
    }
}

# DEVICES
# Kit device drawn into its own subcell, once per session
proc layout_generate {cell model parameters} {
    if {[cellname list exists $cell] ne "0"} {
        return
    }
    cellname create $cell
    pushstack $cell
    box values 0 0 0 0
    sky130::${model}_draw $parameters
    property gencell $model
    property library sky130
    property parameters $parameters
    popstack
}

proc layout_place {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [layout_um $x]um [layout_um $y]um
    identify $instance
}

# One kit transistor in the subcell CELL_NAME, placed with the centre of its
# gates at (x, y). Returns where its contacts, gates and poly contacts landed.
proc layout_device {cell name model params x y} {
    set subcell ${cell}_$name
    set parameters [dict merge [sky130::${model}_defaults] \
        {guard 0 viagate 0 topc 1 botc 0} $params]
    layout_generate $subcell $model $parameters

    pushstack $subcell
    set contact [expr {[string match *pfet* $model] ? "pdiffc" : "ndiffc"}]
    foreach {key type} [list diffusion $contact poly polycont] {
        box values -50um -50um 50um 50um
        select area $type
        set extent($key) [lmap value [select bbox] {magic::i2u $value}]
        select clear
    }
    popstack

    lassign $extent(diffusion) cx0 cy0 cx1 cy1
    set dx [expr {$x - ($cx0 + $cx1) / 2.0}]
    set dy [expr {$y - ($cy0 + $cy1) / 2.0}]
    layout_place $subcell $name $dx $dy

    set nf [dict get $parameters nf]
    set w [dict get $parameters w]
    set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
    set contacts {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [layout_um [expr {$cx0 + 0.085 + $k * $pitch + $dx}]]
        if {$k < $nf} {
            lappend gates [layout_um [expr {$cx0 + 0.085 + ($k + 0.5) * $pitch + $dx}]]
        }
    }
    lassign $extent(poly) px0 py0 px1 py1
    return [dict create sd $contacts gates $gates \
        pc [layout_um [expr {($py0 + $py1) / 2.0 + $dy}]] \
        pclow [layout_um [expr {$py0 + 0.085 + $dy}]] \
        pchigh [layout_um [expr {$py1 - 0.085 + $dy}]] \
        top [layout_um [expr {$y + $w / 2.0}]] bottom [layout_um [expr {$y - $w / 2.0}]] \
        l [dict get $parameters l]]
}

# Gate contact li widened sideways to x, with an mcon there
proc layout_gate {device finger x} {
    set g [lindex [dict get $device gates] $finger]
    set y [dict get $device pc]
    set half [expr {max([dict get $device l], 0.33) / 2.0}]
    layout_box li [expr {min($g - $half, $x - 0.085)}] [expr {$y - 0.085}] \
        [expr {max($g + $half, $x + 0.085)}] [expr {$y + 0.085}]
    layout_mcon $x $y
}

# A fresh, empty cell, loaded for drawing
proc layout_new_cell {cell} {
    if {[cellname list exists $cell] ne "0"} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell
}
