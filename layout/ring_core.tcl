# ELAST ring core layout, placed and wired by hand from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl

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

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.38
    centred via3 $x $y 0.32 0.32
    centred metal4 $x $y 0.33 0.33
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
    if {$outer eq {}} {
        foreach b [dict get $rects metal3] {
            set outer [box_union $outer $b]
        }
    }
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
file mkdir $out/ring_core
cd $out/ring_core
foreach file [glob -nocomplain *.mag] {
    file delete $file
}
load ring_core -silent

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
set pfet_standard sky130_fd_pr__pfet_01v8
set nfet_thick sky130_fd_pr__nfet_g5v0d10v5
set pfet_thick sky130_fd_pr__pfet_g5v0d10v5

# Two rows face a shared channel: NMOS below with their tops at y = 0, PMOS above with
# their bottoms at y = channel. Gates of a column meet in the channel, except the hold
# gates, whose gates face outwards onto the enable and enable_b lines.
set channel 2.6
set gap 0.5

# Columns: {N device} {P device}, each {name model w l gate_side} or {} for an empty slot
set columns {
    {{xap_n1 nfet 1.5 0.15 top} {xap_p1 pfet 1 0.15 bottom}}
    {{xap_n2 nfet 1.5 0.15 top} {xap_p2 pfet 1 0.15 bottom}}
    {{xmd_n1 nfet 0.42 0.15 top} {xmd_p1 pfet 1 0.15 bottom}}
    {{xmd_n2 nfet 0.42 0.15 top} {xmd_p2 pfet 1 0.15 bottom}}
    {{xen_n1 nfet 2.1 0.15 top} {xen_p1 pfet 1.03 0.15 bottom}}
    {{xen_n2 nfet 2.1 0.15 top} {xen_p2 pfet 2 0.15 bottom}}
    {{xdr_n1 nfet 3 0.15 top} {xdr_p1 pfet 6 0.15 bottom}}
    {{xdr_n2 nfet 2 0.15 top} {xdr_p2 pfet_standard 6 0.15 bottom}}
    {{xdr_n3 nfet 1.5 0.15 top} {}}
    {{} {xdr_p3 pfet_standard 3 0.15 bottom}}
}
foreach stage {0 1 2 3 4} {
    lappend columns [list "xh${stage}_n nfet 0.42 0.15 bottom" "xh${stage}_p pfet 0.42 0.15 top"]
    if {$stage == 3} {
        lappend columns {{} {} 0.84}
    } else {
        lappend columns [list "xd${stage}_n nfet 0.84 0.15 top" "xd${stage}_p pfet 0.84 0.15 bottom"]
    }
    if {$stage == 0} {
        lappend columns {{xs0_na nfet 1 0.45 top} {xs0_pa pfet 1 0.45 bottom}}
        lappend columns {{xs0_nb nfet 1 0.45 top} {xs0_pb pfet 1 0.45 bottom}}
    } else {
        lappend columns [list "xs${stage}_n nfet 0.5 0.45 top" "xs${stage}_p pfet 1 0.45 bottom"]
    }
}

# Placement
set x 0
foreach column $columns {
    lassign $column n p empty
    set width 0
    foreach spec [list $n $p] {
        if {$spec ne {}} {
            lassign $spec name model w l side
            set info($name) [device_info [set $model] $w $l 1 $side]
            set width [expr {max($width, [box_width [dict get $info($name) outer]])}]
        }
    }
    if {$width == 0} {
        set width [box_width [dict get [device_info $nfet $empty 0.15 1 top] outer]]
    }
    set centre [expr {$x + $width / 2.0}]
    if {$n ne {}} {
        set name [lindex $n 0]
        set dev($name) [put $name $info($name) $centre 0 top]
    }
    if {$p ne {}} {
        set name [lindex $p 0]
        set dev($name) [put $name $info($name) $centre $channel bottom]
    }
    set x [expr {$x + $width + $gap}]
}
set row_right [expr {$x - $gap}]

