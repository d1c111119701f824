* The cells of bench loop

* ota
.subckt ota inp inn out nbias pd pd_b vdda vss
.ends ota

* tap_string
.subckt tap_string vcal fb sel0 sel1 sel2 sel3 vss
.ends tap_string
