* first block's own extraction
.subckt blk_a vdd vss a z
Cw0 z vss 10f
Cw1 a z 1f
Cw2 n1 z 2f
Cw3 a vss 2f
.ends blk_a