# Source and drain nets, left column first
array set nets {
    xap_n1 {armed_n armed_stack} xap_n2 {armed_stack vss} xap_p1 {armed_n vring} xap_p2 {armed_n vring}
    xmd_n1 {mode_n vss} xmd_n2 {vss mode_n} xmd_p1 {vring mode_stack} xmd_p2 {mode_stack mode_n}
    xen_n1 {enable_mid enable_stack} xen_n2 {enable_stack vss} xen_p1 {enable_mid vring} xen_p2 {enable_mid vring}
    xdr_n1 {enable_pre vss} xdr_p1 {enable_pre vring} xdr_n2 {enable vss} xdr_p2 {enable vring}
    xdr_n3 {enable_pre enable_b} xdr_p3 {enable_pre enable_b}
    xs0_na {out0 nand_stack} xs0_nb {nand_stack vss} xs0_pa {out0 vring} xs0_pb {vring out0}
}
set held {hold0 hold1 hold2 tap hold4}
foreach stage {0 1 2 3 4} {
    set input out[expr {($stage + 4) % 5}]
    set nets(xh${stage}_n) [list $input [lindex $held $stage]]
    set nets(xh${stage}_p) [list $input [lindex $held $stage]]
    set nets(xd${stage}_n) {vss vss}
    set nets(xd${stage}_p) {vring vring}
    if {$stage > 0} {
        set nets(xs${stage}_n) [list vss out$stage]
        set nets(xs${stage}_p) [list vring out$stage]
    }
}

# Rails: vss below the NMOS and vring above the PMOS, each one step lower for the ring
set ring_left [lindex [dict get $dev(xh0_n) outer] 0]
proc rail_level {names corner pick} {
    global dev
    return [$pick {*}[lmap name $names {lindex [dict get $dev($name) outer] $corner}]]
}
set logic_n {xap_n1 xap_n2 xmd_n1 xmd_n2 xen_n1 xen_n2 xdr_n1 xdr_n2 xdr_n3}
set logic_p {xap_p1 xap_p2 xmd_p1 xmd_p2 xen_p1 xen_p2 xdr_p1 xdr_p2 xdr_p3}
set ring_n [lsearch -all -inline -regexp [array names dev] {^x[hds]\d.*_n}]
set ring_p [lsearch -all -inline -regexp [array names dev] {^x[hds]\d.*_p}]
foreach {names region} [list $logic_n logic $ring_n ring] {
    set vss_y($region) [expr {[rail_level $names 1 tcl::mathfunc::min] - 0.4}]
}
foreach {names region} [list $logic_p logic $ring_p ring] {
    set vring_y($region) [expr {[rail_level $names 3 tcl::mathfunc::max] + 0.4}]
}
line metal1 0.5 -0.5 $vss_y(logic) [expr {$ring_left - 0.3}] $vss_y(logic)
line metal1 0.5 [expr {$ring_left - 0.5}] $vss_y(logic) [expr {$ring_left - 0.5}] $vss_y(ring)
line metal1 0.5 [expr {$ring_left - 0.75}] $vss_y(ring) [expr {$row_right + 0.5}] $vss_y(ring)
line metal1 0.5 -0.5 $vring_y(logic) [expr {$ring_left - 0.3}] $vring_y(logic)
line metal1 0.5 [expr {$ring_left - 0.5}] $vring_y(logic) [expr {$ring_left - 0.5}] $vring_y(ring)
line metal1 0.5 [expr {$ring_left - 0.75}] $vring_y(ring) [expr {$row_right + 0.5}] $vring_y(ring)
rect nwell -0.3 [expr {$channel - 0.18}] [expr {$ring_left - 0.25}] [expr {[rail_level $logic_p 3 tcl::mathfunc::max] + 0.18}]
rect nwell [expr {$ring_left - 0.25}] [expr {$channel - 0.18}] [expr {$row_right + 0.3}] [expr {[rail_level $ring_p 3 tcl::mathfunc::max] + 0.18}]

