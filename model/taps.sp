ELAST model: regulator copies on each tap, every copy with its own mismatch draw

* The copies follow this deck's title block. Mismatch is switched on here for them alone.
.param MC_MM_SWITCH=1
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.1
vref vref_source 0 1.2
rselect_high vdda select_high 200
rselect_low select_low 0 200

.control
set num_threads=1
op
*> read-out
.endc

.end
