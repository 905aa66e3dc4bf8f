* fold_top, extracted by Magic
.subckt fold_top vdd vss in out bias
X0 mid in xa_tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X1 xa_tail in mid vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X2 mid in xa_tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X3 xa_tail bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=5u pre_layout=0
X4 out mid xb_tail vss sg13_lv_nmos ad=0.6p pd=4.2u as=0.6p ps=4.2u w=3u l=1u pre_layout=0
X5 xb_tail bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=5u pre_layout=0
X6 xb_tail bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=5u pre_layout=0
Cw0 mid vss 2f
Cw1 xa_tail xb_tail 0.1f
.ends fold_top
