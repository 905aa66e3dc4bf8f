** two instances of the test cell in a top cell, as the macro's schematic
** joins its leaf netlists and its top cell
.subckt fold_cell vdd vss in out bias
XMIN out in tail vss sg13_lv_nmos w=3u l=1u ng=3 m=1
XMT1 tail bias vss vss sg13_lv_nmos w=2u l=5u ng=2 m=1
.ends
.subckt fold_top vdd vss in out bias
xa vdd vss in mid bias fold_cell
xb vdd vss mid
+  out bias fold_cell
.ends
