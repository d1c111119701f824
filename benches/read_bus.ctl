* ELAST bus read-out: read_bus.ctl BUS TIME NAME prints NAME = the 12-bit value of BUS at TIME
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
.endc
