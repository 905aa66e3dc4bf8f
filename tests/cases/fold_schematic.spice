** test cell of the finger folding, as xschem writes it
.subckt fold_cell vdd vss in out bias
*.PININFO vdd:B vss:B in:I out:O bias:I
XMIN out in tail vss sg13_lv_nmos w=3u l=1u ng=3 m=1
XMT1 tail bias vss vss sg13_lv_nmos w=2u l=5u ng=2 m=1
XMT2 tail bias vss vss sg13_lv_nmos w=2u l=5u ng=2 m=1
XMP out out vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XC1 out vss cap_cmim w=5e-6 l=5e-6 m=1
XC2 tail vss cap_cmim w=4e-6 l=4e-6 m=2
.ends
