* fold_cell, extracted by Magic
.subckt fold_cell vdd vss in out bias
X0 out in tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=1u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=1u l=1u pre_layout=0
X3 tail bias vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=5u pre_layout=0
X4 vss bias tail vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=5u pre_layout=0
X5 tail bias vss vss sg13_lv_nmos ad=0.1p pd=1.2u
+ as=0.1p ps=1.2u w=1u l=5u pre_layout=0
X6 tail bias vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=5u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=5u pre_layout=0
X8 out out vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X9 out vss cap_cmim l=5u w=5u
X10 tail vss cap_cmim l=4u w=4u
X11 vss vss cap_cmim l=4u w=4u
X12 tail vss cap_cmim l=4u w=4u
Cw0 out vss 1.5e-15
Cw1 in out 2.1e-16
.ends fold_cell
