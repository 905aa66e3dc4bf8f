* top cell of two blocks in series
.subckt top vdd vss in out
xa vdd vss in mid
+  blk_a
xb vdd vss mid out blk_b
.ends top
