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
array set length {xen_p1 0.19}
set thick_length 0.5
set path_fingers(-1) 20
set path_fingers(1) 20
set standard_threshold {xdr_p2 xdr_p3}

# Two rows face a shared channel: NMOS below with their tops at y = 0, PMOS above with
# their bottoms at y = channel. Gates of a column meet in the channel, except the hold
# gates, whose gates face outwards onto the enable and enable_b lines.
set channel 2.6
set gap 0.5

proc is_n {name} {
    return [string match *_n* $name]
}

proc region {name} {
    return [expr {[regexp {^x[hs]\d} $name] ? "ring" : "logic"}]
}

proc row_device {name} {
    global width length standard_threshold gate_length stage_length nfet pfet pfet_standard
    set model [expr {[is_n $name] ? $nfet : [lsearch $standard_threshold $name] < 0 ? $pfet : $pfet_standard}]
    if {[info exists length($name)]} {
        set l $length($name)
    } else {
        set l [expr {[string match xs* $name] ? $stage_length : $gate_length}]
    }
    set side [expr {[is_n $name] != [string match xh* $name] ? "top" : "bottom"}]
    return [device_info $model $width([regsub {^(x[hs])\d} $name {\1}]) $l 1 $side]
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
set held {hold0 hold1 hold2 tap hold4}
foreach stage {0 1 2 3 4} {
    set hold_nets [list out[expr {($stage + 4) % 5}] [lindex $held $stage]]
    lappend columns [list xh${stage}_n $hold_nets xh${stage}_p $hold_nets]
    if {$stage == 0} {
        lappend columns {xs0_na {out0 nand_stack} xs0_pa {out0 vring}} {xs0_nb {nand_stack vss} xs0_pb {vring out0}}
    } else {
        lappend columns [list xs${stage}_n [list vss out$stage] xs${stage}_p [list vring out$stage]]
    }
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
set row_right [expr {$x - $gap}]

# Rails: vss below the NMOS and vring above the PMOS, each one step lower for the ring
foreach name [array names dev] {
    lassign [dict get $dev($name) outer] x1 y1 x2 y2
    lappend edges([region $name],[is_n $name]) [expr {[is_n $name] ? $y1 : $y2}]
}
foreach region {logic ring} {
    set row_top($region) [tcl::mathfunc::max {*}$edges($region,0)]
    set rail_y(vss,$region) [expr {[tcl::mathfunc::min {*}$edges($region,1)] - 0.4}]
    set rail_y(vring,$region) [expr {$row_top($region) + 0.4}]
}
set ring_left [lindex [dict get $dev(xh0_n) outer] 0]
foreach net {vss vring} {
    set logic $rail_y($net,logic)
    set ring $rail_y($net,ring)
    line metal1 0.5 -0.5 $logic [expr {$ring_left - 0.3}] $logic
    line metal1 0.5 [expr {$ring_left - 0.5}] $logic [expr {$ring_left - 0.5}] $ring
    line metal1 0.5 [expr {$ring_left - 0.75}] $ring [expr {$row_right + 0.5}] $ring
}
rect nwell -0.3 [expr {$channel - 0.18}] [expr {$ring_left - 0.25}] [expr {$row_top(logic) + 0.18}]
rect nwell [expr {$ring_left - 0.25}] [expr {$channel - 0.18}] [expr {$row_right + 0.3}] [expr {$row_top(ring) + 0.18}]

# Tap ties, rail drops, and a via on every source or drain that is not on a rail.
# pin(net) collects x, y and the row of each via.
foreach name [array names dev] {
    set is_n [is_n $name]
    set rail_net [expr {$is_n ? "vss" : "vring"}]
    foreach found [tie_and_pins $dev($name) $nets($name) $rail_net $rail_y($rail_net,[region $name]) $is_n] {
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
foreach net {armed_stack enable_stack nand_stack mode_stack} {
    lassign $pin($net) a b
    line metal2 0.26 [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
}

# Columns whose NMOS and PMOS share a source or drain net
foreach net {armed_n mode_n enable_mid enable_pre enable out0 out1 out2 out3 out4 hold0 hold1 hold2 tap hold4} {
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
    if {$n ne {} && $p ne {} && ![string match xh* $n]} {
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

# Ring: each held node on first metal from its hold gates to the stage gates,
# each stage output on second metal to the next hold gates
foreach stage {0 1 2 3 4} {
    set x1 [lindex [pins [lindex $held $stage] n] 0 0]
    set x2 [lindex [gate_of [expr {$stage == 0 ? "xs0_na" : "xs${stage}_n"}]] 0]
    via1 $x1 0.7
    line metal1 0.23 $x1 0.7 $x2 0.7
}
foreach net {out0 out1 out2 out3} {
    track $net metal2 1.4
}

# out4 closes the ring on fourth metal over the channel. On third metal it ran beside
# enable and enable_b over the whole ring and picked up 0.7 and 1.2 fF from them.
set x1 [lindex [pins out4 n] 0 0]
set x2 [lindex [pins out4 n] end 0]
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
line metal2 0.2 $x 0.9 $x $rail_y(vss,ring)
via1 $x $rail_y(vss,ring)

# Enable lines: enable under the NMOS, enable_b over the PMOS, both over the same span.
# They never run side by side, because coupling between them skews the hold gates.
set line_x1 [expr {[lindex [pins enable n] 0 0] - 0.15}]
set line_x2 [expr {[lindex [gate_of xh4_n] 0] + 0.15}]
foreach net {enable enable_b} row {n p} offset {-0.03 0.03} {
    set y [expr {[lindex [gate_of xh0_$row] 1] + $offset}]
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
foreach side {-1 1} {
    set path_info($side) [device_info $pfet_thick $width(path) $thick_length $path_fingers($side) bottom]
}
lassign [dict get $path_info(-1) outer] px1 py1 px2 py2
set path_step [expr {$py2 - $py1 - 0.29}]
set axis [expr {$ring_left + 5.0 + ($px2 - $px1)}]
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

# The guard ring joins the bottom plate's drop, clear of the ring
set y [expr {$guard_y + 0.3}]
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
pin_label ring_run metal1 [lindex [gate_of xs0_nb] 0] $channel_mid 10
pin_label path_a_on metal3 [lindex $thick_pin(gate_path_a_on) 0 0] $gate_y 11
pin_label path_b_gate metal3 $inner_b $gate_y 12
foreach net $held stage {0 1 2 3 4} index {13 14 15 16 17} {
    pin_label $net metal1 [lindex [gate_of [expr {$stage == 0 ? "xs0_na" : "xs${stage}_n"}]] 0] 0.7 $index
}

write_cell ring_core
quit -noprompt
