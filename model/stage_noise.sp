ELAST model: one ring stage held at its switching point, for the jitter estimate

* Each stage has its input on its output, so it sits where a ring stage switches, and drives
* the gate of a stage like itself. The stages follow this deck's title block.
vccd vccd 0 {vccd}

.control
set num_threads=1
foreach level 150 165 180 195
  noise v(out_$level) vrail_$level dec 10 1meg 100g
  let noise_uv = onoise_total * 1e6
  if noise_uv > 0
    echo "noise_uv_$level = $&noise_uv"
  else
    echo "error: no noise at level $level"
  end
end
.endc

.end
