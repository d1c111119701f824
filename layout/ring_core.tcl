# ELAST ring core layout, placed and wired by hand from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl

source layout/devices.tcl
start_cell ring_core

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
set pfet_standard sky130_fd_pr__pfet_01v8
set nfet_thick sky130_fd_pr__nfet_g5v0d10v5
set pfet_thick sky130_fd_pr__pfet_g5v0d10v5

# Device widths in um. The five ring stages share the entries without a stage digit
# (xh_n stands for xh0_n to xh4_n), so that every stage stays alike.
array set width {
    xap_n1 1.5   xap_n2 1.5   xap_p1 1     xap_p2 1
    xmd_n1 0.42  xmd_n2 0.42  xmd_p1 1     xmd_p2 1
    xen_n1 2.1   xen_n2 2.1   xen_p1 1.03  xen_p2 2
    xdr_n1 3     xdr_n2 2     xdr_n3 1.5   xdr_p1 6     xdr_p2 6     xdr_p3 3
    xh_n 0.42    xh_p 0.42
    xs_n 0.5     xs_p 1       xs_na 1      xs_nb 1      xs_pa 1      xs_pb 1
    xmax1 2      xmax2 2      xga_p 4      xga_n 2      xcl_a 5      xcl_b 5
    path 10      decap 22
}
set gate_length 0.15
set stage_length 0.45
array set length {xen_p1 0.15}
set thick_length 0.5
set path_fingers(-1) 20
set path_fingers(1) 20
set standard_threshold {xdr_p2 xdr_p3}

# The enable logic sits in two rows that face a shared channel: NMOS below with their tops
# at y = 0, PMOS above with their bottoms at y = channel. Gates of a column meet in the channel.
set channel 2.6
set gap 0.5

proc is_n {name} {
    return [string match *_n* $name]
}

proc row_device {name} {
    global width length standard_threshold gate_length nfet pfet pfet_standard
    set model [expr {[is_n $name] ? $nfet : [lsearch $standard_threshold $name] < 0 ? $pfet : $pfet_standard}]
    set l [expr {[info exists length($name)] ? $length($name) : $gate_length}]
    return [device_info $model $width($name) $l 1 [expr {[is_n $name] ? "top" : "bottom"}]]
}

# Columns left to right, each NMOS and PMOS with its source and drain nets
set columns {
    {xap_n1 {armed_n armed_stack} xap_p1 {armed_n vring}}
    {xap_n2 {armed_stack vss} xap_p2 {armed_n vring}}
    {xmd_n1 {mode_n vss} xmd_p1 {vring mode_stack}}
    {xmd_n2 {vss mode_n} xmd_p2 {mode_stack mode_n}}
    {xen_n1 {enable_mid enable_stack} xen_p1 {enable_mid vring}}
    {xen_n2 {enable_stack vss} xen_p2 {enable_mid vring}}
    {xdr_n1 {enable_pre vss} xdr_p1 {enable_pre vring}}
    {xdr_n2 {enable vss} xdr_p2 {enable vring}}
    {xdr_n3 {enable_pre enable_b} {} {}}
    {{} {} xdr_p3 {enable_pre enable_b}}
}

# Placement
set x 0
foreach column $columns {
    lassign $column n n_nets p p_nets
    set span [tcl::mathfunc::max {*}[lmap name [list $n $p] {
        expr {$name eq {} ? 0 : [box_width [dict get [row_device $name] outer]]}
    }]]
    set centre [expr {$x + $span / 2.0}]
    foreach name [list $n $p] name_nets [list $n_nets $p_nets] y [list 0 $channel] edge {top bottom} {
        if {$name ne {}} {
            set dev($name) [put $name [row_device $name] $centre $y $edge]
            set nets($name) $name_nets
        }
    }
    set x [expr {$x + $span + $gap}]
}
set ring_left $x

# Rail paths, needed here for the width of the rails
foreach side {-1 1} {
    set path_info($side) [device_info $pfet_thick $width(path) $thick_length $path_fingers($side) bottom]
}
lassign [dict get $path_info(-1) outer] px1 py1 px2 py2
set axis [expr {$ring_left + 5.0 + ($px2 - $px1)}]
set row_right [expr {$axis + 15.0}]

