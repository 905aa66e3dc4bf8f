* flat extraction with a broken capacitor line
.subckt top vdd vss in out
C0 mid vss twenty
.ends top
