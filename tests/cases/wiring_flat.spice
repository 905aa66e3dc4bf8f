* flat extraction of the top cell
.subckt top vdd vss in out
C0 mid vss 20f
C1 in mid 1f
C2 xa_n1 mid 2.5f
C3 mid out 0.3f
C4 out vss 4f
C5 xb_m vss 1.5f
C6 in vss 0.5f
.ends top
