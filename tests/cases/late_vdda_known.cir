late_vdda known answers: vdda valid at 0.88 us, first window at window_open, fixed count and table bits
.param vdda_start=700n vdda_rise=200n read_start=4.5u vdd=3.3 vccd=1.8 window_open=0.74u
.param read_end={read_start + 1.28u}
.param slot0={read_end + 10n} slot1={read_end + 30n} slot2={read_end + 50n} slot3={read_end + 70n}
.param count_at={read_end - 5n} stop={read_end + 80n}
.csparam vdda_start={vdda_start}
.csparam read_start={read_start}
.csparam read_end={read_end}
.csparam slot0={slot0}
.csparam slot1={slot1}
.csparam slot2={slot2}
.csparam slot3={slot3}
.csparam count_at={count_at}
.csparam stop={stop}

vdda_source vdda 0 pwl(0 0 {vdda_start} 0 {vdda_start + vdda_rise} {vdd})
vccd_source vccd 0 {vccd}
vref_source vref 0 1.2
vmon_source vmon 0 1.7
vrst rst_n 0 pwl(0 0 200n 0 200.1n {vccd})
vdone cal_done 0 pwl(0 0 4.3u 0 4.3001u {vccd})

* count 331 (bits 8, 6, 3, 1, 0) and every table entry 50 (bits 5, 4, 1)
.param h={vccd}
vc0 count0 0 {h}
vc1 count1 0 {h}
vc2 count2 0 0
vc3 count3 0 {h}
vc4 count4 0 0
vc5 count5 0 0
vc6 count6 0 {h}
vc7 count7 0 0
vc8 count8 0 {h}
vc9 count9 0 0
vc10 count10 0 0
vc11 count11 0 0
vt0 table_count0 0 0
vt1 table_count1 0 {h}
vt2 table_count2 0 0
vt3 table_count3 0 0
vt4 table_count4 0 {h}
vt5 table_count5 0 {h}
vt6 table_count6 0 0
vt7 table_count7 0 0
vt8 table_count8 0 0
vt9 table_count9 0 0
vt10 table_count10 0 0
vt11 table_count11 0 0

.subckt sequencer_levels
vwindow window 0 pwl(0 0 {window_open} 0 {window_open + 1n} {vccd} {window_open + 320n} {vccd} {window_open + 321n} 0)
vcal_run cal_run 0 pwl(0 0 {window_open - 500n} 0 {window_open - 499n} {vccd})
.ends
xchip sequencer_levels
