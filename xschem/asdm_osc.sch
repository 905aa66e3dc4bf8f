v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
asdm_osc.sch  relaxation oscillator, capacitive hysteresis
================================================================} -200 -1900 0 0 0.4 0.4 {}
C {iopin.sym} -160 -1700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -1660 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 -1620 0 0 {name=p3 lab=p}
C {ipin.sym} -160 -1580 0 0 {name=p4 lab=bias_up}
C {ipin.sym} -160 -1540 0 0 {name=p5 lab=bias_down}
C {opin.sym} -160 -1500 0 0 {name=p6 lab=y}
T {Capacitor array, unit cells for a common-centroid layout} 100 -1780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 120 -1660 0 0 {name=C1_1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -1690 0 1 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} 120 -1630 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 230 -1660 0 0 {name=C1_2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 230 -1690 0 1 {name=l3 sig_type=std_logic lab=p}
C {lab_pin.sym} 230 -1630 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 340 -1660 0 0 {name=C1_3 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -1690 0 1 {name=l5 sig_type=std_logic lab=p}
C {lab_pin.sym} 340 -1630 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 450 -1660 0 0 {name=C1_4 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -1690 0 1 {name=l7 sig_type=std_logic lab=p}
C {lab_pin.sym} 450 -1630 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 560 -1660 0 0 {name=C1_5 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -1690 0 1 {name=l9 sig_type=std_logic lab=p}
C {lab_pin.sym} 560 -1630 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 670 -1660 0 0 {name=C1_6 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 670 -1690 0 1 {name=l11 sig_type=std_logic lab=p}
C {lab_pin.sym} 670 -1630 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 780 -1660 0 0 {name=C1_7 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -1690 0 1 {name=l13 sig_type=std_logic lab=p}
C {lab_pin.sym} 780 -1630 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 890 -1660 0 0 {name=C1_8 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 890 -1690 0 1 {name=l15 sig_type=std_logic lab=p}
C {lab_pin.sym} 890 -1630 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 -1660 0 0 {name=C1_9 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -1690 0 1 {name=l17 sig_type=std_logic lab=p}
C {lab_pin.sym} 1000 -1630 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1110 -1660 0 0 {name=C1_10 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1110 -1690 0 1 {name=l19 sig_type=std_logic lab=p}
C {lab_pin.sym} 1110 -1630 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1220 -1660 0 0 {name=C1_11 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -1690 0 1 {name=l21 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 -1630 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1330 -1660 0 0 {name=C1_12 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1330 -1690 0 1 {name=l23 sig_type=std_logic lab=p}
C {lab_pin.sym} 1330 -1630 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 -1660 0 0 {name=C1_13 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -1690 0 1 {name=l25 sig_type=std_logic lab=p}
C {lab_pin.sym} 1440 -1630 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 120 -1520 0 0 {name=C2_1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -1550 0 1 {name=l29 sig_type=std_logic lab=p}
C {lab_pin.sym} 120 -1490 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 230 -1520 0 0 {name=C2_2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 230 -1550 0 1 {name=l31 sig_type=std_logic lab=p}
C {lab_pin.sym} 230 -1490 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 -1520 0 0 {name=C2_3 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -1550 0 1 {name=l33 sig_type=std_logic lab=p}
C {lab_pin.sym} 340 -1490 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -1520 0 0 {name=C2_4 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -1550 0 1 {name=l35 sig_type=std_logic lab=p}
C {lab_pin.sym} 450 -1490 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -1520 0 0 {name=C2_5 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -1550 0 1 {name=l37 sig_type=std_logic lab=p}
C {lab_pin.sym} 560 -1490 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 670 -1520 0 0 {name=C2_6 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 670 -1550 0 1 {name=l39 sig_type=std_logic lab=p}
C {lab_pin.sym} 670 -1490 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 -1520 0 0 {name=C2_7 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -1550 0 1 {name=l41 sig_type=std_logic lab=p}
C {lab_pin.sym} 780 -1490 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 890 -1520 0 0 {name=C2_8 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 890 -1550 0 1 {name=l43 sig_type=std_logic lab=p}
C {lab_pin.sym} 890 -1490 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -1520 0 0 {name=C2_9 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -1550 0 1 {name=l45 sig_type=std_logic lab=p}
C {lab_pin.sym} 1000 -1490 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1110 -1520 0 0 {name=C2_10 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1110 -1550 0 1 {name=l47 sig_type=std_logic lab=p}
C {lab_pin.sym} 1110 -1490 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 -1520 0 0 {name=C2_11 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -1550 0 1 {name=l49 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 -1490 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1330 -1520 0 0 {name=C2_12 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1330 -1550 0 1 {name=l51 sig_type=std_logic lab=p}
C {lab_pin.sym} 1330 -1490 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 -1520 0 0 {name=C2_13 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -1550 0 1 {name=l53 sig_type=std_logic lab=p}
C {lab_pin.sym} 1440 -1490 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -1380 0 0 {name=C3_1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -1410 0 1 {name=l57 sig_type=std_logic lab=p}
C {lab_pin.sym} 120 -1350 0 1 {name=l58 sig_type=std_logic lab=kick}
C {sg13g2_pr/cap_cmim.sym} 230 -1380 0 0 {name=C3_2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 230 -1410 0 1 {name=l59 sig_type=std_logic lab=p}
C {lab_pin.sym} 230 -1350 0 1 {name=l60 sig_type=std_logic lab=kick}
C {sg13g2_pr/cap_cmim.sym} 340 -1380 0 0 {name=C3_3 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -1410 0 1 {name=l61 sig_type=std_logic lab=p}
C {lab_pin.sym} 340 -1350 0 1 {name=l62 sig_type=std_logic lab=kick}
C {sg13g2_pr/cap_cmim.sym} 450 -1380 0 0 {name=C3_4 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -1410 0 1 {name=l63 sig_type=std_logic lab=p}
C {lab_pin.sym} 450 -1350 0 1 {name=l64 sig_type=std_logic lab=kick}
T {C1, 13 units p to vdd, 0.65 pF} 1590 -1680 0 0 0.2 0.2 {}
T {C2, 13 units p to vss, 0.65 pF} 1590 -1540 0 0 0.2 0.2 {}
T {C3, 4 units p to kick, step vdd/8} 700 -1400 0 0 0.2 0.2 {}
T {C1 and C2 13 units each, because the gates and wiring
add 1.5 to 2.5 units at p, near 32 units in all} 700 -1360 0 0 0.2 0.2 {}
T {Trip chain, p to kick} 100 -1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1120 0 0 {name=MP1 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1120 0 0 {name=l65 sig_type=std_logic lab=p}
C {lab_pin.sym} 220 -1150 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1090 0 1 {name=l67 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -1120 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {6.9 nA at trip at ss_cold, Ic/2 is 6.1 nA} 140 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -940 0 0 {name=MN1 l=12u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -940 0 0 {name=l69 sig_type=std_logic lab=p}
C {lab_pin.sym} 220 -970 0 1 {name=l70 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -910 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -940 0 1 {name=l72 sig_type=std_logic lab=vss}
T {one long device, lower threshold than a stack} 140 -895 0 0 0.2 0.2 {}
T {ratioed to MP1, trip near vdd/2 at every corner} 140 -875 0 0 0.2 0.2 {}
T {0.4u wide, narrow devices drift most at ss} 140 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -1120 0 0 {name=MP2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 510 -1120 0 0 {name=l85 sig_type=std_logic lab=a1}
C {lab_pin.sym} 550 -1150 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 -1090 0 1 {name=l87 sig_type=std_logic lab=a2}
C {lab_pin.sym} 550 -1120 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {0.2u, lower threshold than minimum, so a2} 470 -1075 0 0 0.2 0.2 {}
T {moves before a1 reaches the rail} 470 -1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 -940 0 0 {name=MN2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 -940 0 0 {name=l89 sig_type=std_logic lab=a1}
C {lab_pin.sym} 550 -970 0 1 {name=l90 sig_type=std_logic lab=a2}
C {lab_pin.sym} 550 -910 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 550 -940 0 1 {name=l92 sig_type=std_logic lab=vss}
T {0.4u, lower threshold than minimum} 470 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -1120 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -1120 0 0 {name=l93 sig_type=std_logic lab=a2}
C {lab_pin.sym} 880 -1150 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -1090 0 1 {name=l95 sig_type=std_logic lab=a3}
C {lab_pin.sym} 880 -1120 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {drives the kick stage} 800 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -940 0 0 {name=MN3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -940 0 0 {name=l97 sig_type=std_logic lab=a2}
C {lab_pin.sym} 880 -970 0 1 {name=l98 sig_type=std_logic lab=a3}
C {lab_pin.sym} 880 -910 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -940 0 1 {name=l100 sig_type=std_logic lab=vss}
T {drives the kick stage} 800 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 -1120 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -1120 0 0 {name=l101 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1210 -1150 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1210 -1090 0 1 {name=l103 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1210 -1120 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {swings C3 in about 20 ns} 1130 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 -940 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -940 0 0 {name=l105 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1210 -970 0 1 {name=l106 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1210 -910 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 -940 0 1 {name=l108 sig_type=std_logic lab=vss}
T {swings C3 in about 20 ns} 1130 -895 0 0 0.2 0.2 {}
T {Output chain, a2 to y} 1520 -1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -1120 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -1120 0 0 {name=l109 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1540 -1150 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -1090 0 1 {name=l111 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1540 -1120 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {drives y stage and switches} 1460 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -940 0 0 {name=MN5 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -940 0 0 {name=l113 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1540 -970 0 1 {name=l114 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1540 -910 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -940 0 1 {name=l116 sig_type=std_logic lab=vss}
T {drives y stage and switches} 1460 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -1120 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 -1120 0 0 {name=l117 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1870 -1150 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1870 -1090 0 1 {name=l119 sig_type=std_logic lab=y}
C {lab_pin.sym} 1870 -1120 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {drives buffer, 20 fF, switches} 1790 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -940 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 -940 0 0 {name=l121 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1870 -970 0 1 {name=l122 sig_type=std_logic lab=y}
C {lab_pin.sym} 1870 -910 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 -940 0 1 {name=l124 sig_type=std_logic lab=vss}
T {drives buffer, 20 fF, switches} 1790 -895 0 0 0.2 0.2 {}
T {Steered charge and discharge sources} 100 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MU1 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l125 sig_type=std_logic lab=bias_up}
C {lab_pin.sym} 220 -230 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l127 sig_type=std_logic lab=nu}
C {lab_pin.sym} 220 -200 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {up unit, matches the bias line} 140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MU2 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l129 sig_type=std_logic lab=bias_up}
C {lab_pin.sym} 520 -230 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l131 sig_type=std_logic lab=nu}
C {lab_pin.sym} 520 -200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {up unit, matches the bias line} 440 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MU3 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l133 sig_type=std_logic lab=bias_up}
C {lab_pin.sym} 820 -230 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l135 sig_type=std_logic lab=nu}
C {lab_pin.sym} 820 -200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {up unit, matches the bias line} 740 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MU4 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l137 sig_type=std_logic lab=bias_up}
C {lab_pin.sym} 1120 -230 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -170 0 1 {name=l139 sig_type=std_logic lab=nu}
C {lab_pin.sym} 1120 -200 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {up unit, matches the bias line} 1040 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MD1 l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l141 sig_type=std_logic lab=bias_down}
C {lab_pin.sym} 220 370 0 1 {name=l142 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 430 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l144 sig_type=std_logic lab=vss}
T {down unit, matches the bias line} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MD2 l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l145 sig_type=std_logic lab=bias_down}
C {lab_pin.sym} 520 370 0 1 {name=l146 sig_type=std_logic lab=nd}
C {lab_pin.sym} 520 430 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {down unit, matches the bias line} 440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MD3 l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l149 sig_type=std_logic lab=bias_down}
C {lab_pin.sym} 820 370 0 1 {name=l150 sig_type=std_logic lab=nd}
C {lab_pin.sym} 820 430 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l152 sig_type=std_logic lab=vss}
T {down unit, matches the bias line} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MD4 l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l153 sig_type=std_logic lab=bias_down}
C {lab_pin.sym} 1120 370 0 1 {name=l154 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1120 430 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l156 sig_type=std_logic lab=vss}
T {down unit, matches the bias line} 1040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSUP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l157 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 -30 0 1 {name=l158 sig_type=std_logic lab=nu}
C {lab_pin.sym} 1520 30 0 1 {name=l159 sig_type=std_logic lab=p}
C {lab_pin.sym} 1520 0 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {Iup into p, long for low leakage} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MSUD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l161 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1820 -30 0 1 {name=l162 sig_type=std_logic lab=nu}
C {lab_pin.sym} 1820 30 0 1 {name=l163 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1820 0 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {Iup to dump, long for low leakage} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MSDP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l165 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 170 0 1 {name=l166 sig_type=std_logic lab=p}
C {lab_pin.sym} 1520 230 0 1 {name=l167 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1520 200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {Idown from p, long for low leakage} 1440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSDD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l169 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1820 170 0 1 {name=l170 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1820 230 0 1 {name=l171 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 200 0 1 {name=l172 sig_type=std_logic lab=vss}
T {Idown from dump, long for low leakage} 1740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MDP l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l173 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2220 -30 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l175 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2220 0 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {sources dumped Idown near 0.24 V} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MDN1 l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l177 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2220 170 0 1 {name=l178 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2220 230 0 1 {name=l179 sig_type=std_logic lab=dump_s1}
C {lab_pin.sym} 2220 200 0 1 {name=l180 sig_type=std_logic lab=vss}
T {long stack sinks} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 340 0 0 {name=MDN2 l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 340 0 0 {name=l181 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2220 310 0 1 {name=l182 sig_type=std_logic lab=dump_s1}
C {lab_pin.sym} 2220 370 0 1 {name=l183 sig_type=std_logic lab=dump_s2}
C {lab_pin.sym} 2220 340 0 1 {name=l184 sig_type=std_logic lab=vss}
T {dumped Iup} 2140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MDN3 l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 480 0 0 {name=l185 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2220 450 0 1 {name=l186 sig_type=std_logic lab=dump_s2}
C {lab_pin.sym} 2220 510 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 480 0 1 {name=l188 sig_type=std_logic lab=vss}
T {near 0.32 V} 2140 525 0 0 0.2 0.2 {}
