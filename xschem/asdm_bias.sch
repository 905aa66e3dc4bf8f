v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
asdm_bias.sch  reference mirror and FREQ/BAL trim DAC
============================================================} 0 -1100 0 0 0.3 0.3 {}
C {iopin.sym} 0 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -820 0 0 {name=p3 lab=iref}
C {ipin.sym} 0 -780 0 0 {name=p4 lab=freq3}
C {ipin.sym} 0 -740 0 0 {name=p5 lab=freq2}
C {ipin.sym} 0 -700 0 0 {name=p6 lab=freq1}
C {ipin.sym} 0 -660 0 0 {name=p7 lab=freq0}
C {ipin.sym} 0 -620 0 0 {name=p8 lab=bal4}
C {ipin.sym} 0 -580 0 0 {name=p9 lab=bal3}
C {ipin.sym} 0 -540 0 0 {name=p10 lab=bal2}
C {ipin.sym} 0 -500 0 0 {name=p11 lab=bal1}
C {ipin.sym} 0 -460 0 0 {name=p12 lab=bal0}
C {opin.sym} 0 -420 0 0 {name=p13 lab=bias_tail}
C {opin.sym} 0 -380 0 0 {name=p14 lab=bias_up}
C {opin.sym} 0 -340 0 0 {name=p15 lab=bias_down}
T {Code inverters} 400 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -850 0 0 {name=MI0P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -820 0 1 {name=l1 lab=freq3_b}
C {lab_pin.sym} 380 -850 0 0 {name=l2 lab=freq3}
C {lab_pin.sym} 420 -880 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -850 0 1 {name=l4 lab=vdd}
T {long L keeps off leakage low} 340 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MI0N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l5 lab=freq3_b}
C {lab_pin.sym} 380 -700 0 0 {name=l6 lab=freq3}
C {lab_pin.sym} 420 -670 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -700 0 1 {name=l8 lab=vss}
T {narrow long NMOS limits leakage} 340 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -850 0 0 {name=MI1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -820 0 1 {name=l9 lab=freq2_b}
C {lab_pin.sym} 640 -850 0 0 {name=l10 lab=freq2}
C {lab_pin.sym} 680 -880 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 680 -850 0 1 {name=l12 lab=vdd}
T {long L keeps off leakage low} 600 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -700 0 0 {name=MI1N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -730 0 1 {name=l13 lab=freq2_b}
C {lab_pin.sym} 640 -700 0 0 {name=l14 lab=freq2}
C {lab_pin.sym} 680 -670 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 -700 0 1 {name=l16 lab=vss}
T {narrow long NMOS limits leakage} 600 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -850 0 0 {name=MI2P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -820 0 1 {name=l17 lab=freq1_b}
C {lab_pin.sym} 900 -850 0 0 {name=l18 lab=freq1}
C {lab_pin.sym} 940 -880 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 940 -850 0 1 {name=l20 lab=vdd}
T {long L keeps off leakage low} 860 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -700 0 0 {name=MI2N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -730 0 1 {name=l21 lab=freq1_b}
C {lab_pin.sym} 900 -700 0 0 {name=l22 lab=freq1}
C {lab_pin.sym} 940 -670 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 940 -700 0 1 {name=l24 lab=vss}
T {narrow long NMOS limits leakage} 860 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -850 0 0 {name=MI3P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -820 0 1 {name=l25 lab=freq0_b}
C {lab_pin.sym} 1160 -850 0 0 {name=l26 lab=freq0}
C {lab_pin.sym} 1200 -880 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1200 -850 0 1 {name=l28 lab=vdd}
T {long L keeps off leakage low} 1120 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -700 0 0 {name=MI3N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 1 {name=l29 lab=freq0_b}
C {lab_pin.sym} 1160 -700 0 0 {name=l30 lab=freq0}
C {lab_pin.sym} 1200 -670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1200 -700 0 1 {name=l32 lab=vss}
T {narrow long NMOS limits leakage} 1120 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -850 0 0 {name=MI4P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -820 0 1 {name=l33 lab=bal4_b}
C {lab_pin.sym} 1420 -850 0 0 {name=l34 lab=bal4}
C {lab_pin.sym} 1460 -880 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1460 -850 0 1 {name=l36 lab=vdd}
T {long L keeps off leakage low} 1380 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -700 0 0 {name=MI4N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -730 0 1 {name=l37 lab=bal4_b}
C {lab_pin.sym} 1420 -700 0 0 {name=l38 lab=bal4}
C {lab_pin.sym} 1460 -670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1460 -700 0 1 {name=l40 lab=vss}
T {narrow long NMOS limits leakage} 1380 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -850 0 0 {name=MI5P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -820 0 1 {name=l41 lab=bal3_b}
C {lab_pin.sym} 1680 -850 0 0 {name=l42 lab=bal3}
C {lab_pin.sym} 1720 -880 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1720 -850 0 1 {name=l44 lab=vdd}
T {long L keeps off leakage low} 1640 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -700 0 0 {name=MI5N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 1 {name=l45 lab=bal3_b}
C {lab_pin.sym} 1680 -700 0 0 {name=l46 lab=bal3}
C {lab_pin.sym} 1720 -670 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -700 0 1 {name=l48 lab=vss}
T {narrow long NMOS limits leakage} 1640 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -850 0 0 {name=MI6P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -820 0 1 {name=l49 lab=bal2_b}
C {lab_pin.sym} 1940 -850 0 0 {name=l50 lab=bal2}
C {lab_pin.sym} 1980 -880 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1980 -850 0 1 {name=l52 lab=vdd}
T {long L keeps off leakage low} 1900 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -700 0 0 {name=MI6N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -730 0 1 {name=l53 lab=bal2_b}
C {lab_pin.sym} 1940 -700 0 0 {name=l54 lab=bal2}
C {lab_pin.sym} 1980 -670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1980 -700 0 1 {name=l56 lab=vss}
T {narrow long NMOS limits leakage} 1900 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -850 0 0 {name=MI7P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -820 0 1 {name=l57 lab=bal1_b}
C {lab_pin.sym} 2200 -850 0 0 {name=l58 lab=bal1}
C {lab_pin.sym} 2240 -880 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2240 -850 0 1 {name=l60 lab=vdd}
T {long L keeps off leakage low} 2160 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -700 0 0 {name=MI7N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -730 0 1 {name=l61 lab=bal1_b}
C {lab_pin.sym} 2200 -700 0 0 {name=l62 lab=bal1}
C {lab_pin.sym} 2240 -670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2240 -700 0 1 {name=l64 lab=vss}
T {narrow long NMOS limits leakage} 2160 -655 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -850 0 0 {name=MI8P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -820 0 1 {name=l65 lab=bal0_b}
C {lab_pin.sym} 2460 -850 0 0 {name=l66 lab=bal0}
C {lab_pin.sym} 2500 -880 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2500 -850 0 1 {name=l68 lab=vdd}
T {long L keeps off leakage low} 2420 -805 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -700 0 0 {name=MI8N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -730 0 1 {name=l69 lab=bal0_b}
C {lab_pin.sym} 2460 -700 0 0 {name=l70 lab=bal0}
C {lab_pin.sym} 2500 -670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2500 -700 0 1 {name=l72 lab=vss}
T {narrow long NMOS limits leakage} 2420 -655 0 0 0.16 0.16 {}
T {Reference diode, quarter-scale copy into the FREQ reference} 400 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MR l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l73 lab=iref}
C {lab_pin.sym} 380 -300 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 420 -270 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l76 lab=vss}
T {single dense device, high gate voltage} 340 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -300 0 0 {name=MCA l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l77 lab=pref}
C {lab_pin.sym} 640 -300 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 680 -270 0 1 {name=l79 lab=copya}
C {lab_pin.sym} 680 -300 0 1 {name=l80 lab=vss}
T {four MR units in series, iref/4} 600 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 0 {name=MCB l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -110 0 1 {name=l81 lab=copya}
C {lab_pin.sym} 640 -80 0 0 {name=l82 lab=iref}
C {lab_pin.sym} 680 -50 0 1 {name=l83 lab=copyb}
C {lab_pin.sym} 680 -80 0 1 {name=l84 lab=vss}
T {four MR units in series, iref/4} 600 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 140 0 0 {name=MCC l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 110 0 1 {name=l85 lab=copyb}
C {lab_pin.sym} 640 140 0 0 {name=l86 lab=iref}
C {lab_pin.sym} 680 170 0 1 {name=l87 lab=copyc}
C {lab_pin.sym} 680 140 0 1 {name=l88 lab=vss}
T {four MR units in series, iref/4} 600 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 360 0 0 {name=MCD l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 330 0 1 {name=l89 lab=copyc}
C {lab_pin.sym} 640 360 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 680 390 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 680 360 0 1 {name=l92 lab=vss}
T {four MR units in series, iref/4} 600 405 0 0 0.16 0.16 {}
T {FREQ reference diode} 1000 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP l=4u w=6u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l93 lab=pref}
C {lab_pin.sym} 980 -300 0 0 {name=l94 lab=pref}
C {lab_pin.sym} 1020 -330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l96 lab=vdd}
T {40 fingers, iref/160 each} 940 -255 0 0 0.16 0.16 {}
T {FREQ legs from pref, each bit steered to nim or to vss} 1260 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=MPF l=4u w=5.1u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -270 0 1 {name=l97 lab=nim}
C {lab_pin.sym} 1240 -300 0 0 {name=l98 lab=pref}
C {lab_pin.sym} 1280 -330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1280 -300 0 1 {name=l100 lab=vdd}
T {34 fingers, fixed 0.85 share} 1200 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 0 {name=MPF0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -270 0 1 {name=l101 lab=fleg0}
C {lab_pin.sym} 1500 -300 0 0 {name=l102 lab=pref}
C {lab_pin.sym} 1540 -330 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1540 -300 0 1 {name=l104 lab=vdd}
T {1 finger, 0.025*1 share} 1460 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -80 0 0 {name=MSN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -50 0 1 {name=l105 lab=nim}
C {lab_pin.sym} 1500 -80 0 0 {name=l106 lab=freq0_b}
C {lab_pin.sym} 1540 -110 0 1 {name=l107 lab=fleg0}
C {lab_pin.sym} 1540 -80 0 1 {name=l108 lab=vdd}
T {to nim} 1460 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 140 0 0 {name=MSV0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1500 140 0 0 {name=l110 lab=freq0}
C {lab_pin.sym} 1540 110 0 1 {name=l111 lab=fleg0}
C {lab_pin.sym} 1540 140 0 1 {name=l112 lab=vdd}
T {dump, keeps the nim switch reverse biased} 1460 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -300 0 0 {name=MPF1 l=4u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -270 0 1 {name=l113 lab=fleg1}
C {lab_pin.sym} 1760 -300 0 0 {name=l114 lab=pref}
C {lab_pin.sym} 1800 -330 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1800 -300 0 1 {name=l116 lab=vdd}
T {2 fingers, 0.025*2 share} 1720 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -80 0 0 {name=MSN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -50 0 1 {name=l117 lab=nim}
C {lab_pin.sym} 1760 -80 0 0 {name=l118 lab=freq1_b}
C {lab_pin.sym} 1800 -110 0 1 {name=l119 lab=fleg1}
C {lab_pin.sym} 1800 -80 0 1 {name=l120 lab=vdd}
T {to nim} 1720 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 140 0 0 {name=MSV1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1760 140 0 0 {name=l122 lab=freq1}
C {lab_pin.sym} 1800 110 0 1 {name=l123 lab=fleg1}
C {lab_pin.sym} 1800 140 0 1 {name=l124 lab=vdd}
T {dump, keeps the nim switch reverse biased} 1720 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -300 0 0 {name=MPF2 l=4u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -270 0 1 {name=l125 lab=fleg2}
C {lab_pin.sym} 2020 -300 0 0 {name=l126 lab=pref}
C {lab_pin.sym} 2060 -330 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2060 -300 0 1 {name=l128 lab=vdd}
T {4 fingers, 0.025*4 share} 1980 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -80 0 0 {name=MSN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -50 0 1 {name=l129 lab=nim}
C {lab_pin.sym} 2020 -80 0 0 {name=l130 lab=freq2_b}
C {lab_pin.sym} 2060 -110 0 1 {name=l131 lab=fleg2}
C {lab_pin.sym} 2060 -80 0 1 {name=l132 lab=vdd}
T {to nim} 1980 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 140 0 0 {name=MSV2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 170 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2020 140 0 0 {name=l134 lab=freq2}
C {lab_pin.sym} 2060 110 0 1 {name=l135 lab=fleg2}
C {lab_pin.sym} 2060 140 0 1 {name=l136 lab=vdd}
T {dump, keeps the nim switch reverse biased} 1980 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MPF3 l=4u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l137 lab=fleg3}
C {lab_pin.sym} 2280 -300 0 0 {name=l138 lab=pref}
C {lab_pin.sym} 2320 -330 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2320 -300 0 1 {name=l140 lab=vdd}
T {8 fingers, 0.025*8 share} 2240 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -80 0 0 {name=MSN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -50 0 1 {name=l141 lab=nim}
C {lab_pin.sym} 2280 -80 0 0 {name=l142 lab=freq3_b}
C {lab_pin.sym} 2320 -110 0 1 {name=l143 lab=fleg3}
C {lab_pin.sym} 2320 -80 0 1 {name=l144 lab=vdd}
T {to nim} 2240 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 140 0 0 {name=MSV3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2280 140 0 0 {name=l146 lab=freq3}
C {lab_pin.sym} 2320 110 0 1 {name=l147 lab=fleg3}
C {lab_pin.sym} 2320 140 0 1 {name=l148 lab=vdd}
T {dump, keeps the nim switch reverse biased} 2240 185 0 0 0.16 0.16 {}
T {nim diode and mirror into the tail diode} 400 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNA l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l149 lab=nim}
C {lab_pin.sym} 380 700 0 0 {name=l150 lab=nim}
C {lab_pin.sym} 420 730 0 1 {name=l151 lab=nimid}
C {lab_pin.sym} 420 700 0 1 {name=l152 lab=vss}
T {two units in series, Im/4} 340 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MNB l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l153 lab=nimid}
C {lab_pin.sym} 380 920 0 0 {name=l154 lab=nim}
C {lab_pin.sym} 420 950 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 420 920 0 1 {name=l156 lab=vss}
T {lower half of the nim diode} 340 965 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 700 0 0 {name=MXA l=30u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 670 0 1 {name=l157 lab=bias_tail}
C {lab_pin.sym} 640 700 0 0 {name=l158 lab=nim}
C {lab_pin.sym} 680 730 0 1 {name=l159 lab=mxmid}
C {lab_pin.sym} 680 700 0 1 {name=l160 lab=vss}
T {four nim stacks in parallel, Im} 600 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 920 0 0 {name=MXB l=30u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 890 0 1 {name=l161 lab=mxmid}
C {lab_pin.sym} 640 920 0 0 {name=l162 lab=nim}
C {lab_pin.sym} 680 950 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 680 920 0 1 {name=l164 lab=vss}
T {lower half, matches MNB} 600 965 0 0 0.16 0.16 {}
T {Tail diode, 4 tail units} 1000 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MT0 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l165 lab=bias_tail}
C {lab_pin.sym} 980 700 0 0 {name=l166 lab=bias_tail}
C {lab_pin.sym} 1020 670 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1020 700 0 1 {name=l168 lab=vdd}
T {tail unit, carries Im/4} 940 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 700 0 0 {name=MT1 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 730 0 1 {name=l169 lab=bias_tail}
C {lab_pin.sym} 1240 700 0 0 {name=l170 lab=bias_tail}
C {lab_pin.sym} 1280 670 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1280 700 0 1 {name=l172 lab=vdd}
T {tail unit, carries Im/4} 1200 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 700 0 0 {name=MT2 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 730 0 1 {name=l173 lab=bias_tail}
C {lab_pin.sym} 1500 700 0 0 {name=l174 lab=bias_tail}
C {lab_pin.sym} 1540 670 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1540 700 0 1 {name=l176 lab=vdd}
T {tail unit, carries Im/4} 1460 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 700 0 0 {name=MT3 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 730 0 1 {name=l177 lab=bias_tail}
C {lab_pin.sym} 1760 700 0 0 {name=l178 lab=bias_tail}
C {lab_pin.sym} 1800 670 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1800 700 0 1 {name=l180 lab=vdd}
T {tail unit, carries Im/4} 1720 745 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2100 700 0 0 {name=CT model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2100 730 0 1 {name=l182 lab=bias_tail}
T {decap to vdd} 2040 745 0 0 0.16 0.16 {}
T {BAL reference pbal, a copy of nim} 400 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1640 0 0 {name=MQA l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1610 0 1 {name=l183 lab=pbal}
C {lab_pin.sym} 380 1640 0 0 {name=l184 lab=nim}
C {lab_pin.sym} 420 1670 0 1 {name=l185 lab=qmid}
C {lab_pin.sym} 420 1640 0 1 {name=l186 lab=vss}
T {copy of the nim diode, Im/4} 340 1685 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1860 0 0 {name=MQB l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l187 lab=qmid}
C {lab_pin.sym} 380 1860 0 0 {name=l188 lab=nim}
C {lab_pin.sym} 420 1890 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 420 1860 0 1 {name=l190 lab=vss}
T {lower half, matches MNB} 340 1905 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MQ l=4u w=5.55u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l191 lab=pbal}
C {lab_pin.sym} 380 1200 0 0 {name=l192 lab=pbal}
C {lab_pin.sym} 420 1170 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l194 lab=vdd}
T {37 fingers, sets the BAL LSB} 340 1245 0 0 0.16 0.16 {}
T {BAL legs, each steered to the down or the up side} 1000 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MBU l=4u w=4.5u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l195 lab=xfold}
C {lab_pin.sym} 980 1200 0 0 {name=l196 lab=pbal}
C {lab_pin.sym} 1020 1170 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l198 lab=vdd}
T {30 fingers, fixed up share} 940 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=MBD l=4u w=4.35u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 1 {name=l199 lab=xdown}
C {lab_pin.sym} 1240 1200 0 0 {name=l200 lab=pbal}
C {lab_pin.sym} 1280 1170 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1280 1200 0 1 {name=l202 lab=vdd}
T {29 fingers, fixed down share} 1200 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1200 0 0 {name=MB0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1230 0 1 {name=l203 lab=bleg0}
C {lab_pin.sym} 1500 1200 0 0 {name=l204 lab=pbal}
C {lab_pin.sym} 1540 1170 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1540 1200 0 1 {name=l206 lab=vdd}
T {1 finger} 1460 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1420 0 0 {name=MSD0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1450 0 1 {name=l207 lab=xdown}
C {lab_pin.sym} 1500 1420 0 0 {name=l208 lab=bal0_b}
C {lab_pin.sym} 1540 1390 0 1 {name=l209 lab=bleg0}
C {lab_pin.sym} 1540 1420 0 1 {name=l210 lab=vdd}
T {steer to down, PMOS for headroom} 1460 1465 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1640 0 0 {name=MSU0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1670 0 1 {name=l211 lab=xfold}
C {lab_pin.sym} 1500 1640 0 0 {name=l212 lab=bal0}
C {lab_pin.sym} 1540 1610 0 1 {name=l213 lab=bleg0}
C {lab_pin.sym} 1540 1640 0 1 {name=l214 lab=vdd}
T {steer to up, PMOS for headroom} 1460 1685 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1200 0 0 {name=MB1 l=4u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1230 0 1 {name=l215 lab=bleg1}
C {lab_pin.sym} 1760 1200 0 0 {name=l216 lab=pbal}
C {lab_pin.sym} 1800 1170 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1800 1200 0 1 {name=l218 lab=vdd}
T {2 fingers} 1720 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1420 0 0 {name=MSD1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1450 0 1 {name=l219 lab=xdown}
C {lab_pin.sym} 1760 1420 0 0 {name=l220 lab=bal1_b}
C {lab_pin.sym} 1800 1390 0 1 {name=l221 lab=bleg1}
C {lab_pin.sym} 1800 1420 0 1 {name=l222 lab=vdd}
T {steer to down, PMOS for headroom} 1720 1465 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1640 0 0 {name=MSU1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 1 {name=l223 lab=xfold}
C {lab_pin.sym} 1760 1640 0 0 {name=l224 lab=bal1}
C {lab_pin.sym} 1800 1610 0 1 {name=l225 lab=bleg1}
C {lab_pin.sym} 1800 1640 0 1 {name=l226 lab=vdd}
T {steer to up, PMOS for headroom} 1720 1685 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1200 0 0 {name=MB2 l=4u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1230 0 1 {name=l227 lab=bleg2}
C {lab_pin.sym} 2020 1200 0 0 {name=l228 lab=pbal}
C {lab_pin.sym} 2060 1170 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2060 1200 0 1 {name=l230 lab=vdd}
T {4 fingers} 1980 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1420 0 0 {name=MSD2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1450 0 1 {name=l231 lab=xdown}
C {lab_pin.sym} 2020 1420 0 0 {name=l232 lab=bal2_b}
C {lab_pin.sym} 2060 1390 0 1 {name=l233 lab=bleg2}
C {lab_pin.sym} 2060 1420 0 1 {name=l234 lab=vdd}
T {steer to down, PMOS for headroom} 1980 1465 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1640 0 0 {name=MSU2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1670 0 1 {name=l235 lab=xfold}
C {lab_pin.sym} 2020 1640 0 0 {name=l236 lab=bal2}
C {lab_pin.sym} 2060 1610 0 1 {name=l237 lab=bleg2}
C {lab_pin.sym} 2060 1640 0 1 {name=l238 lab=vdd}
T {steer to up, PMOS for headroom} 1980 1685 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1200 0 0 {name=MB3 l=4u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1230 0 1 {name=l239 lab=bleg3}
C {lab_pin.sym} 2280 1200 0 0 {name=l240 lab=pbal}
C {lab_pin.sym} 2320 1170 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2320 1200 0 1 {name=l242 lab=vdd}
T {8 fingers} 2240 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1420 0 0 {name=MSD3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1450 0 1 {name=l243 lab=xdown}
C {lab_pin.sym} 2280 1420 0 0 {name=l244 lab=bal3_b}
C {lab_pin.sym} 2320 1390 0 1 {name=l245 lab=bleg3}
C {lab_pin.sym} 2320 1420 0 1 {name=l246 lab=vdd}
T {steer to down, PMOS for headroom} 2240 1465 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1640 0 0 {name=MSU3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 1 {name=l247 lab=xfold}
C {lab_pin.sym} 2280 1640 0 0 {name=l248 lab=bal3}
C {lab_pin.sym} 2320 1610 0 1 {name=l249 lab=bleg3}
C {lab_pin.sym} 2320 1640 0 1 {name=l250 lab=vdd}
T {steer to up, PMOS for headroom} 2240 1685 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1200 0 0 {name=MB4 l=4u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1230 0 1 {name=l251 lab=bleg4}
C {lab_pin.sym} 2540 1200 0 0 {name=l252 lab=pbal}
C {lab_pin.sym} 2580 1170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2580 1200 0 1 {name=l254 lab=vdd}
T {16 fingers} 2500 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1420 0 0 {name=MSD4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1450 0 1 {name=l255 lab=xdown}
C {lab_pin.sym} 2540 1420 0 0 {name=l256 lab=bal4_b}
C {lab_pin.sym} 2580 1390 0 1 {name=l257 lab=bleg4}
C {lab_pin.sym} 2580 1420 0 1 {name=l258 lab=vdd}
T {steer to down, PMOS for headroom} 2500 1465 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1640 0 0 {name=MSU4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1670 0 1 {name=l259 lab=xfold}
C {lab_pin.sym} 2540 1640 0 0 {name=l260 lab=bal4}
C {lab_pin.sym} 2580 1610 0 1 {name=l261 lab=bleg4}
C {lab_pin.sym} 2580 1640 0 1 {name=l262 lab=vdd}
T {steer to up, PMOS for headroom} 2500 1685 0 0 0.16 0.16 {}
T {Down diode with drain held at the consumer level} 400 2090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MD l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l263 lab=xdown}
C {lab_pin.sym} 380 2200 0 0 {name=l264 lab=bias_down}
C {lab_pin.sym} 420 2230 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=l266 lab=vss}
T {down unit, carries Idown/4} 340 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2200 0 0 {name=MDS l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2170 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 640 2200 0 0 {name=l268 lab=xdown}
C {lab_pin.sym} 680 2230 0 1 {name=l269 lab=bias_down}
C {lab_pin.sym} 680 2200 0 1 {name=l270 lab=vss}
T {follower, drain 0.1 V above the gate} 600 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2420 0 0 {name=MDH l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2390 0 1 {name=l271 lab=bias_down}
C {lab_pin.sym} 640 2420 0 0 {name=l272 lab=bias_down}
C {lab_pin.sym} 680 2450 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 680 2420 0 1 {name=l274 lab=vss}
T {follower bias, a quarter unit} 600 2465 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 920 2200 0 0 {name=CDC model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l275 lab=xdown}
C {lab_pin.sym} 920 2230 0 1 {name=l276 lab=bias_down}
T {loop compensation} 860 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 920 2420 0 0 {name=CD model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 920 2390 0 1 {name=l277 lab=bias_down}
C {lab_pin.sym} 920 2450 0 1 {name=l278 lab=vss}
T {decap to vss} 860 2465 0 0 0.16 0.16 {}
T {Fold diode and mirror, built from the down unit} 1260 2090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2200 0 0 {name=MK l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l279 lab=xfold}
C {lab_pin.sym} 1240 2200 0 0 {name=l280 lab=fold}
C {lab_pin.sym} 1280 2230 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1280 2200 0 1 {name=l282 lab=vss}
T {down unit, carries Iup/4} 1200 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2200 0 0 {name=MKS l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2170 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1500 2200 0 0 {name=l284 lab=xfold}
C {lab_pin.sym} 1540 2230 0 1 {name=l285 lab=fold}
C {lab_pin.sym} 1540 2200 0 1 {name=l286 lab=vss}
T {follower, drain 0.1 V above the gate} 1460 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2420 0 0 {name=MKH l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2390 0 1 {name=l287 lab=fold}
C {lab_pin.sym} 1500 2420 0 0 {name=l288 lab=fold}
C {lab_pin.sym} 1540 2450 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1540 2420 0 1 {name=l290 lab=vss}
T {follower bias, a quarter unit} 1460 2465 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1780 2200 0 0 {name=CKC model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 2170 0 1 {name=l291 lab=xfold}
C {lab_pin.sym} 1780 2230 0 1 {name=l292 lab=fold}
T {loop compensation} 1720 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2420 0 0 {name=MM l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l293 lab=bias_up}
C {lab_pin.sym} 1240 2420 0 0 {name=l294 lab=fold}
C {lab_pin.sym} 1280 2450 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1280 2420 0 1 {name=l296 lab=vss}
T {down unit, mirrors Iup/4} 1200 2465 0 0 0.16 0.16 {}
T {Up diode, 4 up units} 2100 2090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=MU0A l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2230 0 1 {name=l297 lab=umid}
C {lab_pin.sym} 2080 2200 0 0 {name=l298 lab=bias_up}
C {lab_pin.sym} 2120 2170 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 2120 2200 0 1 {name=l300 lab=vdd}
T {up units, 2 series x 2 parallel} 2040 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2420 0 0 {name=MU0B l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2450 0 1 {name=l301 lab=bias_up}
C {lab_pin.sym} 2080 2420 0 0 {name=l302 lab=bias_up}
C {lab_pin.sym} 2120 2390 0 1 {name=l303 lab=umid}
C {lab_pin.sym} 2120 2420 0 1 {name=l304 lab=vdd}
T {up unit, lower row} 2040 2465 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 2200 0 0 {name=MU1A l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2230 0 1 {name=l305 lab=umid}
C {lab_pin.sym} 2340 2200 0 0 {name=l306 lab=bias_up}
C {lab_pin.sym} 2380 2170 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2380 2200 0 1 {name=l308 lab=vdd}
T {up units, 2 series x 2 parallel} 2300 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 2420 0 0 {name=MU1B l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2450 0 1 {name=l309 lab=bias_up}
C {lab_pin.sym} 2340 2420 0 0 {name=l310 lab=bias_up}
C {lab_pin.sym} 2380 2390 0 1 {name=l311 lab=umid}
C {lab_pin.sym} 2380 2420 0 1 {name=l312 lab=vdd}
T {up unit, lower row} 2300 2465 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2620 2200 0 0 {name=CU model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2620 2170 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2620 2230 0 1 {name=l314 lab=bias_up}
T {decap to vdd} 2560 2245 0 0 0.16 0.16 {}
