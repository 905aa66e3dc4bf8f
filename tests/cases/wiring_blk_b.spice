* second block's own extraction
.subckt blk_b vdd vss a z
Cw0 a vss 5f
Cw1 z vss 3f
Cw2 m vss 1f
.ends blk_b