# Tap ties, rail drops, and a via on every source or drain that is not on a rail.
# pin(net) collects x, y and the row of each via.
foreach name [array names dev] {
    set is_n [string match *_n* $name]
    set region [expr {[regexp {^x[hds]\d} $name] ? "ring" : "logic"}]
    lassign [dict get $dev($name) outer] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    if {$is_n} {
        set tie_y [expr {$y1 + 0.085}]
        set rail $vss_y($region)
        set rail_net vss
    } else {
        set tie_y [expr {$y2 - 0.085}]
        set rail $vring_y($region)
        set rail_net vring
    }
    if {[lsearch $nets($name) $rail_net] < 0} {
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
            lappend pin($net) [list $x $y [expr {$is_n ? "n" : "p"}]]
        }
    }
}

proc pins {net row} {
    global pin
    return [lsearch -all -inline -index 2 $pin($net) $row]
}

proc gate_of {name} {
    global dev
    return [lindex [dict get $dev($name) gates] 0]
}

# Straps inside a row between neighbouring columns
foreach net {armed_stack enable_stack nand_stack mode_stack} {
    lassign $pin($net) a b
    line metal2 0.26 [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
}

# Columns whose NMOS and PMOS share a source or drain net
proc join_rows {net} {
    foreach n [pins $net n] {
        foreach p [pins $net p] {
            if {abs([lindex $n 0] - [lindex $p 0]) < 0.01} {
                line metal2 0.2 [lindex $n 0] [lindex $n 1] [lindex $p 0] [lindex $p 1]
            }
        }
    }
}
foreach net {armed_n mode_n enable_mid enable_pre enable out0 out1 out2 out3 out4 hold0 hold1 hold2 tap hold4} {
    join_rows $net
}

# Gate links across the channel
foreach {n p} {xap_n1 xap_p1 xap_n2 xap_p2 xmd_n1 xmd_p1 xmd_n2 xmd_p2 xen_n1 xen_p1 xen_n2 xen_p2
               xdr_n1 xdr_p1 xdr_n2 xdr_p2 xs0_na xs0_pa xs0_nb xs0_pb xs1_n xs1_p xs2_n xs2_p
               xs3_n xs3_p xs4_n xs4_p xd0_n xd0_p xd1_n xd1_p xd2_n xd2_p xd4_n xd4_p} {
    lassign [gate_of $n] x y1
    lassign [gate_of $p] x y2
    line metal1 0.23 $x $y1 $x $y2
}

# The gates of xdr_n3 and xdr_p3 reach their rails through the empty slot across the channel
lassign [gate_of xdr_n3] x y
line metal1 0.23 $x $y $x $vring_y(logic)
lassign [gate_of xdr_p3] x y
line metal1 0.23 $x $y $x $vss_y(logic)

# A net's channel track: every via of the net drops to it, and each gate link named in
# gates joins it 1 um to the right of the link, clear of the column vias
proc track {net layer y {gates {}}} {
    set xs {}
    foreach p [pins $net n] {
        lassign $p x py
        if {[lsearch -index 0 -real [pins $net p] $x] < 0} {
            line metal2 0.2 $x $py $x $y
        }
        if {$layer eq "metal3"} {
            via2 $x $y
        }
        lappend xs $x
    }
    foreach p [pins $net p] {
        lassign $p x py
        if {[lsearch -index 0 -real [pins $net n] $x] < 0} {
            line metal2 0.2 $x $py $x $y
            if {$layer eq "metal3"} {
                via2 $x $y
            }
            lappend xs $x
        }
    }
    foreach name $gates {
        set x [lindex [gate_of $name] 0]
        line metal1 0.23 $x $y [expr {$x + 1.0}] $y
        via1 [expr {$x + 1.0}] $y 0.32 0.26
        via2 [expr {$x + 1.0}] $y
        lappend xs [expr {$x + 1.0}]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    line $layer 0.3 [expr {$x1 - 0.15}] $y [expr {$x2 + 0.15}] $y
}

# Enable logic tracks
track armed_n metal3 0.6 xen_n1
track mode_n metal3 1.3 xen_n2
track enable_mid metal3 2.0 xdr_n1
track enable_pre metal3 0.6 xdr_n2

# Ring: each held node on first metal from its hold gates to the stage and dummy gates,
# each stage output on second metal to the next hold gates
foreach stage {0 1 2 3 4} {
    set net [lindex $held $stage]
    set x1 [lindex [lsearch -inline -index 2 $pin($net) n] 0]
    set x2 [lindex [gate_of [expr {$stage == 0 ? "xs0_na" : "xs${stage}_n"}]] 0]
    via1 $x1 0.7
    line metal1 0.23 $x1 0.7 $x2 0.7
}
foreach net {out0 out1 out2 out3} {
    track $net metal2 1.4
}

# out4 closes the ring on fourth metal over the channel. On third metal it ran beside
# enable and enable_b over the whole ring and picked up 0.7 and 1.2 fF from them.
set x1 [lindex [lsearch -inline -index 2 $pin(out4) n] 0]
set x2 [lindex [lindex [lsearch -all -inline -index 2 $pin(out4) n] end] 0]
foreach x [list $x1 $x2] {
    via2 $x 1.9
    centred metal3 $x 1.9 0.6 0.6
    via3 $x 1.9
}
line metal4 0.3 [expr {$x1 - 0.15}] 1.9 [expr {$x2 + 0.15}] 1.9

# A vss line on third metal between enable and enable_b along the ring keeps their
# sidewall coupling down, tied to the vss rail left of the ring
set x [expr {$ring_left - 0.25}]
line metal3 0.3 $x 0.9 [expr {$x2 + 0.15}] 0.9
via2 $x 0.9
line metal2 0.2 $x 0.9 $x $vss_y(ring)
via1 $x $vss_y(ring)

# Enable lines: enable under the NMOS, enable_b over the PMOS, both over the same span.
# They never run side by side, because coupling between them skews the hold gates.
set enable_y [expr {[lindex [gate_of xh0_n] 1] - 0.03}]
set enable_b_y [expr {[lindex [gate_of xh0_p] 1] + 0.03}]
set line_x1 [expr {[lindex [lindex [pins enable n] 0] 0] - 0.15}]
set line_x2 [expr {[lindex [gate_of xh4_n] 0] + 0.15}]
foreach {net y row} [list enable $enable_y n enable_b $enable_b_y p] {
    foreach stage {0 1 2 3 4} {
        set x [lindex [gate_of xh${stage}_$row] 0]
        via1 $x $y 0.32 0.26
        via2 $x $y
    }
    foreach p $pin($net) {
        lassign $p x py
        line metal2 0.2 $x $py $x $y
        via2 $x $y
    }
    line metal3 0.3 $line_x1 $y $line_x2 $y
}

# Rail paths
# Path A left of the axis, path B mirrored on the right. In each pair the vring device lies
# below the outer one, the two abut on one shared tap ring, and that ring and well are tied
# to the common source. Even columns are the common source, odd columns vring or the rail.
set path_fingers(-1) 20
set path_fingers(1) 20
set path [device_info $pfet_thick 10 0.5 $path_fingers(-1) bottom]
lassign [dict get $path outer] px1 py1 px2 py2
set path_width [expr {$px2 - $px1}]
set path_step [expr {$py2 - $py1 - 0.29}]
set axis [expr {$ring_left + 5.0 + $path_width}]
set guard_y [expr {$vring_y(ring) + 1.4}]
set path_y [expr {$guard_y + 2.6}]

proc path_pair {side names outer mid} {
    global path_fingers path_step path_y axis pfet_thick
    set path [device_info $pfet_thick 10 0.5 $path_fingers($side) bottom]
    set path_width [box_width [dict get $path outer]]
    set centre [expr {$axis + $side * (2.0 + $path_width / 2.0)}]
    set lower [put [lindex $names 0] $path $centre $path_y bottom]
    set upper [put [lindex $names 1] $path $centre [expr {$path_y + $path_step}] bottom]
    set ring_x [expr {$centre + $side * ($path_width / 2.0 - 0.145)}]
    set inner [expr {$axis + $side * 1.2}]
    set exit [expr {$ring_x + $side * 1.5}]
    set result [dict create inner $inner exit $exit]
    foreach device [list $lower $upper] bands [list [list $mid vring] [list $outer $mid]] {
        set columns [dict get $device columns]
        set first [lindex $columns 0 0]
        set last [lindex $columns end 0]
        lassign [lindex $columns 0] x cy1 cy2
        foreach net $bands y [list [expr {$cy2 - 0.5}] [expr {$cy1 + 0.5}]] {
            set parity [expr {$net ne $mid}]
            set index 0
            foreach column $columns {
                if {$index % 2 == $parity} {
                    via1 [lindex $column 0] $y
                }
                incr index
            }
            set x1 [expr {$first - 0.13}]
            set x2 [expr {$last + 0.13}]
            if {$net eq $mid} {
                mcon $ring_x $y
                via1 $ring_x $y
                set end $ring_x
                dict lappend result mid $y
            } elseif {$net eq "vring"} {
                set end $axis
                dict set result vring $y
            } else {
                set end $exit
                dict set result outer $y
            }
            rect metal2 [expr {min($x1, $end)}] [expr {$y - 0.25}] [expr {max($x2, $end)}] [expr {$y + 0.25}]
        }
        set gate_y [lindex [dict get $device gates] 0 1]
        set gate_xs [lmap g [dict get $device gates] {lindex $g 0}]
        rect metal1 [expr {min([tcl::mathfunc::min {*}$gate_xs], $inner) - 0.16}] [expr {$gate_y - 0.13}] \
            [expr {max([tcl::mathfunc::max {*}$gate_xs], $inner) + 0.16}] [expr {$gate_y + 0.13}]
        via1 $inner $gate_y
        via2 $inner $gate_y
        dict lappend result gate $gate_y
    }
    lassign [dict get $result mid] y1 y2
    line metal2 0.26 $ring_x $y1 $ring_x $y2
    lassign [dict get $result gate] y1 y2
    line metal3 0.33 $inner $y1 $inner $y2
    return $result
}

set path_a [path_pair -1 {xpa2 xpa1} vmon mid_a]
set path_b [path_pair 1 {xpb2 xpb1} vcal mid_b]

# vring from the paths down to the core rail
set y [dict get $path_a vring]
line metal2 0.4 $axis $y $axis $vring_y(ring)
via1 $axis $vring_y(ring)

set path_top [expr {$path_y + $path_step + $py2 - $py1}]

# Path A's gate driver and the vring clamp, above the paths
set thick_y [expr {$path_top + 3.8}]
set thick_nets {
    xmax1 {pfet_thick 2 1 {vdda vmax} vmon}
    xmax2 {pfet_thick 2 1 {vmax vmon} vdda}
    xga_p {pfet_thick 4 1 {vmax gate_a} path_a_on}
    xga_n {nfet_thick 2 1 {gate_a vss} path_a_on}
    xcl_b {nfet_thick 5 2 {clamp_mid vss clamp_mid} path_b_gate}
    xcl_a {nfet_thick 5 2 {clamp_mid vring clamp_mid} gate_a}
}
set x [expr {[dict get $path_a exit] + 1.0}]
set wells {}
foreach {name spec} $thick_nets {
    lassign $spec model w nf column_nets gate_net
    if {$name eq "xcl_b"} {
        set x [expr {$axis + 2.5}]
    }
    set info($name) [device_info [set $model] $w 0.5 $nf top]
    set width [box_width [dict get $info($name) outer]]
    set dev($name) [put $name $info($name) [expr {$x + $width / 2.0}] $thick_y bottom]
    set x [expr {$x + $width + 1.6}]
    foreach column [dict get $dev($name) columns] net $column_nets {
        lassign $column cx cy1 cy2
        via1 $cx [expr {($cy1 + $cy2) / 2.0}]
        lappend thick_pin($net) [list $cx [expr {($cy1 + $cy2) / 2.0}]]
    }
    foreach gate [dict get $dev($name) gates] {
        lassign $gate gx gy
        via1 $gx [expr {$gy + 0.03}] 0.32 0.26
        lappend thick_pin(gate_$gate_net) [list $gx [expr {$gy + 0.03}]]
    }
    if {[string match *pfet* $model]} {
        lassign [dict get $dev($name) outer] x1 y1 x2 y2
        set tie_x [expr {$x1 + 0.145}]
        mcon $tie_x [expr {$y1 + 0.8}]
        via1 $tie_x [expr {$y1 + 0.8}]
        lappend thick_pin(vmax) [list $tie_x [expr {$y1 + 0.8}]]
        set wells [box_union $wells [dict get $dev($name) well]]
    }
}
rect nwell {*}$wells
set thick_top [tcl::mathfunc::max {*}[lmap {name spec} $thick_nets {lindex [dict get $dev($name) outer] 3}]]

# Tracks under the row for sources and drains, one over it for the gates. Nets that
# share a track never overlap along it.
set track_y(vmax) [expr {$thick_y - 0.9}]
set track_y(clamp_mid) $track_y(vmax)
set track_y(vdda) [expr {$thick_y - 1.6}]
set track_y(gate_a) $track_y(vdda)
set track_y(vmon) [expr {$thick_y - 2.3}]
set track_y(vss) $track_y(vmon)
set track_y(vring) [expr {$thick_y - 3.0}]
set gate_y [expr {$thick_top + 0.9}]
foreach net {vmon vdda path_a_on gate_a path_b_gate} {
    set track_y(gate_$net) $gate_y
}

proc thick_track {net {extra {}}} {
    global thick_pin track_y
    set y $track_y($net)
    set xs $extra
    foreach p $thick_pin($net) {
        lassign $p x py
        line metal2 0.2 $x $py $x $y
        via2 $x $y
        lappend xs $x
    }
    line metal3 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
}

# A lone stack from first to fourth metal needs more third metal than its vias
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    centred metal3 $x $y 0.6 0.6
    via3 $x $y
}

# A third-metal track reaches another by a fourth-metal jumper
proc jumper {x y1 y2} {
    via3 $x $y1
    via3 $x $y2
    line metal4 0.3 $x $y1 $x $y2
}

set guard_x1 [expr {[dict get $path_a exit] - 1.3}]
set guard_x2 [expr {[dict get $path_b exit] + 1.3}]
set path_a_gate_top [lindex [dict get $path_a gate] end]
set path_b_gate_top [lindex [dict get $path_b gate] end]
set vmon_jumper [expr {[lindex $thick_pin(gate_vmon) 0 0] - 0.6}]
set vdda_jumper [expr {[lindex $thick_pin(gate_vdda) 0 0] - 0.6}]
set gate_a_jumper [expr {[lindex $thick_pin(gate_gate_a) 0 0] - 0.6}]
set exit_a [dict get $path_a exit]
set inner_a [dict get $path_a inner]
set inner_b [dict get $path_b inner]

thick_track vmax
thick_track clamp_mid
thick_track vdda [list $vdda_jumper]
thick_track gate_a [list $inner_a $gate_a_jumper]
thick_track vmon [list $exit_a $vmon_jumper]
thick_track vss [list [expr {$guard_x2 - 0.3}]]
thick_track vring [list $axis]
thick_track gate_vmon [list $vmon_jumper]
thick_track gate_vdda [list $vdda_jumper]
thick_track gate_path_a_on
thick_track gate_gate_a [list $gate_a_jumper]
thick_track gate_path_b_gate [list $inner_b]

jumper $vmon_jumper $track_y(vmon) $gate_y
jumper $vdda_jumper $track_y(vdda) $gate_y
jumper $gate_a_jumper $track_y(gate_a) $gate_y
jumper $inner_a $track_y(gate_a) $path_a_gate_top
jumper $inner_b $gate_y $path_b_gate_top

# vmon from path A's outer strap, vring from the path straps, vss from the guard ring
line metal2 0.26 $exit_a [dict get $path_a outer] $exit_a $track_y(vmon)
via2 $exit_a $track_y(vmon)
via2 $axis [dict get $path_a vring]
centred metal3 $axis [dict get $path_a vring] 0.6 0.6
jumper $axis $track_y(vring) [dict get $path_a vring]
via1 [expr {$guard_x2 - 0.3}] $track_y(vss)
via2 [expr {$guard_x2 - 0.3}] $track_y(vss)

# Guard ring on vss where the thick-oxide devices meet the core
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
tap_ring $guard_x1 $guard_y $guard_x2 [expr {$gate_y + 1.0}]

# vring decoupling over the enable logic, top plate on vring, bottom plate on vss
set decap [device_info sky130_fd_pr__cap_mim_m3_1 22 22 1 top]
lassign [dict get $decap outer] dx1 dy1 dx2 dy2
set decap_x [expr {$guard_x1 - 1.5 - $dx2}]
set decap_y [expr {$vring_y(logic) + 1.5 - $dy1}]
getcell [dict get $decap cell] child 0 0 parent ${decap_x}um ${decap_y}um
identify xdecap
set x [expr {$decap_x + $dx1 + 3.0}]
line metal4 0.6 $x [expr {$decap_y + $dy1 + 1.0}] $x $vring_y(logic)
stack $x $vring_y(logic)
set x [expr {$decap_x + $dx2 - 0.25}]
line metal4 0.3 $x [expr {$decap_y}] $x $vss_y(logic)
stack $x $vss_y(logic)

# The guard ring joins the bottom plate's drop, clear of the ring
set y [expr {$guard_y + 0.3}]
via1 [expr {$guard_x1 + 0.3}] $y
line metal2 0.3 $x $y [expr {$guard_x1 + 0.3}] $y
via2 $x $y
centred metal3 $x $y 0.6 0.6
via3 $x $y

# Ports on metal, in the schematic's order
proc pin_label {name layer x y index} {
    box [on_grid [expr {$x - 0.07}]]um [on_grid [expr {$y - 0.07}]]um [on_grid [expr {$x + 0.07}]]um [on_grid [expr {$y + 0.07}]]um
    label $name c $layer
    port make $index
}
set channel_mid [expr {$channel / 2.0 + 0.35}]
pin_label vmon metal2 $exit_a [dict get $path_a outer] 1
pin_label vcal metal2 [dict get $path_b exit] [dict get $path_b outer] 2
pin_label vring metal1 $row_right $vring_y(ring) 3
pin_label vdda metal3 $vdda_jumper $track_y(vdda) 4
pin_label vss metal1 $row_right $vss_y(ring) 5
pin_label aperture metal1 [lindex [gate_of xap_n1] 0] $channel_mid 6
pin_label cal_run metal1 [lindex [gate_of xmd_n1] 0] $channel_mid 7
pin_label meas_armed metal1 [lindex [gate_of xap_n2] 0] $channel_mid 8
pin_label ring_preset metal1 [lindex [gate_of xmd_n2] 0] $channel_mid 9
pin_label ring_run metal1 [lindex [gate_of xs0_nb] 0] $channel_mid 10
pin_label path_a_on metal3 [lindex $thick_pin(gate_path_a_on) 0 0] $gate_y 11
pin_label path_b_gate metal3 $inner_b $gate_y 12
pin_label tap metal1 [lindex [gate_of xs3_n] 0] 0.7 13

select top cell
expand
save ring_core
gds write $out/ring_core.gds
puts "ring_core [box width] x [box height]"
quit -noprompt
