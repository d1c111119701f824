ELAST ring frequency at the count buffer output, vring from vmon through path A
.include ../spice/ring_readout.spice

* One ring per rail level, each with its own source, counter load and bench drivers
.subckt ring_case vmon_level out vring vdda vccd ring_preset ring_run cal_run
rsource vmon_level vmon 2
rcal_string vcal 0 10k
rpath_a vdda path_a_on 200
rpath_b vdda path_b_gate 200
rarmed 0 meas_armed 200
raperture 0 aperture 200
xring vmon vcal vring vdda vccd 0 aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ out phase0 phase1 phase2 phase3 phase4 ring_readout
* host bus on the phase pins
cbus_phase0 phase0 0 100f
cbus_phase1 phase1 0 100f
cbus_phase2 phase2 0 100f
cbus_phase3 phase3 0 100f
cbus_phase4 phase4 0 100f
xgate out vccd 0 0 vccd vccd gclk sky130_fd_sc_hd__dlclkp_1
xtoggle gclk toggle_n vccd 0 0 vccd vccd toggle toggle_n sky130_fd_sc_hd__dfrbp_1
.ends ring_case

* Supplies
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 5
vccd vccd_source 0 {vccd}
rccd vccd_source vccd 2

* Ring reset, then run
vpreset preset_source 0 pwl(0 {vccd} 15n {vccd} 15.1n 0)
rpreset preset_source ring_preset 200
vrun run_source 0 pwl(0 0 18n 0 18.1n {vccd})
rrun run_source ring_run 200
vcalrun calrun_source 0 pwl(0 0 20n 0 20.1n {vccd})
rcalrun calrun_source cal_run 200

* Rail levels
vmon150 level150 0 1.50
vmon165 level165 0 1.65
vmon180 level180 0 1.80
vmon195 level195 0 1.95
x150 level150 out150 vring150 vdda vccd ring_preset ring_run cal_run ring_case
x165 level165 out165 vring165 vdda vccd ring_preset ring_run cal_run ring_case
x180 level180 out180 vring180 vdda vccd ring_preset ring_run cal_run ring_case
x195 level195 out195 vring195 vdda vccd ring_preset ring_run cal_run ring_case

* KLU took a fifth off a run at tt, -40 C, and moved no printed figure past its sixth digit.
.option klu

.control
set num_threads=1
save v(vccd) v(out150) v(out165) v(out180) v(out195) v(vring150) v(vring165) v(vring180) v(vring195) i(vmon195) i(vmon180)
+ v(x150.xring.xcore.enable) v(x165.xring.xcore.enable) v(x180.xring.xcore.enable) v(x195.xring.xcore.enable)
+ v(x150.phase0) v(x150.phase1) v(x150.phase2) v(x150.phase3) v(x150.phase4)
+ v(x165.phase0) v(x165.phase1) v(x165.phase2) v(x165.phase3) v(x165.phase4)
+ v(x180.phase0) v(x180.phase1) v(x180.phase2) v(x180.phase3) v(x180.phase4)
+ v(x195.phase0) v(x195.phase1) v(x195.phase2) v(x195.phase3) v(x195.phase4)
+ v(x150.xring.xbuffer0.schmitt) v(x150.xring.xbuffer1.schmitt) v(x150.xring.xbuffer2.schmitt) v(x150.xring.xbuffer3.schmitt) v(x150.xring.xbuffer4.schmitt)
+ v(x165.xring.xbuffer0.schmitt) v(x165.xring.xbuffer1.schmitt) v(x165.xring.xbuffer2.schmitt) v(x165.xring.xbuffer3.schmitt) v(x165.xring.xbuffer4.schmitt)
+ v(x180.xring.xbuffer0.schmitt) v(x180.xring.xbuffer1.schmitt) v(x180.xring.xbuffer2.schmitt) v(x180.xring.xbuffer3.schmitt) v(x180.xring.xbuffer4.schmitt)
+ v(x195.xring.xbuffer0.schmitt) v(x195.xring.xbuffer1.schmitt) v(x195.xring.xbuffer2.schmitt) v(x195.xring.xbuffer3.schmitt) v(x195.xring.xbuffer4.schmitt)
tran 20p 130n
let logic_rail = -1
meas tran logic_rail find v(vccd) at=1n
let half = logic_rail / 2
let ok = 1

