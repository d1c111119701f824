# elast_logic alone, cut from the routed flow top for timing against its own ports
set build $::env(FLOW_BUILD)
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# Kit cells out, count_q0 in
# Bit 0's Q net becomes the count_q0 port, and ring_clock goes with the gate.
# The port gets a pin where Q was, so that extraction starts the net there.
set bit0_q [[$block findInst count_bit0] findITerm Q]
set bit0_net [$bit0_q getNet]
set q_box [$bit0_q getBBox]
foreach name {window_gate count_bit0} {
  set inst [$block findInst $name]
  $inst setDoNotTouch false
  odb::dbInst_destroy $inst
}
odb::dbBTerm_destroy [$block findBTerm ring_clock]
set count_q0 [odb::dbBTerm_create $bit0_net count_q0]
$count_q0 setIoType INPUT
set q_pin [odb::dbBPin_create $count_q0]
odb::dbBox_create $q_pin [[ord::get_db_tech] findLayer li1] \
    [$q_box xMin] [$q_box yMin] [$q_box xMax] [$q_box yMax]
$q_pin setPlacementStatus PLACED

# Nets left with no pin, which would write empty SPEF entries
foreach net [$block getNets] {
  if {[llength [$net getITerms]] == 0 && [llength [$net getBTerms]] == 0} {
    odb::dbNet_destroy $net
  }
}

# Instance names as in elast_logic's own netlist
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string match logic_core.* $name]} {
    $inst rename [string range $name [string length logic_core.] end]
  }
}

write_db $build/elast_logic.odb
