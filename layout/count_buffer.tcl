# ELAST count buffer layout, placed and wired by hand from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/count_buffer.tcl

# Helpers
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

proc box_width {b} {
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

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

# Straight wires of a given width from (x1, y1) to (x2, y2), one of which must be equal
proc line {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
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
    set instance [magic::gencell_create $model sky130 [list w $w l $l nf $nf topc $top botc [expr {!$top}]]]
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
    set device_cache($key) [dict create cell $cell outer $outer well $well columns $columns gates $gates rects $rects]
    return $device_cache($key)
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

# Start from an empty folder, so that no cell of an earlier run is read back
set root [pwd]
set out $root/build/layout
file mkdir $out/count_buffer
cd $out/count_buffer
foreach file [glob -nocomplain *.mag] {
    file delete $file
}
load count_buffer -silent

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

# NMOS below and PMOS above a shared channel, as in the ring core. The Schmitt PMOS sit
# in a well on vring, the restore and output PMOS in one on vccd, 1.8 um further right.
set channel 3.2
set columns {
    {xsn1 0.42 xsp1 0.42 {vss sn} {vring sp} 0.5}
    {xsn2 0.42 xsp2 0.42 {sn schmitt} {sp schmitt} 0.5}
    {xsn3 0.42 xsp3 0.42 {vring sn} {sp vss} 1.8}
    {xrn 0.84 xrp 1.26 {vss restore} {vccd restore} 0.5}
    {xon 0.84 xop 1.68 {vss out} {vccd out} 0}
}
set x 0
foreach column $columns {
    lassign $column n wn p wp n_nets p_nets gap
    set info($n) [device_info $nfet $wn 0.15 1 top]
    set info($p) [device_info $pfet $wp 0.15 1 bottom]
    set width [expr {max([box_width [dict get $info($n) outer]], [box_width [dict get $info($p) outer]])}]
    set dev($n) [put $n $info($n) [expr {$x + $width / 2.0}] 0 top]
    set dev($p) [put $p $info($p) [expr {$x + $width / 2.0}] $channel bottom]
    set nets($n) $n_nets
    set nets($p) $p_nets
    set x [expr {$x + $width + $gap}]
}
set right $x
set vss_y [expr {[tcl::mathfunc::min {*}[lmap n {xsn1 xrn} {lindex [dict get $dev($n) outer] 1}]] - 0.4}]
set top_y [expr {[tcl::mathfunc::max {*}[lmap p {xsp1 xop} {lindex [dict get $dev($p) outer] 3}]] + 0.4}]
set split [expr {[lindex [dict get $dev(xsp3) outer] 2] + 0.9}]

# Rails and wells
line metal1 0.5 -1.6 $vss_y $right $vss_y
line metal1 0.5 -1.6 $top_y [expr {$split - 0.3}] $top_y
line metal1 0.5 [expr {$split + 0.3}] $top_y $right $top_y
foreach {first last} {xsp1 xsp3 xrp xop} {
    lassign [dict get $dev($first) well] x1 y1
    lassign [dict get $dev($last) well] - - x2 y2
    rect nwell $x1 $y1 $x2 [expr {$top_y + 0.4}]
}

# Tap ties, rail drops, and a via on every source or drain that is not on a rail
foreach name [array names dev] {
    set is_n [regexp {^x(sn|rn|on)} $name]
    lassign [dict get $dev($name) outer] x1 y1 x2 y2
    if {$is_n} {
        set tie_y [expr {$y1 + 0.085}]
        set rail $vss_y
        set rail_net vss
    } else {
        set tie_y [expr {$y2 - 0.085}]
        set rail $top_y
        set rail_net [expr {$x1 > $split ? "vccd" : "vring"}]
    }
    if {[lsearch $nets($name) $rail_net] < 0} {
        set centre [expr {($x1 + $x2) / 2.0}]
        mcon $centre $tie_y
        line metal1 0.23 $centre $tie_y $centre $rail
    }
    foreach column [dict get $dev($name) columns] net $nets($name) {
        lassign $column x cy1 cy2
        if {$net eq $rail_net} {
            mcon $x $tie_y
            line metal1 0.23 $x [expr {$is_n ? $cy1 : $cy2}] $x $rail
        } else {
            set y [expr {($cy1 + $cy2) / 2.0}]
            via1 $x $y
            lappend pin($net) [list $x $y]
        }
    }
}

proc gate_x {name} {
    global dev
    return [lindex [dict get $dev($name) gates] 0 0]
}

# Gate links across the channel
foreach {n p} {xsn1 xsp1 xsn2 xsp2 xsn3 xsp3 xrn xrp xon xop} {
    set x [gate_x $n]
    line metal1 0.23 $x [lindex [dict get $dev($n) gates] 0 1] $x [lindex [dict get $dev($p) gates] 0 1]
}

# Channel wiring. sn and sp run on third metal, and the feedback drain of each Schmitt half
# leaves on third metal to the rail of the other half.
proc drop {net y} {
    global pin
    set xs {}
    foreach p $pin($net) {
        lassign $p x py
        line metal2 0.2 $x $py $x $y
        via2 $x $y
        lappend xs $x
    }
    return $xs
}
foreach {net y} {sn 0.35 sp 2.95} {
    set xs [drop $net $y]
    line metal3 0.3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y
}
foreach {net y x rail} [list vring 1.0 -0.6 $top_y vss 2.3 -1.2 $vss_y] {
    set xs [drop $net $y]
    via2 $x $y
    line metal3 0.3 [expr {$x - 0.15}] $y [expr {[lindex $xs 0] + 0.15}] $y
    line metal2 0.2 $x $y $x $rail
    via1 $x $rail
}
foreach net {schmitt restore out} {
    lassign $pin($net) a b
    line metal2 0.2 [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
}

# A drain reaches the next gates on third metal, and drops to first metal between columns
foreach {net y after first last} {schmitt 1.65 xsn3 xsn3 xrn restore 1.0 xrn xon xon} {
    set x [lindex $pin($net) 0 0]
    set jog [expr {[gate_x $after] + 1.1}]
    via2 $x $y
    line metal3 0.3 [expr {$x - 0.15}] $y [expr {$jog + 0.15}] $y
    via1 $jog $y 0.32 0.26
    via2 $jog $y
    line metal1 0.23 [expr {min($jog, [gate_x $first])}] $y [gate_x $last] $y
}
line metal1 0.23 [gate_x xsn1] 1.65 [gate_x xsn2] 1.65

# Ports on metal, in the schematic's order
proc pin_label {name layer x y index} {
    box [on_grid [expr {$x - 0.07}]]um [on_grid [expr {$y - 0.07}]]um [on_grid [expr {$x + 0.07}]]um [on_grid [expr {$y + 0.07}]]um
    label $name c $layer
    port make $index
}
pin_label in metal1 [gate_x xsn1] 1.65 1
pin_label out metal2 [lindex $pin(out) 0 0] 1.6 2
pin_label vring metal1 0 $top_y 3
pin_label vccd metal1 $right $top_y 4
pin_label vss metal1 0 $vss_y 5

select top cell
expand
save count_buffer
gds write $out/count_buffer.gds
puts "count_buffer [box width] x [box height]"
quit -noprompt
