v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
asdm_ota.sch  weak-inversion symmetrical OTA, doublet input
================================================================} -440 -1080 0 0 0.3 0.3 {}
C {iopin.sym} -360 -860 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -810 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -760 0 0 {name=p3 lab=inp}
C {ipin.sym} -360 -710 0 0 {name=p4 lab=inn}
C {opin.sym} -360 -660 0 0 {name=p5 lab=out}
C {ipin.sym} -360 -610 0 0 {name=p6 lab=bias_tail}
T {Tails} -60 -880 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -780 0 0 {name=MTA1 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -810 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -750 0 1 {name=l2 lab=tail_a}
C {lab_pin.sym} 20 -780 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -780 0 0 {name=l4 lab=bias_tail}
T {tail unit of pair A,
copy of the bias_tail
diode; 100 um2 for 1/f} -70 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -780 0 0 {name=MTB1 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -810 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1520 -750 0 1 {name=l6 lab=tail_b}
C {lab_pin.sym} 1520 -780 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1480 -780 0 0 {name=l8 lab=bias_tail}
T {tail unit of pair B,
copy of the bias_tail
diode; 100 um2 for 1/f} 1430 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -780 0 0 {name=MTA2 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -810 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -750 0 1 {name=l10 lab=tail_a}
C {lab_pin.sym} 300 -780 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 260 -780 0 0 {name=l12 lab=bias_tail}
T {tail unit of pair A,
copy of the bias_tail
diode; 100 um2 for 1/f} 210 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -780 0 0 {name=MTB2 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -810 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1800 -750 0 1 {name=l14 lab=tail_b}
C {lab_pin.sym} 1800 -780 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1760 -780 0 0 {name=l16 lab=bias_tail}
T {tail unit of pair B,
copy of the bias_tail
diode; 100 um2 for 1/f} 1710 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -780 0 0 {name=MTA3 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -810 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -750 0 1 {name=l18 lab=tail_a}
C {lab_pin.sym} 580 -780 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 -780 0 0 {name=l20 lab=bias_tail}
T {tail unit of pair A,
copy of the bias_tail
diode; 100 um2 for 1/f} 490 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -780 0 0 {name=MTB3 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -810 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2080 -750 0 1 {name=l22 lab=tail_b}
C {lab_pin.sym} 2080 -780 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2040 -780 0 0 {name=l24 lab=bias_tail}
T {tail unit of pair B,
copy of the bias_tail
diode; 100 um2 for 1/f} 1990 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -780 0 0 {name=MTA4 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -810 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 860 -750 0 1 {name=l26 lab=tail_a}
C {lab_pin.sym} 860 -780 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -780 0 0 {name=l28 lab=bias_tail}
T {tail unit of pair A,
copy of the bias_tail
diode; 100 um2 for 1/f} 770 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -780 0 0 {name=MTB4 l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -810 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2360 -750 0 1 {name=l30 lab=tail_b}
C {lab_pin.sym} 2360 -780 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2320 -780 0 0 {name=l32 lab=bias_tail}
T {tail unit of pair B,
copy of the bias_tail
diode; 100 um2 for 1/f} 2270 -735 0 0 0.2 0.2 {}
T {Doublet input, 4:1 crossed} -60 -580 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MA1 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l33 lab=tail_a}
C {lab_pin.sym} 20 -450 0 1 {name=l34 lab=sum_p}
C {lab_pin.sym} 20 -480 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l36 lab=inp}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} -70 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -480 0 0 {name=MA2 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -510 0 1 {name=l37 lab=tail_a}
C {lab_pin.sym} 300 -450 0 1 {name=l38 lab=sum_p}
C {lab_pin.sym} 300 -480 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 260 -480 0 0 {name=l40 lab=inp}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} 210 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -480 0 0 {name=MA3 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -510 0 1 {name=l41 lab=tail_a}
C {lab_pin.sym} 580 -450 0 1 {name=l42 lab=sum_p}
C {lab_pin.sym} 580 -480 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 540 -480 0 0 {name=l44 lab=inp}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} 490 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -480 0 0 {name=MA4 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -510 0 1 {name=l45 lab=tail_a}
C {lab_pin.sym} 860 -450 0 1 {name=l46 lab=sum_p}
C {lab_pin.sym} 860 -480 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -480 0 0 {name=l48 lab=inp}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} 770 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -480 0 0 {name=MA5 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -510 0 1 {name=l49 lab=tail_a}
C {lab_pin.sym} 1140 -450 0 1 {name=l50 lab=sum_n}
C {lab_pin.sym} 1140 -480 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1100 -480 0 0 {name=l52 lab=inn}
T {input unit, 1x side
of pair A, same unit
as the 4x side} 1050 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -480 0 0 {name=MB1 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l53 lab=tail_b}
C {lab_pin.sym} 1520 -450 0 1 {name=l54 lab=sum_p}
C {lab_pin.sym} 1520 -480 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 -480 0 0 {name=l56 lab=inp}
T {input unit, 1x side
of pair B, same unit
as the 4x side} 1430 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -480 0 0 {name=MB2 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -510 0 1 {name=l57 lab=tail_b}
C {lab_pin.sym} 1800 -450 0 1 {name=l58 lab=sum_n}
C {lab_pin.sym} 1800 -480 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1760 -480 0 0 {name=l60 lab=inn}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} 1710 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -480 0 0 {name=MB3 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -510 0 1 {name=l61 lab=tail_b}
C {lab_pin.sym} 2080 -450 0 1 {name=l62 lab=sum_n}
C {lab_pin.sym} 2080 -480 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2040 -480 0 0 {name=l64 lab=inn}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} 1990 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -480 0 0 {name=MB4 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -510 0 1 {name=l65 lab=tail_b}
C {lab_pin.sym} 2360 -450 0 1 {name=l66 lab=sum_n}
C {lab_pin.sym} 2360 -480 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2320 -480 0 0 {name=l68 lab=inn}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} 2270 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -480 0 0 {name=MB5 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -510 0 1 {name=l69 lab=tail_b}
C {lab_pin.sym} 2640 -450 0 1 {name=l70 lab=sum_n}
C {lab_pin.sym} 2640 -480 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2600 -480 0 0 {name=l72 lab=inn}
T {input unit, 200 um2
for offset and 1/f;
well at vdd lifts tail
node, inputs stay
saturated at ff_hot} 2550 -435 0 0 0.2 0.2 {}
T {Loads and mirrors, B = 3} -60 -240 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MLP l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l73 lab=sum_p}
C {lab_pin.sym} 20 -110 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 -140 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 -140 0 0 {name=l76 lab=sum_p}
T {load, 120 um2 for match;
long and narrow for rout
and low gm/I (noise)} -70 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -140 0 0 {name=MSP1 l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -170 0 1 {name=l77 lab=out}
C {lab_pin.sym} 300 -110 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 300 -140 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 260 -140 0 0 {name=l80 lab=sum_p}
T {sink unit on out,
same as load MLP
(three units, B = 3)} 210 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -140 0 0 {name=MSP2 l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l81 lab=out}
C {lab_pin.sym} 580 -110 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 580 -140 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 -140 0 0 {name=l84 lab=sum_p}
T {sink unit on out,
same as load MLP
(three units, B = 3)} 490 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -140 0 0 {name=MSP3 l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l85 lab=out}
C {lab_pin.sym} 860 -110 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 860 -140 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 -140 0 0 {name=l88 lab=sum_p}
T {sink unit on out,
same as load MLP
(three units, B = 3)} 770 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -140 0 0 {name=MLN l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l89 lab=sum_n}
C {lab_pin.sym} 1520 -110 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1520 -140 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1480 -140 0 0 {name=l92 lab=sum_n}
T {load, 120 um2 for match;
long and narrow for rout
and low gm/I (noise)} 1430 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -140 0 0 {name=MSN1 l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -170 0 1 {name=l93 lab=mirror}
C {lab_pin.sym} 1800 -110 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1800 -140 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1760 -140 0 0 {name=l96 lab=sum_n}
T {mirror unit, same as
load MLN (three units,
B = 3)} 1710 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -140 0 0 {name=MSN2 l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -170 0 1 {name=l97 lab=mirror}
C {lab_pin.sym} 2080 -110 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2080 -140 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2040 -140 0 0 {name=l100 lab=sum_n}
T {mirror unit, same as
load MLN (three units,
B = 3)} 1990 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -140 0 0 {name=MSN3 l=150u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -170 0 1 {name=l101 lab=mirror}
C {lab_pin.sym} 2360 -110 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2360 -140 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2320 -140 0 0 {name=l104 lab=sum_n}
T {mirror unit, same as
load MLN (three units,
B = 3)} 2270 -95 0 0 0.2 0.2 {}
T {PMOS output mirror} 2840 -580 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -480 0 0 {name=MPD l=30u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -510 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2920 -450 0 1 {name=l106 lab=mirror}
C {lab_pin.sym} 2920 -480 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2880 -480 0 0 {name=l108 lab=mirror}
T {diode, 900 um2: its 1/f
led the in-band noise;
W/L = 1 keeps headroom;
three 10 um fingers, the
widest the cards allow} 2830 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -480 0 0 {name=MPO l=30u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 -510 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3200 -450 0 1 {name=l110 lab=out}
C {lab_pin.sym} 3200 -480 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3160 -480 0 0 {name=l112 lab=mirror}
T {sources into out,
1:1 copy of MPD, fingers
as MPD} 3110 -435 0 0 0.2 0.2 {}
