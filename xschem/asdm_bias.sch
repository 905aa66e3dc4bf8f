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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MRA l=30u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l200 lab=iref}
C {lab_pin.sym} 380 -300 0 0 {name=l201 lab=iref}
C {lab_pin.sym} 420 -270 0 1 {name=l202 lab=mr_1}
C {lab_pin.sym} 420 -300 0 1 {name=l203 lab=vss}
T {six in series, four fingers, 0.18 V at ff_hot, drift 0.3%} 340 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MRB l=30u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l204 lab=mr_1}
C {lab_pin.sym} 380 -140 0 0 {name=l205 lab=iref}
C {lab_pin.sym} 420 -110 0 1 {name=l206 lab=mr_2}
C {lab_pin.sym} 420 -140 0 1 {name=l207 lab=vss}
T {series unit} 340 -95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MRC l=30u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l208 lab=mr_2}
C {lab_pin.sym} 380 20 0 0 {name=l209 lab=iref}
C {lab_pin.sym} 420 50 0 1 {name=l210 lab=mr_3}
C {lab_pin.sym} 420 20 0 1 {name=l211 lab=vss}
T {series unit} 340 65 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MRD l=30u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l212 lab=mr_3}
C {lab_pin.sym} 380 180 0 0 {name=l213 lab=iref}
C {lab_pin.sym} 420 210 0 1 {name=l214 lab=mr_4}
C {lab_pin.sym} 420 180 0 1 {name=l215 lab=vss}
T {series unit} 340 225 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MRE l=30u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l216 lab=mr_4}
C {lab_pin.sym} 380 340 0 0 {name=l217 lab=iref}
C {lab_pin.sym} 420 370 0 1 {name=l218 lab=mr_5}
C {lab_pin.sym} 420 340 0 1 {name=l219 lab=vss}
T {series unit} 340 385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MRF l=30u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l220 lab=mr_5}
C {lab_pin.sym} 380 500 0 0 {name=l221 lab=iref}
C {lab_pin.sym} 420 530 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l223 lab=vss}
T {series unit} 340 545 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -300 0 0 {name=MCA l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l224 lab=pref}
C {lab_pin.sym} 640 -300 0 0 {name=l225 lab=iref}
C {lab_pin.sym} 680 -270 0 1 {name=l226 lab=mc_1}
C {lab_pin.sym} 680 -300 0 1 {name=l227 lab=vss}
T {one finger of MR, iref/4} 600 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -140 0 0 {name=MCB l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -170 0 1 {name=l228 lab=mc_1}
C {lab_pin.sym} 640 -140 0 0 {name=l229 lab=iref}
C {lab_pin.sym} 680 -110 0 1 {name=l230 lab=mc_2}
C {lab_pin.sym} 680 -140 0 1 {name=l231 lab=vss}
T {series unit} 600 -95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 20 0 0 {name=MCC l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -10 0 1 {name=l232 lab=mc_2}
C {lab_pin.sym} 640 20 0 0 {name=l233 lab=iref}
C {lab_pin.sym} 680 50 0 1 {name=l234 lab=mc_3}
C {lab_pin.sym} 680 20 0 1 {name=l235 lab=vss}
T {series unit} 600 65 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 180 0 0 {name=MCD l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 150 0 1 {name=l236 lab=mc_3}
C {lab_pin.sym} 640 180 0 0 {name=l237 lab=iref}
C {lab_pin.sym} 680 210 0 1 {name=l238 lab=mc_4}
C {lab_pin.sym} 680 180 0 1 {name=l239 lab=vss}
T {series unit} 600 225 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 340 0 0 {name=MCE l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 310 0 1 {name=l240 lab=mc_4}
C {lab_pin.sym} 640 340 0 0 {name=l241 lab=iref}
C {lab_pin.sym} 680 370 0 1 {name=l242 lab=mc_5}
C {lab_pin.sym} 680 340 0 1 {name=l243 lab=vss}
T {series unit} 600 385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 500 0 0 {name=MCF l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 470 0 1 {name=l244 lab=mc_5}
C {lab_pin.sym} 640 500 0 0 {name=l245 lab=iref}
C {lab_pin.sym} 680 530 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 680 500 0 1 {name=l247 lab=vss}
T {series unit} 600 545 0 0 0.16 0.16 {}
T {FREQ reference diode} 1000 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP l=24u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l248 lab=pref}
C {lab_pin.sym} 980 -300 0 0 {name=l249 lab=pref}
C {lab_pin.sym} 1020 -330 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l251 lab=vdd}
T {32 fingers of 0.15u/24u, one finger a FREQ step} 940 -255 0 0 0.16 0.16 {}
T {FREQ legs from pref, each bit steered to nim or to vss} 1260 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=MPF l=24u w=4.05u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -270 0 1 {name=l252 lab=nim}
C {lab_pin.sym} 1240 -300 0 0 {name=l253 lab=pref}
C {lab_pin.sym} 1280 -330 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 1280 -300 0 1 {name=l255 lab=vdd}
T {27 fingers, fixed 27/32 share; ss trims near code 12, ff near 3} 1200 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 0 {name=MPF0 l=24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -270 0 1 {name=l256 lab=fleg0}
C {lab_pin.sym} 1500 -300 0 0 {name=l257 lab=pref}
C {lab_pin.sym} 1540 -330 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 1540 -300 0 1 {name=l259 lab=vdd}
T {1 finger, 1/32 share} 1460 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -80 0 0 {name=MSN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -50 0 1 {name=l260 lab=nim}
C {lab_pin.sym} 1500 -80 0 0 {name=l261 lab=freq0_b}
C {lab_pin.sym} 1540 -110 0 1 {name=l262 lab=fleg0}
C {lab_pin.sym} 1540 -80 0 1 {name=l263 lab=vdd}
T {to nim} 1460 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 140 0 0 {name=MSV0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 1500 140 0 0 {name=l265 lab=freq0}
C {lab_pin.sym} 1540 110 0 1 {name=l266 lab=fleg0}
C {lab_pin.sym} 1540 140 0 1 {name=l267 lab=vdd}
T {dump, keeps the nim switch reverse biased} 1460 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -300 0 0 {name=MPF1 l=24u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -270 0 1 {name=l268 lab=fleg1}
C {lab_pin.sym} 1760 -300 0 0 {name=l269 lab=pref}
C {lab_pin.sym} 1800 -330 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 1800 -300 0 1 {name=l271 lab=vdd}
T {2 fingers, 2/32 share} 1720 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -80 0 0 {name=MSN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -50 0 1 {name=l272 lab=nim}
C {lab_pin.sym} 1760 -80 0 0 {name=l273 lab=freq1_b}
C {lab_pin.sym} 1800 -110 0 1 {name=l274 lab=fleg1}
C {lab_pin.sym} 1800 -80 0 1 {name=l275 lab=vdd}
T {to nim} 1720 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 140 0 0 {name=MSV1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 1760 140 0 0 {name=l277 lab=freq1}
C {lab_pin.sym} 1800 110 0 1 {name=l278 lab=fleg1}
C {lab_pin.sym} 1800 140 0 1 {name=l279 lab=vdd}
T {dump, keeps the nim switch reverse biased} 1720 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -300 0 0 {name=MPF2 l=24u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -270 0 1 {name=l280 lab=fleg2}
C {lab_pin.sym} 2020 -300 0 0 {name=l281 lab=pref}
C {lab_pin.sym} 2060 -330 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 2060 -300 0 1 {name=l283 lab=vdd}
T {4 fingers, 4/32 share} 1980 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -80 0 0 {name=MSN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -50 0 1 {name=l284 lab=nim}
C {lab_pin.sym} 2020 -80 0 0 {name=l285 lab=freq2_b}
C {lab_pin.sym} 2060 -110 0 1 {name=l286 lab=fleg2}
C {lab_pin.sym} 2060 -80 0 1 {name=l287 lab=vdd}
T {to nim} 1980 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 140 0 0 {name=MSV2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 170 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 2020 140 0 0 {name=l289 lab=freq2}
C {lab_pin.sym} 2060 110 0 1 {name=l290 lab=fleg2}
C {lab_pin.sym} 2060 140 0 1 {name=l291 lab=vdd}
T {dump, keeps the nim switch reverse biased} 1980 185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MPF3 l=24u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l292 lab=fleg3}
C {lab_pin.sym} 2280 -300 0 0 {name=l293 lab=pref}
C {lab_pin.sym} 2320 -330 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 2320 -300 0 1 {name=l295 lab=vdd}
T {8 fingers, 8/32 share} 2240 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -80 0 0 {name=MSN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -50 0 1 {name=l296 lab=nim}
C {lab_pin.sym} 2280 -80 0 0 {name=l297 lab=freq3_b}
C {lab_pin.sym} 2320 -110 0 1 {name=l298 lab=fleg3}
C {lab_pin.sym} 2320 -80 0 1 {name=l299 lab=vdd}
T {to nim} 2240 -35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 140 0 0 {name=MSV3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 2280 140 0 0 {name=l301 lab=freq3}
C {lab_pin.sym} 2320 110 0 1 {name=l302 lab=fleg3}
C {lab_pin.sym} 2320 140 0 1 {name=l303 lab=vdd}
T {dump, keeps the nim switch reverse biased} 2240 185 0 0 0.16 0.16 {}
T {nim diode, its copies into the tail diode and the BAL reference} 400 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNA l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l304 lab=nim}
C {lab_pin.sym} 380 700 0 0 {name=l305 lab=nim}
C {lab_pin.sym} 420 730 0 1 {name=l306 lab=mn_1}
C {lab_pin.sym} 420 700 0 1 {name=l307 lab=vss}
T {six in series, 0.18 V at ff_hot} 340 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MNB l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l308 lab=mn_1}
C {lab_pin.sym} 380 860 0 0 {name=l309 lab=nim}
C {lab_pin.sym} 420 890 0 1 {name=l310 lab=mn_2}
C {lab_pin.sym} 420 860 0 1 {name=l311 lab=vss}
T {series unit} 340 905 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MNC l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l312 lab=mn_2}
C {lab_pin.sym} 380 1020 0 0 {name=l313 lab=nim}
C {lab_pin.sym} 420 1050 0 1 {name=l314 lab=mn_3}
C {lab_pin.sym} 420 1020 0 1 {name=l315 lab=vss}
T {series unit} 340 1065 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1180 0 0 {name=MND l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l316 lab=mn_3}
C {lab_pin.sym} 380 1180 0 0 {name=l317 lab=nim}
C {lab_pin.sym} 420 1210 0 1 {name=l318 lab=mn_4}
C {lab_pin.sym} 420 1180 0 1 {name=l319 lab=vss}
T {series unit} 340 1225 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1340 0 0 {name=MNE l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1310 0 1 {name=l320 lab=mn_4}
C {lab_pin.sym} 380 1340 0 0 {name=l321 lab=nim}
C {lab_pin.sym} 420 1370 0 1 {name=l322 lab=mn_5}
C {lab_pin.sym} 420 1340 0 1 {name=l323 lab=vss}
T {series unit} 340 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNF l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l324 lab=mn_5}
C {lab_pin.sym} 380 1500 0 0 {name=l325 lab=nim}
C {lab_pin.sym} 420 1530 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l327 lab=vss}
T {series unit} 340 1545 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 700 0 0 {name=MXA l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 670 0 1 {name=l328 lab=bias_tail}
C {lab_pin.sym} 640 700 0 0 {name=l329 lab=nim}
C {lab_pin.sym} 680 730 0 1 {name=l330 lab=mx_1}
C {lab_pin.sym} 680 700 0 1 {name=l331 lab=vss}
T {copy of the nim diode, Im/4} 600 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 860 0 0 {name=MXB l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 830 0 1 {name=l332 lab=mx_1}
C {lab_pin.sym} 640 860 0 0 {name=l333 lab=nim}
C {lab_pin.sym} 680 890 0 1 {name=l334 lab=mx_2}
C {lab_pin.sym} 680 860 0 1 {name=l335 lab=vss}
T {series unit} 600 905 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1020 0 0 {name=MXC l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 990 0 1 {name=l336 lab=mx_2}
C {lab_pin.sym} 640 1020 0 0 {name=l337 lab=nim}
C {lab_pin.sym} 680 1050 0 1 {name=l338 lab=mx_3}
C {lab_pin.sym} 680 1020 0 1 {name=l339 lab=vss}
T {series unit} 600 1065 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1180 0 0 {name=MXD l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1150 0 1 {name=l340 lab=mx_3}
C {lab_pin.sym} 640 1180 0 0 {name=l341 lab=nim}
C {lab_pin.sym} 680 1210 0 1 {name=l342 lab=mx_4}
C {lab_pin.sym} 680 1180 0 1 {name=l343 lab=vss}
T {series unit} 600 1225 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1340 0 0 {name=MXE l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1310 0 1 {name=l344 lab=mx_4}
C {lab_pin.sym} 640 1340 0 0 {name=l345 lab=nim}
C {lab_pin.sym} 680 1370 0 1 {name=l346 lab=mx_5}
C {lab_pin.sym} 680 1340 0 1 {name=l347 lab=vss}
T {series unit} 600 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1500 0 0 {name=MXF l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1470 0 1 {name=l348 lab=mx_5}
C {lab_pin.sym} 640 1500 0 0 {name=l349 lab=nim}
C {lab_pin.sym} 680 1530 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 680 1500 0 1 {name=l351 lab=vss}
T {series unit} 600 1545 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=MQA l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 1 {name=l352 lab=pbal}
C {lab_pin.sym} 900 700 0 0 {name=l353 lab=nim}
C {lab_pin.sym} 940 730 0 1 {name=l354 lab=mq_1}
C {lab_pin.sym} 940 700 0 1 {name=l355 lab=vss}
T {copy of the nim diode, Im/4} 860 745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 860 0 0 {name=MQB l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 830 0 1 {name=l356 lab=mq_1}
C {lab_pin.sym} 900 860 0 0 {name=l357 lab=nim}
C {lab_pin.sym} 940 890 0 1 {name=l358 lab=mq_2}
C {lab_pin.sym} 940 860 0 1 {name=l359 lab=vss}
T {series unit} 860 905 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1020 0 0 {name=MQC l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 990 0 1 {name=l360 lab=mq_2}
C {lab_pin.sym} 900 1020 0 0 {name=l361 lab=nim}
C {lab_pin.sym} 940 1050 0 1 {name=l362 lab=mq_3}
C {lab_pin.sym} 940 1020 0 1 {name=l363 lab=vss}
T {series unit} 860 1065 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1180 0 0 {name=MQD l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1150 0 1 {name=l364 lab=mq_3}
C {lab_pin.sym} 900 1180 0 0 {name=l365 lab=nim}
C {lab_pin.sym} 940 1210 0 1 {name=l366 lab=mq_4}
C {lab_pin.sym} 940 1180 0 1 {name=l367 lab=vss}
T {series unit} 860 1225 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1340 0 0 {name=MQE l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1310 0 1 {name=l368 lab=mq_4}
C {lab_pin.sym} 900 1340 0 0 {name=l369 lab=nim}
C {lab_pin.sym} 940 1370 0 1 {name=l370 lab=mq_5}
C {lab_pin.sym} 940 1340 0 1 {name=l371 lab=vss}
T {series unit} 860 1385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1500 0 0 {name=MQF l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1470 0 1 {name=l372 lab=mq_5}
C {lab_pin.sym} 900 1500 0 0 {name=l373 lab=nim}
C {lab_pin.sym} 940 1530 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 940 1500 0 1 {name=l375 lab=vss}
T {series unit} 860 1545 0 0 0.16 0.16 {}
T {Tail diode, one tail unit} 1260 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 700 0 0 {name=MT l=20u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 730 0 1 {name=l376 lab=bias_tail}
C {lab_pin.sym} 1240 700 0 0 {name=l377 lab=bias_tail}
C {lab_pin.sym} 1280 670 0 1 {name=l378 lab=vdd}
C {lab_pin.sym} 1280 700 0 1 {name=l379 lab=vdd}
T {one OTA tail unit at Im/4} 1200 745 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1520 700 0 0 {name=CT model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l380 lab=vdd}
C {lab_pin.sym} 1520 730 0 1 {name=l381 lab=bias_tail}
T {decap to vdd, one diode unit to slew} 1460 745 0 0 0.16 0.16 {}
T {BAL reference pbal} 400 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1850 0 0 {name=MB l=16u w=5.55u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1880 0 1 {name=l382 lab=pbal}
C {lab_pin.sym} 380 1850 0 0 {name=l383 lab=pbal}
C {lab_pin.sym} 420 1820 0 1 {name=l384 lab=vdd}
C {lab_pin.sym} 420 1850 0 1 {name=l385 lab=vdd}
T {37 fingers of 0.15u/16u, 0.13 V at ff_hot} 340 1895 0 0 0.16 0.16 {}
T {BAL legs, each steered to the down or the up side} 1000 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1850 0 0 {name=MBU l=16u w=4.5u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1880 0 1 {name=l386 lab=fold}
C {lab_pin.sym} 980 1850 0 0 {name=l387 lab=pbal}
C {lab_pin.sym} 1020 1820 0 1 {name=l388 lab=vdd}
C {lab_pin.sym} 1020 1850 0 1 {name=l389 lab=vdd}
T {30 fingers, fixed up share} 940 1895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1850 0 0 {name=MBD l=16u w=4.35u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1880 0 1 {name=l390 lab=xdown}
C {lab_pin.sym} 1240 1850 0 0 {name=l391 lab=pbal}
C {lab_pin.sym} 1280 1820 0 1 {name=l392 lab=vdd}
C {lab_pin.sym} 1280 1850 0 1 {name=l393 lab=vdd}
T {29 fingers, fixed down share} 1200 1895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1850 0 0 {name=MB0 l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1880 0 1 {name=l394 lab=bleg0}
C {lab_pin.sym} 1500 1850 0 0 {name=l395 lab=pbal}
C {lab_pin.sym} 1540 1820 0 1 {name=l396 lab=vdd}
C {lab_pin.sym} 1540 1850 0 1 {name=l397 lab=vdd}
T {1 finger} 1460 1895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2070 0 0 {name=MSD0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2100 0 1 {name=l398 lab=xdown}
C {lab_pin.sym} 1500 2070 0 0 {name=l399 lab=bal0_b}
C {lab_pin.sym} 1540 2040 0 1 {name=l400 lab=bleg0}
C {lab_pin.sym} 1540 2070 0 1 {name=l401 lab=vdd}
T {steer to down, PMOS for headroom} 1460 2115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2290 0 0 {name=MSU0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2320 0 1 {name=l402 lab=fold}
C {lab_pin.sym} 1500 2290 0 0 {name=l403 lab=bal0}
C {lab_pin.sym} 1540 2260 0 1 {name=l404 lab=bleg0}
C {lab_pin.sym} 1540 2290 0 1 {name=l405 lab=vdd}
T {steer to up, PMOS for headroom} 1460 2335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1850 0 0 {name=MB1 l=16u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1880 0 1 {name=l406 lab=bleg1}
C {lab_pin.sym} 1760 1850 0 0 {name=l407 lab=pbal}
C {lab_pin.sym} 1800 1820 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 1800 1850 0 1 {name=l409 lab=vdd}
T {2 fingers} 1720 1895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2070 0 0 {name=MSD1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2100 0 1 {name=l410 lab=xdown}
C {lab_pin.sym} 1760 2070 0 0 {name=l411 lab=bal1_b}
C {lab_pin.sym} 1800 2040 0 1 {name=l412 lab=bleg1}
C {lab_pin.sym} 1800 2070 0 1 {name=l413 lab=vdd}
T {steer to down, PMOS for headroom} 1720 2115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2290 0 0 {name=MSU1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2320 0 1 {name=l414 lab=fold}
C {lab_pin.sym} 1760 2290 0 0 {name=l415 lab=bal1}
C {lab_pin.sym} 1800 2260 0 1 {name=l416 lab=bleg1}
C {lab_pin.sym} 1800 2290 0 1 {name=l417 lab=vdd}
T {steer to up, PMOS for headroom} 1720 2335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1850 0 0 {name=MB2 l=16u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1880 0 1 {name=l418 lab=bleg2}
C {lab_pin.sym} 2020 1850 0 0 {name=l419 lab=pbal}
C {lab_pin.sym} 2060 1820 0 1 {name=l420 lab=vdd}
C {lab_pin.sym} 2060 1850 0 1 {name=l421 lab=vdd}
T {4 fingers} 1980 1895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 2070 0 0 {name=MSD2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 2100 0 1 {name=l422 lab=xdown}
C {lab_pin.sym} 2020 2070 0 0 {name=l423 lab=bal2_b}
C {lab_pin.sym} 2060 2040 0 1 {name=l424 lab=bleg2}
C {lab_pin.sym} 2060 2070 0 1 {name=l425 lab=vdd}
T {steer to down, PMOS for headroom} 1980 2115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 2290 0 0 {name=MSU2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 2320 0 1 {name=l426 lab=fold}
C {lab_pin.sym} 2020 2290 0 0 {name=l427 lab=bal2}
C {lab_pin.sym} 2060 2260 0 1 {name=l428 lab=bleg2}
C {lab_pin.sym} 2060 2290 0 1 {name=l429 lab=vdd}
T {steer to up, PMOS for headroom} 1980 2335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1850 0 0 {name=MB3 l=16u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1880 0 1 {name=l430 lab=bleg3}
C {lab_pin.sym} 2280 1850 0 0 {name=l431 lab=pbal}
C {lab_pin.sym} 2320 1820 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 2320 1850 0 1 {name=l433 lab=vdd}
T {8 fingers} 2240 1895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2070 0 0 {name=MSD3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2100 0 1 {name=l434 lab=xdown}
C {lab_pin.sym} 2280 2070 0 0 {name=l435 lab=bal3_b}
C {lab_pin.sym} 2320 2040 0 1 {name=l436 lab=bleg3}
C {lab_pin.sym} 2320 2070 0 1 {name=l437 lab=vdd}
T {steer to down, PMOS for headroom} 2240 2115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2290 0 0 {name=MSU3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2320 0 1 {name=l438 lab=fold}
C {lab_pin.sym} 2280 2290 0 0 {name=l439 lab=bal3}
C {lab_pin.sym} 2320 2260 0 1 {name=l440 lab=bleg3}
C {lab_pin.sym} 2320 2290 0 1 {name=l441 lab=vdd}
T {steer to up, PMOS for headroom} 2240 2335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1850 0 0 {name=MB4 l=16u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1880 0 1 {name=l442 lab=bleg4}
C {lab_pin.sym} 2540 1850 0 0 {name=l443 lab=pbal}
C {lab_pin.sym} 2580 1820 0 1 {name=l444 lab=vdd}
C {lab_pin.sym} 2580 1850 0 1 {name=l445 lab=vdd}
T {16 fingers} 2500 1895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 2070 0 0 {name=MSD4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 2100 0 1 {name=l446 lab=xdown}
C {lab_pin.sym} 2540 2070 0 0 {name=l447 lab=bal4_b}
C {lab_pin.sym} 2580 2040 0 1 {name=l448 lab=bleg4}
C {lab_pin.sym} 2580 2070 0 1 {name=l449 lab=vdd}
T {steer to down, PMOS for headroom} 2500 2115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 2290 0 0 {name=MSU4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 2320 0 1 {name=l450 lab=fold}
C {lab_pin.sym} 2540 2290 0 0 {name=l451 lab=bal4}
C {lab_pin.sym} 2580 2260 0 1 {name=l452 lab=bleg4}
C {lab_pin.sym} 2580 2290 0 1 {name=l453 lab=vdd}
T {steer to up, PMOS for headroom} 2500 2335 0 0 0.16 0.16 {}
T {Down diode, drain held at half the supply} 400 2590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MD l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l454 lab=xdown}
C {lab_pin.sym} 380 2700 0 0 {name=l455 lab=bias_down}
C {lab_pin.sym} 420 2730 0 1 {name=l456 lab=vss}
C {lab_pin.sym} 420 2700 0 1 {name=l457 lab=vss}
T {down unit, carries Idown/4} 340 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2700 0 0 {name=MATA l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2730 0 1 {name=l458 lab=mat_1}
C {lab_pin.sym} 640 2700 0 0 {name=l459 lab=bias_tail}
C {lab_pin.sym} 680 2670 0 1 {name=l460 lab=vdd}
C {lab_pin.sym} 680 2700 0 1 {name=l461 lab=vdd}
T {two tail units in series, Im/8} 600 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2920 0 0 {name=MATB l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2950 0 1 {name=l462 lab=amp_tail}
C {lab_pin.sym} 640 2920 0 0 {name=l463 lab=bias_tail}
C {lab_pin.sym} 680 2890 0 1 {name=l464 lab=mat_1}
C {lab_pin.sym} 680 2920 0 1 {name=l465 lab=vdd}
T {series unit} 600 2965 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2700 0 0 {name=MA1 l=1u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2730 0 1 {name=l466 lab=amp_mirror}
C {lab_pin.sym} 900 2700 0 0 {name=l467 lab=xdown}
C {lab_pin.sym} 940 2670 0 1 {name=l468 lab=amp_tail}
C {lab_pin.sym} 940 2700 0 1 {name=l469 lab=amp_tail}
T {straight half of the input, 2.7u of 4u; 4u keeps tail headroom at ss_cold} 860 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2700 0 0 {name=MA2 l=1u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2730 0 1 {name=l470 lab=bias_down}
C {lab_pin.sym} 1160 2700 0 0 {name=l471 lab=half_vdd}
C {lab_pin.sym} 1200 2670 0 1 {name=l472 lab=amp_tail}
C {lab_pin.sym} 1200 2700 0 1 {name=l473 lab=amp_tail}
T {straight half of the reference input, 2.7u of 4u} 1120 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2920 0 0 {name=MALA l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2890 0 1 {name=l474 lab=amp_mirror}
C {lab_pin.sym} 900 2920 0 0 {name=l475 lab=amp_mirror}
C {lab_pin.sym} 940 2950 0 1 {name=l476 lab=mal_1}
C {lab_pin.sym} 940 2920 0 1 {name=l477 lab=vss}
T {load at the density of MD, so amp_mirror sits near bias_down} 860 2965 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3140 0 0 {name=MALB l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3110 0 1 {name=l478 lab=mal_1}
C {lab_pin.sym} 900 3140 0 0 {name=l479 lab=amp_mirror}
C {lab_pin.sym} 940 3170 0 1 {name=l480 lab=mal_2}
C {lab_pin.sym} 940 3140 0 1 {name=l481 lab=vss}
T {series unit} 860 3185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3360 0 0 {name=MALC l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3330 0 1 {name=l482 lab=mal_2}
C {lab_pin.sym} 900 3360 0 0 {name=l483 lab=amp_mirror}
C {lab_pin.sym} 940 3390 0 1 {name=l484 lab=vss}
C {lab_pin.sym} 940 3360 0 1 {name=l485 lab=vss}
T {series unit} 860 3405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2920 0 0 {name=MAOA l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2890 0 1 {name=l486 lab=bias_down}
C {lab_pin.sym} 1160 2920 0 0 {name=l487 lab=amp_mirror}
C {lab_pin.sym} 1200 2950 0 1 {name=l488 lab=mao_1}
C {lab_pin.sym} 1200 2920 0 1 {name=l489 lab=vss}
T {output side of the load} 1120 2965 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3140 0 0 {name=MAOB l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 3110 0 1 {name=l490 lab=mao_1}
C {lab_pin.sym} 1160 3140 0 0 {name=l491 lab=amp_mirror}
C {lab_pin.sym} 1200 3170 0 1 {name=l492 lab=mao_2}
C {lab_pin.sym} 1200 3140 0 1 {name=l493 lab=vss}
T {series unit} 1120 3185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3360 0 0 {name=MAOC l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 3330 0 1 {name=l494 lab=mao_2}
C {lab_pin.sym} 1160 3360 0 0 {name=l495 lab=amp_mirror}
C {lab_pin.sym} 1200 3390 0 1 {name=l496 lab=vss}
C {lab_pin.sym} 1200 3360 0 1 {name=l497 lab=vss}
T {series unit} 1120 3405 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2700 0 0 {name=CDC model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2670 0 1 {name=l498 lab=xdown}
C {lab_pin.sym} 1700 2730 0 1 {name=l499 lab=bias_down}
T {Miller across MD, 16u: damping against slew after the start-up pulse} 1640 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2700 0 0 {name=MDK l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2730 0 1 {name=l500 lab=bias_down}
C {lab_pin.sym} 1420 2700 0 0 {name=l501 lab=start_b}
C {lab_pin.sym} 1460 2670 0 1 {name=l502 lab=xdown}
C {lab_pin.sym} 1460 2700 0 1 {name=l503 lab=xdown}
T {makes MD a diode during the start-up pulse, PMOS for no leakage when off} 1380 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2920 0 0 {name=MA1X l=1u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2950 0 1 {name=l630 lab=bias_down}
C {lab_pin.sym} 1420 2920 0 0 {name=l631 lab=xdown}
C {lab_pin.sym} 1460 2890 0 1 {name=l632 lab=amp_tail}
C {lab_pin.sym} 1460 2920 0 1 {name=l633 lab=amp_tail}
T {crossed half, 1.3u: pair gm 0.35 of a plain pair's at the same current} 1380 2965 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2920 0 0 {name=MA2X l=1u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2950 0 1 {name=l634 lab=amp_mirror}
C {lab_pin.sym} 1680 2920 0 0 {name=l635 lab=half_vdd}
C {lab_pin.sym} 1720 2890 0 1 {name=l636 lab=amp_tail}
C {lab_pin.sym} 1720 2920 0 1 {name=l637 lab=amp_tail}
T {crossed half on half_vdd, keeps both mirror sides at Itail/2} 1640 2965 0 0 0.16 0.16 {}
T {Half-supply divider} 2100 2590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2700 0 0 {name=MH1A l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2730 0 1 {name=l506 lab=mh_1}
C {lab_pin.sym} 2080 2700 0 0 {name=l507 lab=half_vdd}
C {lab_pin.sym} 2120 2670 0 1 {name=l508 lab=vdd}
C {lab_pin.sym} 2120 2700 0 1 {name=l509 lab=vdd}
T {upper diode, own well at its source} 2040 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2920 0 0 {name=MH1B l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2950 0 1 {name=l510 lab=half_vdd}
C {lab_pin.sym} 2080 2920 0 0 {name=l511 lab=half_vdd}
C {lab_pin.sym} 2120 2890 0 1 {name=l512 lab=mh_1}
C {lab_pin.sym} 2120 2920 0 1 {name=l513 lab=vdd}
T {upper diode, series half} 2040 2965 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3140 0 0 {name=MH2A l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l514 lab=mh_2}
C {lab_pin.sym} 2080 3140 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 2120 3110 0 1 {name=l516 lab=half_vdd}
C {lab_pin.sym} 2120 3140 0 1 {name=l517 lab=half_vdd}
T {lower diode, own well at its source} 2040 3185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3360 0 0 {name=MH2B l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3390 0 1 {name=l518 lab=vss}
C {lab_pin.sym} 2080 3360 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 2120 3330 0 1 {name=l520 lab=mh_2}
C {lab_pin.sym} 2120 3360 0 1 {name=l521 lab=half_vdd}
T {lower diode, series half} 2040 3405 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2360 2700 0 0 {name=CH1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2360 2670 0 1 {name=l522 lab=vdd}
C {lab_pin.sym} 2360 2730 0 1 {name=l523 lab=half_vdd}
T {holds half_vdd at start-up} 2300 2745 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2360 2920 0 0 {name=CH2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2360 2890 0 1 {name=l524 lab=half_vdd}
C {lab_pin.sym} 2360 2950 0 1 {name=l525 lab=vss}
T {holds half_vdd at start-up} 2300 2965 0 0 0.16 0.16 {}
T {Fold diode and its copy into the up diode} 400 3700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3810 0 0 {name=MFA l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3780 0 1 {name=l526 lab=fold}
C {lab_pin.sym} 380 3810 0 0 {name=l527 lab=fold}
C {lab_pin.sym} 420 3840 0 1 {name=l528 lab=mf_1}
C {lab_pin.sym} 420 3810 0 1 {name=l529 lab=vss}
T {three in series, 0.19 V at ff_hot} 340 3855 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3970 0 0 {name=MFB l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3940 0 1 {name=l530 lab=mf_1}
C {lab_pin.sym} 380 3970 0 0 {name=l531 lab=fold}
C {lab_pin.sym} 420 4000 0 1 {name=l532 lab=mf_2}
C {lab_pin.sym} 420 3970 0 1 {name=l533 lab=vss}
T {series unit} 340 4015 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4130 0 0 {name=MFC l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4100 0 1 {name=l534 lab=mf_2}
C {lab_pin.sym} 380 4130 0 0 {name=l535 lab=fold}
C {lab_pin.sym} 420 4160 0 1 {name=l536 lab=vss}
C {lab_pin.sym} 420 4130 0 1 {name=l537 lab=vss}
T {series unit} 340 4175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3810 0 0 {name=MMA l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3780 0 1 {name=l538 lab=bias_up}
C {lab_pin.sym} 640 3810 0 0 {name=l539 lab=fold}
C {lab_pin.sym} 680 3840 0 1 {name=l540 lab=mm_1}
C {lab_pin.sym} 680 3810 0 1 {name=l541 lab=vss}
T {copy of the fold diode, Iup/4} 600 3855 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3970 0 0 {name=MMB l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3940 0 1 {name=l542 lab=mm_1}
C {lab_pin.sym} 640 3970 0 0 {name=l543 lab=fold}
C {lab_pin.sym} 680 4000 0 1 {name=l544 lab=mm_2}
C {lab_pin.sym} 680 3970 0 1 {name=l545 lab=vss}
T {series unit} 600 4015 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4130 0 0 {name=MMC l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4100 0 1 {name=l546 lab=mm_2}
C {lab_pin.sym} 640 4130 0 0 {name=l547 lab=fold}
C {lab_pin.sym} 680 4160 0 1 {name=l548 lab=vss}
C {lab_pin.sym} 680 4130 0 1 {name=l549 lab=vss}
T {series unit} 600 4175 0 0 0.16 0.16 {}
T {Up diode, 4 up units} 1260 3700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3810 0 0 {name=MU0A l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3840 0 1 {name=l550 lab=umid}
C {lab_pin.sym} 1240 3810 0 0 {name=l551 lab=bias_up}
C {lab_pin.sym} 1280 3780 0 1 {name=l552 lab=vdd}
C {lab_pin.sym} 1280 3810 0 1 {name=l553 lab=vdd}
T {up units, 2 series x 2 parallel} 1200 3855 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4030 0 0 {name=MU0B l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4060 0 1 {name=l554 lab=bias_up}
C {lab_pin.sym} 1240 4030 0 0 {name=l555 lab=bias_up}
C {lab_pin.sym} 1280 4000 0 1 {name=l556 lab=umid}
C {lab_pin.sym} 1280 4030 0 1 {name=l557 lab=vdd}
T {up unit, lower row} 1200 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3810 0 0 {name=MU1A l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3840 0 1 {name=l558 lab=umid}
C {lab_pin.sym} 1500 3810 0 0 {name=l559 lab=bias_up}
C {lab_pin.sym} 1540 3780 0 1 {name=l560 lab=vdd}
C {lab_pin.sym} 1540 3810 0 1 {name=l561 lab=vdd}
T {up units, 2 series x 2 parallel} 1460 3855 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 4030 0 0 {name=MU1B l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 4060 0 1 {name=l562 lab=bias_up}
C {lab_pin.sym} 1500 4030 0 0 {name=l563 lab=bias_up}
C {lab_pin.sym} 1540 4000 0 1 {name=l564 lab=umid}
C {lab_pin.sym} 1540 4030 0 1 {name=l565 lab=vdd}
T {up unit, lower row} 1460 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1780 3810 0 0 {name=CU model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 3780 0 1 {name=l566 lab=vdd}
C {lab_pin.sym} 1780 3840 0 1 {name=l567 lab=bias_up}
T {decap to vdd, sized down for start-up} 1720 3855 0 0 0.16 0.16 {}
T {Start-up pulse, every kick is off once start has fallen to vss} 400 4880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 4990 0 0 {name=CST model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 4960 0 1 {name=l568 lab=vdd}
C {lab_pin.sym} 400 5020 0 1 {name=l569 lab=start}
T {sets the pulse with MZ} 340 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4990 0 0 {name=MZA l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4960 0 1 {name=l570 lab=start}
C {lab_pin.sym} 640 4990 0 0 {name=l571 lab=iref}
C {lab_pin.sym} 680 5020 0 1 {name=l572 lab=mz_1}
C {lab_pin.sym} 680 4990 0 1 {name=l573 lab=vss}
T {about 0.4 iref discharges start} 600 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5210 0 0 {name=MZB l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 5180 0 1 {name=l574 lab=mz_1}
C {lab_pin.sym} 640 5210 0 0 {name=l575 lab=iref}
C {lab_pin.sym} 680 5240 0 1 {name=l576 lab=mz_2}
C {lab_pin.sym} 680 5210 0 1 {name=l577 lab=vss}
T {series unit} 600 5255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5430 0 0 {name=MZC l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 5400 0 1 {name=l578 lab=mz_2}
C {lab_pin.sym} 640 5430 0 0 {name=l579 lab=iref}
C {lab_pin.sym} 680 5460 0 1 {name=l580 lab=mz_3}
C {lab_pin.sym} 680 5430 0 1 {name=l581 lab=vss}
T {series unit} 600 5475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5650 0 0 {name=MZD l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 5620 0 1 {name=l582 lab=mz_3}
C {lab_pin.sym} 640 5650 0 0 {name=l583 lab=iref}
C {lab_pin.sym} 680 5680 0 1 {name=l584 lab=vss}
C {lab_pin.sym} 680 5650 0 1 {name=l585 lab=vss}
T {series unit} 600 5695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 4990 0 0 {name=MZP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 5020 0 1 {name=l586 lab=start_b}
C {lab_pin.sym} 900 4990 0 0 {name=l587 lab=start}
C {lab_pin.sym} 940 4960 0 1 {name=l588 lab=vdd}
C {lab_pin.sym} 940 4990 0 1 {name=l589 lab=vdd}
T {inverter, start_b at vdd in normal operation} 860 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 5210 0 0 {name=MZNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 5180 0 1 {name=l590 lab=start_b}
C {lab_pin.sym} 900 5210 0 0 {name=l591 lab=start}
C {lab_pin.sym} 940 5240 0 1 {name=l592 lab=mzn_1}
C {lab_pin.sym} 940 5210 0 1 {name=l593 lab=vss}
T {short stack, low off leakage} 860 5255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 5430 0 0 {name=MZNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 5400 0 1 {name=l594 lab=mzn_1}
C {lab_pin.sym} 900 5430 0 0 {name=l595 lab=start}
C {lab_pin.sym} 940 5460 0 1 {name=l596 lab=vss}
C {lab_pin.sym} 940 5430 0 1 {name=l597 lab=vss}
T {series unit} 860 5475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 4990 0 0 {name=MZRA l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 4960 0 1 {name=l598 lab=vdd}
C {lab_pin.sym} 1160 4990 0 0 {name=l599 lab=start}
C {lab_pin.sym} 1200 5020 0 1 {name=l600 lab=mzr_1}
C {lab_pin.sym} 1200 4990 0 1 {name=l601 lab=vss}
T {precharges the iref pad, Vgs below -0.15 V when off} 1120 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 5210 0 0 {name=MZRB l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 5180 0 1 {name=l602 lab=mzr_1}
C {lab_pin.sym} 1160 5210 0 0 {name=l603 lab=start}
C {lab_pin.sym} 1200 5240 0 1 {name=l604 lab=iref}
C {lab_pin.sym} 1200 5210 0 1 {name=l605 lab=vss}
T {series unit} 1120 5255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 4990 0 0 {name=MK0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 5020 0 1 {name=l606 lab=vss}
C {lab_pin.sym} 1420 4990 0 0 {name=l607 lab=start_b}
C {lab_pin.sym} 1460 4960 0 1 {name=l608 lab=pref}
C {lab_pin.sym} 1460 4990 0 1 {name=l609 lab=pref}
T {pulls pref down, bulk on the line for a low threshold} 1380 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4990 0 0 {name=MK1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 5020 0 1 {name=l610 lab=vss}
C {lab_pin.sym} 1680 4990 0 0 {name=l611 lab=start_b}
C {lab_pin.sym} 1720 4960 0 1 {name=l612 lab=pbal}
C {lab_pin.sym} 1720 4990 0 1 {name=l613 lab=pbal}
T {pulls pbal down, bulk on the line for a low threshold} 1640 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 4990 0 0 {name=MK2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 5020 0 1 {name=l614 lab=vss}
C {lab_pin.sym} 1940 4990 0 0 {name=l615 lab=start_b}
C {lab_pin.sym} 1980 4960 0 1 {name=l616 lab=bias_tail}
C {lab_pin.sym} 1980 4990 0 1 {name=l617 lab=bias_tail}
T {pulls bias_tail down, bulk on the line for a low threshold} 1900 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 4990 0 0 {name=MK3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 5020 0 1 {name=l618 lab=vss}
C {lab_pin.sym} 2200 4990 0 0 {name=l619 lab=start_b}
C {lab_pin.sym} 2240 4960 0 1 {name=l620 lab=bias_up}
C {lab_pin.sym} 2240 4990 0 1 {name=l621 lab=bias_up}
T {pulls bias_up down, bulk on the line for a low threshold} 2160 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 4990 0 0 {name=MKN0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 5020 0 1 {name=l622 lab=nim}
C {lab_pin.sym} 2460 4990 0 0 {name=l623 lab=start_b}
C {lab_pin.sym} 2500 4960 0 1 {name=l624 lab=vdd}
C {lab_pin.sym} 2500 4990 0 1 {name=l625 lab=vdd}
T {pulls nim up, narrow and long to limit the kick} 2420 5035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 4990 0 0 {name=MKN1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 5020 0 1 {name=l626 lab=fold}
C {lab_pin.sym} 2720 4990 0 0 {name=l627 lab=start_b}
C {lab_pin.sym} 2760 4960 0 1 {name=l628 lab=vdd}
C {lab_pin.sym} 2760 4990 0 1 {name=l629 lab=vdd}
T {pulls fold up, narrow and long to limit the kick} 2680 5035 0 0 0.16 0.16 {}