# Rails: vss below the NMOS and vring above the PMOS. The ring shares the vss rail and
# has a vring rail of its own, lower down.
foreach name [array names dev] {
    lassign [dict get $dev($name) outer] x1 y1 x2 y2
    lappend edges([is_n $name]) [expr {[is_n $name] ? $y1 : $y2}]
}
set row_top [tcl::mathfunc::max {*}$edges(0)]
set rail_y(vss,logic) [expr {[tcl::mathfunc::min {*}$edges(1)] - 0.4}]
set rail_y(vring,logic) [expr {$row_top + 0.4}]

# Ring levels from the vss rail up
set base $rail_y(vss,logic)
foreach {name offset} {enable 0.75 n_edge 1.05 track0 2.35 track1 2.8 track2 3.25 p_edge 4.6 enable_b 4.95 vring 5.55} {
    set level($name) [expr {$base + $offset}]
}
set rail_y(vss,ring) $base
set rail_y(vring,ring) $level(vring)
foreach net {vss vring} {
    set logic $rail_y($net,logic)
    set ring $rail_y($net,ring)
    line metal1 0.5 -0.5 $logic [expr {$ring_left - 0.3}] $logic
    line metal1 0.5 [expr {$ring_left - 0.5}] $logic [expr {$ring_left - 0.5}] $ring
    line metal1 0.5 [expr {$ring_left - 0.75}] $ring [expr {$row_right + 0.5}] $ring
}
rect nwell -0.3 [expr {$channel - 0.18}] [expr {$ring_left - 0.25}] [expr {$row_top + 0.18}]

