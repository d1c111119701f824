# Clock gate and counter bit 0 stay the cells the transistor benches use
set_dont_touch [get_cells {window_gate count_bit0}]