* Period over six cycles after settling
foreach level 150 165 180 195
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(out$level)=$&half rise=3
  meas tran t_last when v(out$level)=$&half rise=9
  if (t_first < 0) | (t_last <= t_first)
    echo "error: no oscillation at level $level"
    let ok = 0
  else
    let f_$level = 6 / (t_last - t_first) / 1e6
    let rail_$level = -1
    meas tran rail_$level avg v(vring$level) from=t_first to=t_last
  end
end

if ok
  let current_195 = 1
  let current_180 = 1
  meas tran current_195 avg i(vmon195) from=60n to=120n
  meas tran current_180 avg i(vmon180) from=60n to=120n
  if (current_195 >= 0) | (current_180 >= 0) | (rail_165 < 1) | (rail_180 <= rail_165)
    echo "error: rail or supply current not measured"
    let ok = 0
  end
end

if ok
  let sensitivity = ln(f_180 / f_165) / (rail_180 - rail_165)
  let ua195 = -current_195 * 1e6
  let ua180 = -current_180 * 1e6
  echo "fmax_mhz = $&f_195"
  echo "fmin_mhz = $&f_150"
  echo "f165_mhz = $&f_165"
  echo "f180_mhz = $&f_180"
  echo "sensitivity = $&sensitivity"
  echo "vring150_v = $&rail_150"
  echo "vring165_v = $&rail_165"
  echo "vring180_v = $&rail_180"
  echo "vring195_v = $&rail_195"
  echo "ring_current_195_ua = $&ua195"
  echo "ring_current_180_ua = $&ua180"
end

* First edges after enable for the start phase
* The ring starts on cal_run at 20 ns, so the start is enable's first rise after 19 ns. The host's
* phase step fits these edges and prints start_phase_LEVEL.

let rail = -1
let enable_rise = -1
meas tran rail find v(vring150) at=19n
let enable_half = rail / 2
meas tran enable_rise when v(x150.xring.xcore.enable)=$&enable_half rise=1 td=19n
let previous = enable_rise
if (rail < 1) | (enable_rise < 19n)
  echo "error: enable did not rise at level 150"
  let ok = 0
end
let edge_time = -1
meas tran edge_time when v(out150)=$&half rise=1 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 1 missing at level 150"
  let ok = 0
else
  echo "start_edge1_150 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out150)=$&half rise=2 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 2 missing at level 150"
  let ok = 0
else
  echo "start_edge2_150 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out150)=$&half rise=3 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 3 missing at level 150"
  let ok = 0
else
  echo "start_edge3_150 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out150)=$&half rise=4 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 4 missing at level 150"
  let ok = 0
else
  echo "start_edge4_150 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out150)=$&half rise=5 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 5 missing at level 150"
  let ok = 0
else
  echo "start_edge5_150 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out150)=$&half rise=6 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 6 missing at level 150"
  let ok = 0
else
  echo "start_edge6_150 = $&edge_time"
end
let previous = edge_time
if enable_rise > 19n
  echo "start_enable_150 = $&enable_rise"
end

let rail = -1
let enable_rise = -1
meas tran rail find v(vring165) at=19n
let enable_half = rail / 2
meas tran enable_rise when v(x165.xring.xcore.enable)=$&enable_half rise=1 td=19n
let previous = enable_rise
if (rail < 1) | (enable_rise < 19n)
  echo "error: enable did not rise at level 165"
  let ok = 0
end
let edge_time = -1
meas tran edge_time when v(out165)=$&half rise=1 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 1 missing at level 165"
  let ok = 0
else
  echo "start_edge1_165 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out165)=$&half rise=2 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 2 missing at level 165"
  let ok = 0
else
  echo "start_edge2_165 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out165)=$&half rise=3 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 3 missing at level 165"
  let ok = 0
else
  echo "start_edge3_165 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out165)=$&half rise=4 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 4 missing at level 165"
  let ok = 0
else
  echo "start_edge4_165 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out165)=$&half rise=5 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 5 missing at level 165"
  let ok = 0
else
  echo "start_edge5_165 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out165)=$&half rise=6 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 6 missing at level 165"
  let ok = 0
else
  echo "start_edge6_165 = $&edge_time"
end
let previous = edge_time
if enable_rise > 19n
  echo "start_enable_165 = $&enable_rise"
end

let rail = -1
let enable_rise = -1
meas tran rail find v(vring180) at=19n
let enable_half = rail / 2
meas tran enable_rise when v(x180.xring.xcore.enable)=$&enable_half rise=1 td=19n
let previous = enable_rise
if (rail < 1) | (enable_rise < 19n)
  echo "error: enable did not rise at level 180"
  let ok = 0
