power_sequence known answers: fixed pin currents, vring swing and shifter outputs for each case
* Each figure is a sum of per-supply terms, so every case gets its own value. The deck under
* test sets vdda_on, vccd_on, vmon_on and measuring for each of its six cases.
.param vdda_on=0 vccd_on=1 vmon_on=1 measuring=0
.param vmon_base=0 vmon_vdda=1u vmon_vccd=2u vmon_vmon=3u vmon_measuring=-20u
.param vdda_base=70u vdda_vdda=0 vdda_vccd=0.5u vdda_vmon=0.25u vdda_measuring=-8u
.param vmon_a={vmon_base + vmon_vdda*vdda_on + vmon_vccd*vccd_on + vmon_vmon*vmon_on + vmon_measuring*measuring}
.param vdda_a={vdda_base*vdda_on + vdda_vccd*vccd_on + vdda_vmon*vmon_on + vdda_measuring*measuring}
.param ring_low={-0.02 - 0.03*measuring} ring_high={1.5 + 0.2*vdda_on + 0.1*vccd_on}
.param shifters_high={vccd_on*5 + (1-vccd_on)*2}

* pin currents through the meters, into the chip when positive
vmon_meter vmon_node 0 0
imon 0 vmon_node {vmon_a}
vdda_meter vdda_node 0 0
idda 0 vdda_node {vdda_a}

vring_source vring 0 pwl(0 0 200n {ring_low} 400n {ring_high} 700n 0.5)

.subckt shifter_outputs
vpath_a path_a_on 0 {3.6*(shifters_high > 0)}
vpath_b path_b_on 0 {3.6*(shifters_high > 1)}
vreg reg_on 0 {3.6*(shifters_high > 2)}
vtap0 tap0 0 {3.6*(shifters_high > 3)}
vtap1 tap1 0 {3.6*(shifters_high > 4)}
vtap2 tap2 0 0
vtap3 tap3 0 0
.ends
xanalog shifter_outputs
