* ELAST bus read-out: read_bus.ctl BUS TIME NAME [READ] prints NAME = the 12-bit value of BUS at TIME, and with READ also READ_phase0 to READ_phase4
.control
let bus_value = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let level = -1
  meas tran level find v($argv[1]$bit) at=$argv[2]
  if level < 0
    echo "Error: $argv[1]$bit has no value at $argv[2]"
    let bus_value = -1e9
  end
  if level > threshold
    let bus_value = bus_value + 2^$bit
  end
end
if bus_value >= 0
  echo "$argv[3] = $&bus_value"
end

* phase pins at the same time as the count
* A pin away from either rail prints as its fraction of vccd, which the host refuses.
if $argc > 3
  foreach pin 0 1 2 3 4
    let level = -1
    meas tran level find v(phase$pin) at=$argv[2]
    let pin_fraction = level / (2 * threshold)
    if (pin_fraction gt 0.8) | (pin_fraction lt 0.2)
      let pin_fraction = pin_fraction gt 0.5
    end
    echo "$argv[4]_phase$pin = $&pin_fraction"
  end
end
.endc
