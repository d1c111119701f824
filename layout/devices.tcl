# Drawing helpers shared by the ring core and count buffer scripts

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Straight wires of a given width from (x1, y1) to (x2, y2), one of which must be equal
proc line {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Contacts and vias
proc mcon {x y} {
    centred viali $x $y 0.17 0.17
    centred metal1 $x $y 0.23 0.29
}

proc via1 {x y {width 0.26} {height 0.32}} {
    centred metal1 $x $y $width $height
    centred via1 $x $y 0.26 0.26
    centred metal2 $x $y 0.26 0.32
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.37
    centred via2 $x $y 0.28 0.28
    centred metal3 $x $y 0.33 0.33
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.38
    centred via3 $x $y 0.32 0.32
    centred metal4 $x $y 0.33 0.33
}

# A third-metal track reaches another by a fourth-metal jumper
proc jumper {x y1 y2} {
    via3 $x $y1
    via3 $x $y2
    line metal4 0.3 $x $y1 $x $y2
}

# A lone stack from first to fourth metal needs more third metal than its vias
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    centred metal3 $x $y 0.6 0.6
    via3 $x $y
}

# A substrate tap ring 0.6 um wide on first metal, inside the box given
proc tap_ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + 0.6}] $y2] [list [expr {$x2 - 0.6}] $y1 $x2 $y2]] {
        lassign $side sx1 sy1 sx2 sy2
        rect psubdiff $sx1 $sy1 $sx2 $sy2
        rect locali [expr {$sx1 + 0.13}] [expr {$sy1 + 0.13}] [expr {$sx2 - 0.13}] [expr {$sy2 - 0.13}]
        rect metal1 [expr {$sx1 + 0.13}] [expr {$sy1 + 0.13}] [expr {$sx2 - 0.13}] [expr {$sy2 - 0.13}]
        set horizontal [expr {$sx2 - $sx1 > $sy2 - $sy1}]
        set length [expr {$horizontal ? $sx2 - $sx1 : $sy2 - $sy1}]
        set count [expr {int(($length - 1.8) / 0.5)}]
        for {set i 0} {$i <= $count} {incr i} {
            set offset [expr {($length - $count * 0.5) / 2.0 + $i * 0.5}]
            set cx [expr {$horizontal ? $sx1 + $offset : ($sx1 + $sx2) / 2.0}]
            set cy [expr {$horizontal ? ($sy1 + $sy2) / 2.0 : $sy1 + $offset}]
            centred psubdiffcont $cx $cy 0.17 0.17
            centred viali $cx $cy 0.17 0.17
        }
    }
}

# Boxes as {x1 y1 x2 y2}
proc box_width {b} {
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

proc box_union {a b} {
    if {$a eq {}} {
        return $b
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc box_move {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Draws a device once, writes it out and reads back its taps, contacts and well.
# Coordinates in a .mag file are in units of 5 nm.
proc device_info {model w l nf side} {
    global device_cache
    set key "$model $w $l $nf $side"
    if {[info exists device_cache($key)]} {
        return $device_cache($key)
    }
    set top [expr {$side eq "top"}]
    box 0 0 0 0
    if {[string match *cap_mim* $model]} {
        set parameters [list w $w l $l]
    } else {
        set parameters [list w $w l $l nf $nf topc $top botc [expr {!$top}]]
    }
    set instance [magic::gencell_create $model sky130 $parameters]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    writeall force $cell
    set file [open $cell.mag]
    set layer ""
    set rects [dict create]
    foreach line [split [read $file] "\n"] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]
        }
    }
    close $file
    set outer {}
    set well {}
    set diffusion_contacts {}
    set gate_contacts {}
    dict for {layer boxes} $rects {
        if {[regexp {subdiff(cont)?$} $layer]} {
            foreach b $boxes {
                set outer [box_union $outer $b]
            }
        }
        if {$layer eq "nwell"} {
            set well [lindex $boxes 0]
        }
        if {[regexp {^(mv)?[np]diffc$} $layer]} {
            lappend diffusion_contacts {*}$boxes
        }
        if {$layer eq "polycont"} {
            lappend gate_contacts {*}$boxes
        }
    }
    set columns [lsort -real -index 0 [lmap b $diffusion_contacts {
        list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [lindex $b 1] [lindex $b 3]
    }]]
    set gates [lsort -real -index 0 [lmap b $gate_contacts {
        list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    }]]

    # A MIM capacitor has no tap ring, so its top plate stands in
    if {$outer eq {}} {
        foreach b [dict get $rects metal3] {
            set outer [box_union $outer $b]
        }
    }
    set device_cache($key) [dict create cell $cell outer $outer well $well columns $columns gates $gates rects $rects]
    return $device_cache($key)
}

# Places a drawn device with its tap ring centred on x and its top or bottom edge on y,
# and returns its ring, well, columns and gates in the parent's coordinates
proc put {name info x y edge} {
    lassign [dict get $info outer] x1 y1 x2 y2
    set dx [on_grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [on_grid [expr {$edge eq "top" ? $y - $y2 : $y - $y1}]]
    getcell [dict get $info cell] child 0 0 parent ${dx}um ${dy}um
    identify $name
    set placed [dict create outer [box_move [dict get $info outer] $dx $dy]]
    if {[dict get $info well] ne {}} {
        dict set placed well [box_move [dict get $info well] $dx $dy]
    }
    dict set placed columns [lmap c [dict get $info columns] {
        list [expr {[lindex $c 0] + $dx}] [expr {[lindex $c 1] + $dy}] [expr {[lindex $c 2] + $dy}]
    }]
    dict set placed gates [lmap g [dict get $info gates] {
        list [expr {[lindex $g 0] + $dx}] [expr {[lindex $g 1] + $dy}]
    }]
    return $placed
}

# Ports go on metal in the top cell, numbered in the schematic's order
# Body tie to the rail when no source is on it, a rail drop for each source or drain on the
# rail, and a via on every other one. Returns {net x y} for each via.
proc tie_and_pins {info device_nets rail_net rail is_n} {
    lassign [dict get $info outer] x1 y1 x2 y2
    set tie_y [expr {$is_n ? $y1 + 0.085 : $y2 - 0.085}]
    if {[lsearch $device_nets $rail_net] < 0} {
        set centre [expr {($x1 + $x2) / 2.0}]
        mcon $centre $tie_y
        line metal1 0.23 $centre $tie_y $centre $rail
    }
    set found {}
    foreach column [dict get $info columns] net $device_nets {
        lassign $column x cy1 cy2
        if {$net eq $rail_net} {
            mcon $x $tie_y
            line metal1 0.23 $x [expr {$is_n ? $cy1 : $cy2}] $x $rail
        } else {
            set y [expr {($cy1 + $cy2) / 2.0}]
            via1 $x $y
            lappend found [list $net $x $y]
        }
    }
    return $found
}

proc pin_label {name layer x y index} {
    box [on_grid [expr {$x - 0.07}]]um [on_grid [expr {$y - 0.07}]]um [on_grid [expr {$x + 0.07}]]um [on_grid [expr {$y + 0.07}]]um
    label $name c $layer
    port make $index
}

# Opens a cell in its own empty folder under build/layout, so that no cell of an
# earlier run is read back
proc start_cell {name} {
    global out
    set out [pwd]/build/layout
    file mkdir $out/$name
    cd $out/$name
    foreach file [glob -nocomplain *.mag] {
        file delete $file
    }
    load $name -silent
}

proc write_cell {name} {
    global out
    select top cell
    expand
    save $name
    gds write $out/$name.gds
    puts "$name [box width] x [box height]"
}