end
let edge_time = -1
meas tran edge_time when v(out180)=$&half rise=1 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 1 missing at level 180"
  let ok = 0
else
  echo "start_edge1_180 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out180)=$&half rise=2 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 2 missing at level 180"
  let ok = 0
else
  echo "start_edge2_180 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out180)=$&half rise=3 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 3 missing at level 180"
  let ok = 0
else
  echo "start_edge3_180 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out180)=$&half rise=4 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 4 missing at level 180"
  let ok = 0
else
  echo "start_edge4_180 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out180)=$&half rise=5 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 5 missing at level 180"
  let ok = 0
else
  echo "start_edge5_180 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out180)=$&half rise=6 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 6 missing at level 180"
  let ok = 0
else
  echo "start_edge6_180 = $&edge_time"
end
let previous = edge_time
if enable_rise > 19n
  echo "start_enable_180 = $&enable_rise"
end

let rail = -1
let enable_rise = -1
meas tran rail find v(vring195) at=19n
let enable_half = rail / 2
meas tran enable_rise when v(x195.xring.xcore.enable)=$&enable_half rise=1 td=19n
let previous = enable_rise
if (rail < 1) | (enable_rise < 19n)
  echo "error: enable did not rise at level 195"
  let ok = 0
end
let edge_time = -1
meas tran edge_time when v(out195)=$&half rise=1 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 1 missing at level 195"
  let ok = 0
else
  echo "start_edge1_195 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out195)=$&half rise=2 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 2 missing at level 195"
  let ok = 0
else
  echo "start_edge2_195 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out195)=$&half rise=3 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 3 missing at level 195"
  let ok = 0
else
  echo "start_edge3_195 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out195)=$&half rise=4 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 4 missing at level 195"
  let ok = 0
else
  echo "start_edge4_195 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out195)=$&half rise=5 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 5 missing at level 195"
  let ok = 0
else
  echo "start_edge5_195 = $&edge_time"
end
let previous = edge_time
let edge_time = -1
meas tran edge_time when v(out195)=$&half rise=6 td=19n
if (edge_time <= previous) | (enable_rise < 19n)
  echo "error: count buffer edge 6 missing at level 195"
  let ok = 0
else
  echo "start_edge6_195 = $&edge_time"
end
let previous = edge_time
if enable_rise > 19n
  echo "start_enable_195 = $&enable_rise"
end

* Preset code at the phase pins before the start
foreach level 150 165 180 195
  foreach pin 0 1 2 3 4
    let pin_level = -1
    meas tran pin_level find v(x{$level}.phase{$pin}) at=19n
    if (pin_level > 0.8 * logic_rail) | (pin_level < 0.2 * logic_rail)
      let preset_bit = pin_level gt half
      echo "preset_phase{$pin}_{$level} = $&preset_bit"
    else
      echo "error: phase pin $pin at level $level is not at a logic level before the start"
      let ok = 0
    end
  end
end

* Every buffer's first eight rises and falls at its Schmitt output, which flips as its held node
* crosses the trip point and has the polarity of its phase pin. The host's phase step sorts them
* into the ten states and their shares of a period. The pins copy these outputs once the ring
* halts, but while it runs they lag by up to 0.1 of a period, and unequally for rise and fall: at
* ss_cold, -40 C and 1.95 V a rising pin crossed 43 ps after the next pin's fall.
foreach level 150 165 180 195
  let node_half = -1
  meas tran node_half find v(vring{$level}) at=60n
  let node_half = node_half / 2
  foreach pin 0 1 2 3 4
    let edge_index = 1
    while edge_index <= 8
      let edge_time = -1
      meas tran edge_time when v(x{$level}.xring.xbuffer{$pin}.schmitt)=$&node_half rise=$&edge_index td=19n
      if edge_time > 19n
        echo "schmitt{$pin}_rise{$&edge_index}_{$level} = $&edge_time"
      else
        echo "error: Schmitt output $pin rise $&edge_index missing at level $level"
        let ok = 0
      end
      let edge_time = -1
      meas tran edge_time when v(x{$level}.xring.xbuffer{$pin}.schmitt)=$&node_half fall=$&edge_index td=19n
      if edge_time > 19n
        echo "schmitt{$pin}_fall{$&edge_index}_{$level} = $&edge_time"
      else
        echo "error: Schmitt output $pin fall $&edge_index missing at level $level"
        let ok = 0
      end
      let edge_index = edge_index + 1
    end
  end
end
.endc

.end
