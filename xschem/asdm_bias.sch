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
T {single dense device, Vds stays above 4 UT at ff_hot} 340 -255 0 0 0.16 0.16 {}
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
T {FREQ legs from pref, each bit steered to nim or to vss} 1000 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP l=4u w=6u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l93 lab=pref}
C {lab_pin.sym} 980 -300 0 0 {name=l94 lab=pref}
C {lab_pin.sym} 1020 -330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l96 lab=vdd}
T {40 fingers, iref/160 each} 940 -255 0 0 0.16 0.16 {}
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
T {nim diode and x4 mirror into the tail diode} 1000 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNA l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l149 lab=nim}
C {lab_pin.sym} 980 300 0 0 {name=l150 lab=nim}
C {lab_pin.sym} 1020 330 0 1 {name=l151 lab=nimid}
C {lab_pin.sym} 1020 300 0 1 {name=l152 lab=vss}
T {two units in series, Im/4, dense} 940 345 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MNB l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l153 lab=nimid}
C {lab_pin.sym} 980 520 0 0 {name=l154 lab=nim}
C {lab_pin.sym} 1020 550 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l156 lab=vss}
T {lower half of the nim diode} 940 565 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=MXA l=30u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l157 lab=bias_tail}
C {lab_pin.sym} 1240 300 0 0 {name=l158 lab=nim}
C {lab_pin.sym} 1280 330 0 1 {name=l159 lab=mxmid}
C {lab_pin.sym} 1280 300 0 1 {name=l160 lab=vss}
T {four nim stacks in parallel, Im} 1200 345 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MXB l=30u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l161 lab=mxmid}
C {lab_pin.sym} 1240 520 0 0 {name=l162 lab=nim}
C {lab_pin.sym} 1280 550 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1280 520 0 1 {name=l164 lab=vss}
T {lower half, matches MNB} 1200 565 0 0 0.16 0.16 {}
T {Tail diode, 4 tail units} 2000 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MT0 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l165 lab=bias_tail}
C {lab_pin.sym} 1980 300 0 0 {name=l166 lab=bias_tail}
C {lab_pin.sym} 2020 270 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l168 lab=vdd}
T {tail unit, carries Im/4} 1940 345 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 300 0 0 {name=MT1 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 330 0 1 {name=l169 lab=bias_tail}
C {lab_pin.sym} 2240 300 0 0 {name=l170 lab=bias_tail}
C {lab_pin.sym} 2280 270 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2280 300 0 1 {name=l172 lab=vdd}
T {tail unit, carries Im/4} 2200 345 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 300 0 0 {name=MT2 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 330 0 1 {name=l173 lab=bias_tail}
C {lab_pin.sym} 2500 300 0 0 {name=l174 lab=bias_tail}
C {lab_pin.sym} 2540 270 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2540 300 0 1 {name=l176 lab=vdd}
T {tail unit, carries Im/4} 2460 345 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 300 0 0 {name=MT3 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2800 330 0 1 {name=l177 lab=bias_tail}
C {lab_pin.sym} 2760 300 0 0 {name=l178 lab=bias_tail}
C {lab_pin.sym} 2800 270 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2800 300 0 1 {name=l180 lab=vdd}
T {tail unit, carries Im/4} 2720 345 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3100 300 0 0 {name=CT model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 270 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3100 330 0 1 {name=l182 lab=bias_tail}
T {decap to vdd} 3040 345 0 0 0.16 0.16 {}
T {BAL reference pbal, a copy of nim, and BAL legs steered to down or up} 400 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1340 0 0 {name=MQA l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1310 0 1 {name=l183 lab=pbal}
C {lab_pin.sym} 380 1340 0 0 {name=l184 lab=nim}
C {lab_pin.sym} 420 1370 0 1 {name=l185 lab=qmid}
C {lab_pin.sym} 420 1340 0 1 {name=l186 lab=vss}
T {copy of the nim diode, Im/4} 340 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=MQB l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l187 lab=qmid}
C {lab_pin.sym} 380 1560 0 0 {name=l188 lab=nim}
C {lab_pin.sym} 420 1590 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 420 1560 0 1 {name=l190 lab=vss}
T {lower half, matches MNB} 340 1605 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MQ l=4u w=6.15u ng=41 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l191 lab=pbal}
C {lab_pin.sym} 380 900 0 0 {name=l192 lab=pbal}
C {lab_pin.sym} 420 870 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l194 lab=vdd}
T {41 fingers, sets the BAL LSB} 340 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 900 0 0 {name=MBU l=4u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 930 0 1 {name=l195 lab=fold}
C {lab_pin.sym} 640 900 0 0 {name=l196 lab=pbal}
C {lab_pin.sym} 680 870 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 680 900 0 1 {name=l198 lab=vdd}
T {32 fingers, fixed up share} 600 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 900 0 0 {name=MBD l=4u w=4.35u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 930 0 1 {name=l199 lab=bias_down}
C {lab_pin.sym} 900 900 0 0 {name=l200 lab=pbal}
C {lab_pin.sym} 940 870 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 940 900 0 1 {name=l202 lab=vdd}
T {29 fingers, fixed down share} 860 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 900 0 0 {name=MB0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 930 0 1 {name=l203 lab=bleg0}
C {lab_pin.sym} 1160 900 0 0 {name=l204 lab=pbal}
C {lab_pin.sym} 1200 870 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1200 900 0 1 {name=l206 lab=vdd}
T {1 finger} 1120 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1120 0 0 {name=MSD0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1090 0 1 {name=l207 lab=bias_down}
C {lab_pin.sym} 1160 1120 0 0 {name=l208 lab=bal0}
C {lab_pin.sym} 1200 1150 0 1 {name=l209 lab=bleg0}
C {lab_pin.sym} 1200 1120 0 1 {name=l210 lab=vss}
T {steer to down} 1120 1165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1340 0 0 {name=MSU0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1310 0 1 {name=l211 lab=fold}
C {lab_pin.sym} 1160 1340 0 0 {name=l212 lab=bal0_b}
C {lab_pin.sym} 1200 1370 0 1 {name=l213 lab=bleg0}
C {lab_pin.sym} 1200 1340 0 1 {name=l214 lab=vss}
T {steer to up} 1120 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 900 0 0 {name=MB1 l=4u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l215 lab=bleg1}
C {lab_pin.sym} 1420 900 0 0 {name=l216 lab=pbal}
C {lab_pin.sym} 1460 870 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1460 900 0 1 {name=l218 lab=vdd}
T {2 fingers} 1380 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=MSD1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 1 {name=l219 lab=bias_down}
C {lab_pin.sym} 1420 1120 0 0 {name=l220 lab=bal1}
C {lab_pin.sym} 1460 1150 0 1 {name=l221 lab=bleg1}
C {lab_pin.sym} 1460 1120 0 1 {name=l222 lab=vss}
T {steer to down} 1380 1165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1340 0 0 {name=MSU1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1310 0 1 {name=l223 lab=fold}
C {lab_pin.sym} 1420 1340 0 0 {name=l224 lab=bal1_b}
C {lab_pin.sym} 1460 1370 0 1 {name=l225 lab=bleg1}
C {lab_pin.sym} 1460 1340 0 1 {name=l226 lab=vss}
T {steer to up} 1380 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=MB2 l=4u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 930 0 1 {name=l227 lab=bleg2}
C {lab_pin.sym} 1680 900 0 0 {name=l228 lab=pbal}
C {lab_pin.sym} 1720 870 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1720 900 0 1 {name=l230 lab=vdd}
T {4 fingers} 1640 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1120 0 0 {name=MSD2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1090 0 1 {name=l231 lab=bias_down}
C {lab_pin.sym} 1680 1120 0 0 {name=l232 lab=bal2}
C {lab_pin.sym} 1720 1150 0 1 {name=l233 lab=bleg2}
C {lab_pin.sym} 1720 1120 0 1 {name=l234 lab=vss}
T {steer to down} 1640 1165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1340 0 0 {name=MSU2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1310 0 1 {name=l235 lab=fold}
C {lab_pin.sym} 1680 1340 0 0 {name=l236 lab=bal2_b}
C {lab_pin.sym} 1720 1370 0 1 {name=l237 lab=bleg2}
C {lab_pin.sym} 1720 1340 0 1 {name=l238 lab=vss}
T {steer to up} 1640 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 900 0 0 {name=MB3 l=4u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 930 0 1 {name=l239 lab=bleg3}
C {lab_pin.sym} 1940 900 0 0 {name=l240 lab=pbal}
C {lab_pin.sym} 1980 870 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1980 900 0 1 {name=l242 lab=vdd}
T {8 fingers} 1900 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1120 0 0 {name=MSD3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1090 0 1 {name=l243 lab=bias_down}
C {lab_pin.sym} 1940 1120 0 0 {name=l244 lab=bal3}
C {lab_pin.sym} 1980 1150 0 1 {name=l245 lab=bleg3}
C {lab_pin.sym} 1980 1120 0 1 {name=l246 lab=vss}
T {steer to down} 1900 1165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1340 0 0 {name=MSU3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1310 0 1 {name=l247 lab=fold}
C {lab_pin.sym} 1940 1340 0 0 {name=l248 lab=bal3_b}
C {lab_pin.sym} 1980 1370 0 1 {name=l249 lab=bleg3}
C {lab_pin.sym} 1980 1340 0 1 {name=l250 lab=vss}
T {steer to up} 1900 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 900 0 0 {name=MB4 l=4u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 930 0 1 {name=l251 lab=bleg4}
C {lab_pin.sym} 2200 900 0 0 {name=l252 lab=pbal}
C {lab_pin.sym} 2240 870 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2240 900 0 1 {name=l254 lab=vdd}
T {16 fingers} 2160 945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1120 0 0 {name=MSD4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1090 0 1 {name=l255 lab=bias_down}
C {lab_pin.sym} 2200 1120 0 0 {name=l256 lab=bal4}
C {lab_pin.sym} 2240 1150 0 1 {name=l257 lab=bleg4}
C {lab_pin.sym} 2240 1120 0 1 {name=l258 lab=vss}
T {steer to down} 2160 1165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1340 0 0 {name=MSU4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1310 0 1 {name=l259 lab=fold}
C {lab_pin.sym} 2200 1340 0 0 {name=l260 lab=bal4_b}
C {lab_pin.sym} 2240 1370 0 1 {name=l261 lab=bleg4}
C {lab_pin.sym} 2240 1340 0 1 {name=l262 lab=vss}
T {steer to up} 2160 1385 0 0 0.16 0.16 {}
T {Down diode, fold mirror, up diode} 400 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MD0A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l263 lab=bias_down}
C {lab_pin.sym} 380 1900 0 0 {name=l264 lab=bias_down}
C {lab_pin.sym} 420 1930 0 1 {name=l265 lab=dmid}
C {lab_pin.sym} 420 1900 0 1 {name=l266 lab=vss}
T {down units, 2 series x 2 parallel} 340 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2120 0 0 {name=MD0B l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2090 0 1 {name=l267 lab=dmid}
C {lab_pin.sym} 380 2120 0 0 {name=l268 lab=bias_down}
C {lab_pin.sym} 420 2150 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 420 2120 0 1 {name=l270 lab=vss}
T {down unit, lower row} 340 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1900 0 0 {name=MD1A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1870 0 1 {name=l271 lab=bias_down}
C {lab_pin.sym} 640 1900 0 0 {name=l272 lab=bias_down}
C {lab_pin.sym} 680 1930 0 1 {name=l273 lab=dmid}
C {lab_pin.sym} 680 1900 0 1 {name=l274 lab=vss}
T {down units, 2 series x 2 parallel} 600 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2120 0 0 {name=MD1B l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2090 0 1 {name=l275 lab=dmid}
C {lab_pin.sym} 640 2120 0 0 {name=l276 lab=bias_down}
C {lab_pin.sym} 680 2150 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 680 2120 0 1 {name=l278 lab=vss}
T {down unit, lower row} 600 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=MK0A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l279 lab=fold}
C {lab_pin.sym} 980 1900 0 0 {name=l280 lab=fold}
C {lab_pin.sym} 1020 1930 0 1 {name=l281 lab=kmid}
C {lab_pin.sym} 1020 1900 0 1 {name=l282 lab=vss}
T {fold diode, 2 series x 2 parallel} 940 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2120 0 0 {name=MK0B l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2090 0 1 {name=l283 lab=kmid}
C {lab_pin.sym} 980 2120 0 0 {name=l284 lab=fold}
C {lab_pin.sym} 1020 2150 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 1020 2120 0 1 {name=l286 lab=vss}
T {fold unit, lower row} 940 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1900 0 0 {name=MK1A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 1 {name=l287 lab=fold}
C {lab_pin.sym} 1240 1900 0 0 {name=l288 lab=fold}
C {lab_pin.sym} 1280 1930 0 1 {name=l289 lab=kmid}
C {lab_pin.sym} 1280 1900 0 1 {name=l290 lab=vss}
T {fold diode, 2 series x 2 parallel} 1200 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2120 0 0 {name=MK1B l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2090 0 1 {name=l291 lab=kmid}
C {lab_pin.sym} 1240 2120 0 0 {name=l292 lab=fold}
C {lab_pin.sym} 1280 2150 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1280 2120 0 1 {name=l294 lab=vss}
T {fold unit, lower row} 1200 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=MM0A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l295 lab=bias_up}
C {lab_pin.sym} 1580 1900 0 0 {name=l296 lab=fold}
C {lab_pin.sym} 1620 1930 0 1 {name=l297 lab=mmid}
C {lab_pin.sym} 1620 1900 0 1 {name=l298 lab=vss}
T {fold mirror, same array} 1540 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2120 0 0 {name=MM0B l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2090 0 1 {name=l299 lab=mmid}
C {lab_pin.sym} 1580 2120 0 0 {name=l300 lab=fold}
C {lab_pin.sym} 1620 2150 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1620 2120 0 1 {name=l302 lab=vss}
T {mirror unit, lower row} 1540 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1900 0 0 {name=MM1A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1870 0 1 {name=l303 lab=bias_up}
C {lab_pin.sym} 1840 1900 0 0 {name=l304 lab=fold}
C {lab_pin.sym} 1880 1930 0 1 {name=l305 lab=mmid}
C {lab_pin.sym} 1880 1900 0 1 {name=l306 lab=vss}
T {fold mirror, same array} 1800 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2120 0 0 {name=MM1B l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2090 0 1 {name=l307 lab=mmid}
C {lab_pin.sym} 1840 2120 0 0 {name=l308 lab=fold}
C {lab_pin.sym} 1880 2150 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1880 2120 0 1 {name=l310 lab=vss}
T {mirror unit, lower row} 1800 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1900 0 0 {name=MU0A l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1930 0 1 {name=l311 lab=umid}
C {lab_pin.sym} 2180 1900 0 0 {name=l312 lab=bias_up}
C {lab_pin.sym} 2220 1870 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2220 1900 0 1 {name=l314 lab=vdd}
T {up units, 2 series x 2 parallel} 2140 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2120 0 0 {name=MU0B l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2150 0 1 {name=l315 lab=bias_up}
C {lab_pin.sym} 2180 2120 0 0 {name=l316 lab=bias_up}
C {lab_pin.sym} 2220 2090 0 1 {name=l317 lab=umid}
C {lab_pin.sym} 2220 2120 0 1 {name=l318 lab=vdd}
T {up unit, lower row} 2140 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1900 0 0 {name=MU1A l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1930 0 1 {name=l319 lab=umid}
C {lab_pin.sym} 2440 1900 0 0 {name=l320 lab=bias_up}
C {lab_pin.sym} 2480 1870 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 2480 1900 0 1 {name=l322 lab=vdd}
T {up units, 2 series x 2 parallel} 2400 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 2120 0 0 {name=MU1B l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 2150 0 1 {name=l323 lab=bias_up}
C {lab_pin.sym} 2440 2120 0 0 {name=l324 lab=bias_up}
C {lab_pin.sym} 2480 2090 0 1 {name=l325 lab=umid}
C {lab_pin.sym} 2480 2120 0 1 {name=l326 lab=vdd}
T {up unit, lower row} 2400 2165 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1900 0 0 {name=CU model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1870 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 2800 1930 0 1 {name=l328 lab=bias_up}
T {decap to vdd} 2740 1945 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2200 0 0 {name=CD model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2170 0 1 {name=l329 lab=bias_down}
C {lab_pin.sym} 2800 2230 0 1 {name=l330 lab=vss}
T {decap to vss} 2740 2245 0 0 0.16 0.16 {}
