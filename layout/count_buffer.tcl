# ELAST count buffer layout, placed and wired by hand from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/count_buffer.tcl

source layout/devices.tcl
start_cell count_buffer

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
    {xon 0.84 xop 1.68 {vss out} {vccd out} 0.5}
    {xpn 0.84 xpp 1.68 {vss phase} {vccd phase} 0}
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
foreach {first last} {xsp1 xsp3 xrp xpp} {
    lassign [dict get $dev($first) well] x1 y1
    lassign [dict get $dev($last) well] - - x2 y2
    rect nwell $x1 $y1 $x2 [expr {$top_y + 0.4}]
}

# Tap ties, rail drops, and a via on every source or drain that is not on a rail
foreach name [array names dev] {
    set is_n [regexp {^x(sn|rn|on|pn)} $name]
    lassign [dict get $dev($name) outer] x1
    if {$is_n} {
        set rail $vss_y
        set rail_net vss
    } else {
        set rail $top_y
        set rail_net [expr {$x1 > $split ? "vccd" : "vring"}]
    }
    foreach found [tie_and_pins $dev($name) $nets($name) $rail_net $rail $is_n] {
        lassign $found net x y
        lappend pin($net) [list $x $y]
    }
}

proc gate_x {name} {
    global dev
    return [lindex [dict get $dev($name) gates] 0 0]
}

# Gate links across the channel
foreach {n p} {xsn1 xsp1 xsn2 xsp2 xsn3 xsp3 xrn xrp xon xop xpn xpp} {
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
foreach net {schmitt restore out phase} {
    lassign $pin($net) a b
    line metal2 0.2 [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
}

# A drain reaches the next gates on third metal, and drops to first metal between columns
foreach {net y after first last} {schmitt 1.65 xsn3 xsn3 xrn restore 1.0 xrn xon xpn} {
    set x [lindex $pin($net) 0 0]
    set jog [expr {[gate_x $after] + 1.1}]
    via2 $x $y
    line metal3 0.3 [expr {$x - 0.15}] $y [expr {$jog + 0.15}] $y
    via1 $jog $y 0.32 0.26
    via2 $jog $y
    line metal1 0.23 [expr {min($jog, [gate_x $first])}] $y [gate_x $last] $y
}
line metal1 0.23 [gate_x xsn1] 1.65 [gate_x xsn2] 1.65

# Ports
pin_label in metal1 [gate_x xsn1] 1.65 1
pin_label out metal2 [lindex $pin(out) 0 0] 1.6 2
pin_label phase metal2 [lindex $pin(phase) 0 0] 1.6 3
pin_label vring metal1 0 $top_y 4
pin_label vccd metal1 $right $top_y 5
pin_label vss metal1 0 $vss_y 6

write_cell count_buffer
quit -noprompt