# Tap ties, rail drops, and a via on every source or drain that is not on a rail.
# pin(net) collects x, y and the row of each via.
foreach name [array names dev] {
    set is_n [is_n $name]
    set rail_net [expr {$is_n ? "vss" : "vring"}]
    foreach found [tie_and_pins $dev($name) $nets($name) $rail_net $rail_y($rail_net,logic) $is_n] {
        lassign $found net x y
        lappend pin($net) [list $x $y [expr {$is_n ? "n" : "p"}]]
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
foreach net {armed_stack enable_stack mode_stack} {
    lassign $pin($net) a b
    line metal2 0.26 [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
}

# Columns whose NMOS and PMOS share a source or drain net
foreach net {armed_n mode_n enable_mid enable_pre enable} {
    foreach n [pins $net n] {
        foreach p [pins $net p] {
            if {abs([lindex $n 0] - [lindex $p 0]) < 0.01} {
                line metal2 0.2 [lindex $n 0] [lindex $n 1] [lindex $p 0] [lindex $p 1]
            }
        }
    }
}

# Gate links across the channel
foreach column $columns {
    lassign $column n - p
    if {$n ne {} && $p ne {}} {
        lassign [gate_of $n] x y1
        lassign [gate_of $p] x y2
        line metal1 0.23 $x $y1 $x $y2
    }
}

# The gates of xdr_n3 and xdr_p3 reach their rails through the empty slot across the channel
lassign [gate_of xdr_n3] x y
line metal1 0.23 $x $y $x $rail_y(vring,logic)
lassign [gate_of xdr_p3] x y
line metal1 0.23 $x $y $x $rail_y(vss,logic)

# A net's channel track: every via of the net drops to it, and each gate link named in
# gates joins it 1 um to the right of the link, clear of the column vias
proc track {net layer y {gates {}}} {
    set xs {}
    foreach p [concat [pins $net n] [pins $net p]] {
        lassign $p x py row
        if {[lsearch -index 0 -real [pins $net [expr {$row eq "n" ? "p" : "n"}]] $x] < 0} {
            line metal2 0.2 $x $py $x $y
        } elseif {$row eq "p"} {
            continue
        }
        if {$layer eq "metal3"} {
            via2 $x $y
        }
        lappend xs $x
    }
    foreach name $gates {
        set x [expr {[lindex [gate_of $name] 0] + 1.0}]
        line metal1 0.23 [expr {$x - 1.0}] $y $x $y
        via1 $x $y 0.32 0.26
        via2 $x $y
        lappend xs $x
    }
    line $layer 0.3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y
}

# Enable logic tracks
track armed_n metal3 0.6 xen_n1
track mode_n metal3 1.3 xen_n2
track enable_mid metal3 2.0 xdr_n1
track enable_pre metal3 0.6 xdr_n2

# Ring slices, drawn by hand. A slice is one stage with the hold gate after it, and the
# stage drains share their diffusion with that hold gate, so a stage output has no wire
# but a local interconnect strap from its NMOS to its PMOS. Each entry gives the stage,
# its direction (1 when its held output is on the right) and the track of that output.
# The order folds the ring, so that the held node closing it is as short as the others.
set slices {{0 1 1} {4 -1 0} {1 1 1} {3 -1 0} {2 1 0}}
set held {hold0 hold1 hold2 tap hold4}

# Columns of a slice from its source end: kind, width, NMOS and PMOS width entries for
# gates or nets for contacts, and the gate's net
set slice_columns(inverter) {
    {contact 0.29 vss vring}
    {gate 0.45 xs_n xs_p input}
    {drain 0.35 out out}
    {hold 0.15 xh_n xh_p}
    {contact 0.29 held held}
}
set slice_columns(nand) {
    {contact 0.29 vss out}
    {gate 0.45 xs_nb xs_pb ring_run}
    {contact 0.29 nand_stack vring}
    {gate 0.45 xs_na xs_pa input}
    {drain 0.35 out out}
    {hold 0.15 xh_n xh_p}
    {contact 0.29 held held}
}

proc diffusion {row x1 x2 height} {
    global level
    if {$row eq "n"} {
        rect ndiff $x1 $level(n_edge) $x2 [expr {$level(n_edge) + $height}]
    } else {
        rect pdiff $x1 [expr {$level(p_edge) - $height}] $x2 $level(p_edge)
    }
}

# Contact cut of a column 0.17 wide, and its y range
proc contact {row x height} {
    global level
    set y1 [expr {$row eq "n" ? $level(n_edge) + 0.06 : $level(p_edge) - $height + 0.06}]
    set y2 [expr {$y1 + $height - 0.12}]
    rect [expr {$row eq "n" ? "ndiffc" : "pdiffc"}] [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    return [list $y1 $y2]
}

# Gate contact with its first metal pad
proc gate_contact {x y {pad_width 0.17} {pad_height 0.33}} {
    centred polycont $x $y 0.17 0.17
    centred locali $x $y $pad_width $pad_height
    mcon $x $y
}

proc net_label {name x y} {
    box [on_grid [expr {$x - 0.07}]]um [on_grid [expr {$y - 0.07}]]um [on_grid [expr {$x + 0.07}]]um [on_grid [expr {$y + 0.07}]]um
    label $name c locali
}

proc strap {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

set x [expr {$ring_left + 2.0}]
set ring_x1 $x
set previous 0
foreach slice $slices {
    lassign $slice stage direction track
    set kind [expr {$stage == 0 ? "nand" : "inverter"}]
    set parts [expr {$direction > 0 ? $slice_columns($kind) : [lreverse $slice_columns($kind)]}]
    set held_net [lindex $held [expr {($stage + 1) % 5}]]

    # Two slices back to back share their source contact
    if {$previous < 0 && $direction > 0} {
        set x [expr {$x - 0.29}]
    } elseif {$previous != 0} {
        set x [expr {$x + 0.8}]
    }
    set previous $direction

    # Gate heights of each row, and those of the columns between the gates
    set heights {}
    foreach part $parts {
        lassign $part kind_of span n p
        lappend heights [expr {$kind_of in {gate hold} ? [list $width($n) $width($p)] : {}}]
    }
    set count [llength $parts]
    foreach part $parts index [lsearch -all $parts *] {
        lassign $part kind_of span n p gate_net
        set centre [expr {$x + $span / 2.0}]
        foreach row {n p} side {0 1} {
            set near [lmap i [list [expr {$index - 1}] [expr {$index + 1}]] {
                expr {$i >= 0 && $i < $count && [lindex $heights $i] ne {} ? [lindex $heights $i $side] : 0}
            }]
            set height [expr {$kind_of in {gate hold} ? [lindex $heights $index $side] : max(0, [tcl::mathfunc::max {*}$near])}]

            # A stage drain is full height next to its stage gate and steps down to the hold gate
            if {$kind_of eq "drain"} {
                set stage_side [expr {$direction > 0 ? $x : $x + $span}]
                set step [expr {$stage_side + $direction * 0.27}]
                diffusion $row $stage_side $step $height
                diffusion $row $step [expr {$stage_side + $direction * $span}] [tcl::mathfunc::min {*}$near]
                set contact_x [expr {$stage_side + $direction * 0.145}]
            } else {
                diffusion $row $x [expr {$x + $span}] $height
                set contact_x $centre
            }
            set row_height($row) $height
        }
        set contact_net(n) $n
        set contact_net(p) $p

        switch $kind_of {
            gate {
                rect poly $x [expr {$level(n_edge) - 0.13}] [expr {$x + $span}] [expr {$level(p_edge) + 0.13}]
                rect pmoshvt $x [expr {$level(p_edge) - $row_height(p)}] [expr {$x + $span}] $level(p_edge)
                set gate_x($stage,$gate_net) $centre
            }
            hold {
                rect poly $x $level(enable) [expr {$x + $span}] [expr {$level(n_edge) + $row_height(n) + 0.13}]
                rect poly $x [expr {$level(p_edge) - $row_height(p) - 0.13}] [expr {$x + $span}] $level(enable_b)
                rect pmoshvt $x [expr {$level(p_edge) - $row_height(p)}] [expr {$x + $span}] $level(p_edge)
                foreach line {enable enable_b} {
                    centred poly $centre $level($line) 0.33 0.33
                    gate_contact $centre $level($line) 0.33 0.17
                    lappend heads($line) $centre
                }
            }
            default {
                foreach row {n p} {
                    set contact_name $contact_net($row)
                    if {$contact_name eq "nand_stack"} {
                        continue
                    }
                    lassign [contact $row $contact_x $row_height($row)] y1 y2
                    if {$contact_name in {vss vring}} {
                        strap $contact_x [expr {$row eq "n" ? $base : $y1 - 0.08}] [expr {$row eq "n" ? $y2 + 0.08 : $level(vring)}]
                    }
                }
                if {$contact_net(n) eq $contact_net(p)} {
                    strap $contact_x [expr {$level(n_edge) - 0.02}] [expr {$level(p_edge) + 0.02}]
                    set strap_x($stage,$contact_net(n)) $contact_x
                } elseif {$contact_net(p) eq "out"} {
                    set far_out $contact_x
                }
            }
        }
        set x [expr {$x + $span}]
    }

    # The NAND's second PMOS drain reaches the out0 strap on local interconnect under the PMOS row
    if {[info exists far_out]} {
        strap $far_out $level(track1) [expr {$level(p_edge) + 0.02}]
        rect locali [expr {min($far_out, $strap_x($stage,out)) - 0.085}] [expr {$level(track1) - 0.085}] \
            [expr {max($far_out, $strap_x($stage,out)) + 0.085}] [expr {$level(track1) + 0.085}]
        unset far_out
    }
    set held_x($held_net) $strap_x($stage,held)
    net_label out$stage $strap_x($stage,out) $level(track1)
    set held_track($held_net) $level(track$track)
}
set ring_x2 $x

# ring_run's gate contact
set ring_run_x $gate_x(0,ring_run)
gate_contact $ring_run_x $level(track2)
centred metal1 $ring_run_x $level(track2) 0.23 0.4

# Held nodes: each runs on first metal from its strap to the next stage's gate. The short
# ones are drawn out to the length of the longest, on whichever end is free of their track.
foreach stage {0 1 2 3 4} {
    set net [lindex $held $stage]
    set link_ends($net) [lsort -real [list $held_x($net) $gate_x($stage,input)]]
}
set longest [tcl::mathfunc::max {*}[lmap net $held {expr {[lindex $link_ends($net) 1] - [lindex $link_ends($net) 0]}}]]
foreach net $held {
    lassign $link_ends($net) a b
    set missing [expr {$longest - ($b - $a)}]
    set clear 1
    foreach other $held {
        if {$other ne $net && $held_track($other) == $held_track($net) && [lindex $link_ends($other) 1] > $a - $missing - 0.45 && [lindex $link_ends($other) 0] < $a} {
            set clear 0
        }
    }
    set link_ends($net) [expr {$clear ? [list [expr {$a - $missing}] $b] : [list $a [expr {$b + $missing}]]}]
}
foreach stage {0 1 2 3 4} {
    set net [lindex $held $stage]
    set y $held_track($net)
    line metal1 0.23 [lindex $link_ends($net) 0] $y [lindex $link_ends($net) 1] $y
    mcon $held_x($net) $y
    gate_contact $gate_x($stage,input) $y
}

# Each held node drops on second metal from its NMOS contact to a port on the bottom edge,
# where its count buffer abuts
foreach net $held {
    set y [expr {$level(n_edge) + 0.21}]
    mcon $held_x($net) $y
    via1 $held_x($net) $y
    line metal2 0.2 $held_x($net) $y $held_x($net) [expr {$base - 0.25}]
}

# Taps under the rails, and the ring's own well
proc tap_strip {diffusion cut x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.12}] [expr {$x2 - 0.1}] [expr {$y + 0.12}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        centred $cut $x $y 0.17 0.17
        centred viali $x $y 0.17 0.17
    }
}
tap_strip psubdiff psubdiffcont [expr {$ring_x1 - 0.3}] [expr {$ring_x2 + 0.3}] $base
tap_strip nsubdiff nsubdiffcont [expr {$ring_x1 - 0.3}] [expr {$ring_x2 + 0.3}] $level(vring)
rect nwell [expr {$ring_x1 - 0.6}] [expr {$base + 3.0}] [expr {$ring_x2 + 0.6}] [expr {$level(vring) + 0.45}]

# Enable lines: enable under the NMOS, enable_b over the PMOS, each on first metal along
# its hold gates. They never run side by side, because coupling between them skews the hold
# gates, so each comes from the drivers on third metal inside its own row and drops to the
# ring left of the slices.
set line_x1 [expr {[lindex [pins enable n] 0 0] - 0.15}]
foreach net {enable enable_b} y {-1.3 3.9} jog {0.5 1.2} {
    set jog [expr {$ring_left + $jog}]
    foreach p $pin($net) {
        lassign $p x py
        line metal2 0.2 $x $py $x $y
        via2 $x $y
    }
    line metal3 0.3 $line_x1 $y [expr {$jog + 0.15}] $y
    via2 $jog $y
    line metal2 0.2 $jog $y $jog $level($net)
    via1 $jog $level($net)
    line metal1 0.26 $jog $level($net) [tcl::mathfunc::max {*}$heads($net)] $level($net)
}

# Rail paths
# Path A left of the axis, path B mirrored on the right. In each pair the vring device lies
# below the outer one, the two abut on one shared tap ring, and that ring and well are tied
# to the common source. Even columns are the common source, odd columns vring or the rail.
set path_step [expr {$py2 - $py1 - 0.29}]
set guard_y [expr {$rail_y(vring,ring) + 1.4}]
set path_y [expr {$guard_y + 2.6}]
set path_top [expr {$path_y + $path_step + $py2 - $py1}]

proc path_pair {side names outer mid} {
    global path_info path_step path_y axis
    set path $path_info($side)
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
        lassign [lindex $columns 0] x cy1 cy2
        foreach net $bands y [list [expr {$cy2 - 0.5}] [expr {$cy1 + 0.5}]] {
            set parity [expr {$net ne $mid}]
            for {set index $parity} {$index < [llength $columns]} {incr index 2} {
                via1 [lindex $columns $index 0] $y
            }
            if {$net eq $mid} {
                mcon $ring_x $y
                via1 $ring_x $y
                set end $ring_x
                dict lappend result mid $y
            } else {
                set end [expr {$net eq "vring" ? $axis : $exit}]
                dict set result [expr {$net eq "vring" ? "vring" : "outer"}] $y
            }
            rect metal2 [expr {min($x - 0.13, $end)}] [expr {$y - 0.25}] [expr {max([lindex $columns end 0] + 0.13, $end)}] [expr {$y + 0.25}]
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
set exit_a [dict get $path_a exit]
set inner_a [dict get $path_a inner]
set inner_b [dict get $path_b inner]

# vring from the paths down to the core rail
line metal2 0.4 $axis [dict get $path_a vring] $axis $rail_y(vring,ring)
via1 $axis $rail_y(vring,ring)

# Path A's gate driver and the vring clamp, above the paths. Each device lists its
# fingers, source and drain nets and gate net.
set thick_y [expr {$path_top + 3.8}]
set thick_devices {
    xmax1 {pfet_thick 1 {vdda vmax} vmon}
    xmax2 {pfet_thick 1 {vmax vmon} vdda}
    xga_p {pfet_thick 1 {vmax gate_a} path_a_on}
    xga_n {nfet_thick 1 {gate_a vss} path_a_on}
    xcl_b {nfet_thick 2 {clamp_mid vss clamp_mid} path_b_gate}
    xcl_a {nfet_thick 2 {clamp_mid vring clamp_mid} gate_a}
}
set x [expr {$exit_a + 1.0}]
set wells {}
foreach {name spec} $thick_devices {
    lassign $spec model nf column_nets gate_net
    if {$name eq "xcl_b"} {
        set x [expr {$axis + 2.5}]
    }
    set info [device_info [set $model] $width($name) $thick_length $nf top]
    set span [box_width [dict get $info outer]]
    set dev($name) [put $name $info [expr {$x + $span / 2.0}] $thick_y bottom]
    set x [expr {$x + $span + 1.6}]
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
    if {$model eq "pfet_thick"} {
        lassign [dict get $dev($name) outer] x1 y1
        set tie_x [expr {$x1 + 0.145}]
        mcon $tie_x [expr {$y1 + 0.8}]
        via1 $tie_x [expr {$y1 + 0.8}]
        lappend thick_pin(vmax) [list $tie_x [expr {$y1 + 0.8}]]
        set wells [box_union $wells [dict get $dev($name) well]]
    }
}
rect nwell {*}$wells
set thick_top [tcl::mathfunc::max {*}[lmap {name spec} $thick_devices {lindex [dict get $dev($name) outer] 3}]]

# Tracks under the row for sources and drains, one over it for the gates. Nets that
# share a track never overlap along it.
foreach {net offset} {vmax 0.9 clamp_mid 0.9 vdda 1.6 gate_a 1.6 vmon 2.3 vss 2.3 vring 3.0} {
    set track_y($net) [expr {$thick_y - $offset}]
}
set gate_y [expr {$thick_top + 0.9}]
foreach net {vmon vdda path_a_on gate_a path_b_gate} {
    set track_y(gate_$net) $gate_y
}

set guard_x1 [expr {$exit_a - 1.3}]
set guard_x2 [expr {[dict get $path_b exit] + 1.3}]
foreach net {vmon vdda gate_a} {
    set jumper_x($net) [expr {[lindex $thick_pin(gate_$net) 0 0] - 0.6}]
    jumper $jumper_x($net) $track_y($net) $gate_y
}
jumper $inner_a $track_y(gate_a) [lindex [dict get $path_a gate] end]
jumper $inner_b $gate_y [lindex [dict get $path_b gate] end]

# Each track spans its vias and the ends named with it
foreach {net ends} [list vmax {} clamp_mid {} vdda $jumper_x(vdda) gate_a [list $inner_a $jumper_x(gate_a)] \
        vmon [list $exit_a $jumper_x(vmon)] vss [expr {$guard_x2 - 0.3}] vring $axis \
        gate_vmon $jumper_x(vmon) gate_vdda $jumper_x(vdda) gate_path_a_on {} \
        gate_gate_a $jumper_x(gate_a) gate_path_b_gate $inner_b] {
    set y $track_y($net)
    foreach p $thick_pin($net) {
        lassign $p x py
        line metal2 0.2 $x $py $x $y
        via2 $x $y
        lappend ends $x
    }
    line metal3 0.4 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] $y [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] $y
}

# vmon from path A's outer strap, vring from the path straps, vss from the guard ring
line metal2 0.26 $exit_a [dict get $path_a outer] $exit_a $track_y(vmon)
via2 $exit_a $track_y(vmon)
via2 $axis [dict get $path_a vring]
centred metal3 $axis [dict get $path_a vring] 0.6 0.6
jumper $axis $track_y(vring) [dict get $path_a vring]
via1 [expr {$guard_x2 - 0.3}] $track_y(vss)
via2 [expr {$guard_x2 - 0.3}] $track_y(vss)

# Guard ring on vss where the thick-oxide devices meet the core
tap_ring $guard_x1 $guard_y $guard_x2 [expr {$gate_y + 1.0}]

# vring decoupling over the enable logic, top plate on vring, bottom plate on vss
set decap [device_info sky130_fd_pr__cap_mim_m3_1 $width(decap) $width(decap) 1 top]
lassign [dict get $decap outer] dx1 dy1 dx2 dy2
set decap_x [expr {$guard_x1 - 1.5 - $dx2}]
set decap_y [expr {$rail_y(vring,logic) + 1.5 - $dy1}]
getcell [dict get $decap cell] child 0 0 parent ${decap_x}um ${decap_y}um
identify xdecap
set x [expr {$decap_x + $dx1 + 3.0}]
line metal4 0.6 $x [expr {$decap_y + $dy1 + 1.0}] $x $rail_y(vring,logic)
stack $x $rail_y(vring,logic)
set x [expr {$decap_x + $dx2 - 0.25}]
line metal4 0.3 $x $decap_y $x $rail_y(vss,logic)
stack $x $rail_y(vss,logic)

# The guard ring joins the bottom plate's drop across the top of the PMOS row
set y [expr {$rail_y(vring,logic) - 3.3}]
via1 [expr {$guard_x1 + 0.3}] $y
line metal2 0.3 $x $y [expr {$guard_x1 + 0.3}] $y
via2 $x $y
centred metal3 $x $y 0.6 0.6
via3 $x $y

# Ports, in the schematic's order
set channel_mid [expr {$channel / 2.0 + 0.35}]
pin_label vmon metal2 $exit_a [dict get $path_a outer] 1
pin_label vcal metal2 [dict get $path_b exit] [dict get $path_b outer] 2
pin_label vring metal1 $row_right $rail_y(vring,ring) 3
pin_label vdda metal3 $jumper_x(vdda) $track_y(vdda) 4
pin_label vss metal1 $row_right $rail_y(vss,ring) 5
pin_label aperture metal1 [lindex [gate_of xap_n1] 0] $channel_mid 6
pin_label cal_run metal1 [lindex [gate_of xmd_n1] 0] $channel_mid 7
pin_label meas_armed metal1 [lindex [gate_of xap_n2] 0] $channel_mid 8
pin_label ring_preset metal1 [lindex [gate_of xmd_n2] 0] $channel_mid 9
pin_label ring_run metal1 $ring_run_x $level(track2) 10
pin_label path_a_on metal3 [lindex $thick_pin(gate_path_a_on) 0 0] $gate_y 11
pin_label path_b_gate metal3 $inner_b $gate_y 12
foreach net $held index {13 14 15 16 17} {
    pin_label $net metal2 $held_x($net) [expr {$base - 0.18}] $index
}

write_cell ring_core

# Wiring capacitance of the ring nodes, from a capacitance-only extraction of the drawn cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o ring_core_wiring.spice
set file [open ring_core_wiring.spice]
foreach line [split [read $file] "\n"] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afpn]?)} $line -> a b value unit]} {
        set value [expr {$value * [dict get {a 1e-3 f 1 p 1e3 n 1e6 {} 1e15} $unit]}]
        foreach net [list $a $b] {
            set wiring($net) [expr {[info exists wiring($net)] ? $wiring($net) + $value : $value}]
        }
    }
}
close $file
foreach net [concat {out0 out1 out2 out3 out4} $held] {
    if {![info exists wiring($net)]} {
        error "no extracted capacitance on $net"
    }
    puts [format "wiring %-5s %.2f fF" $net $wiring($net)]
}
quit -noprompt
