* ============================================================================
* bias_fixture.spice  asdm_bias with its reference, codes and consumers
* ============================================================================

* supply and block ammeter
vsup  vdd   0      dc {vdd} pwl(0 0 10u {vdd})
vblk  vdd   vddb   0
vss   vss   0      0

* reference current
iref  vdd   nref   10n
rref  vdd   nref   1g
vpin  nref  iref   0

* code levels, 0 or 1 times vdd, through 1 kOhm, FREQ 6 and BAL 16
vfreq3_code  freq3_code  0  dc 0
vfreq2_code  freq2_code  0  dc 1
vfreq1_code  freq1_code  0  dc 1
vfreq0_code  freq0_code  0  dc 0
vbal4_code   bal4_code   0  dc 1
vbal3_code   bal3_code   0  dc 0
vbal2_code   bal2_code   0  dc 0
vbal1_code   bal1_code   0  dc 0
vbal0_code   bal0_code   0  dc 0
bfreq3  freq3_drive  0  v = v(freq3_code)*v(vdd)
bfreq2  freq2_drive  0  v = v(freq2_code)*v(vdd)
bfreq1  freq1_drive  0  v = v(freq1_code)*v(vdd)
bfreq0  freq0_drive  0  v = v(freq0_code)*v(vdd)
bbal4   bal4_drive   0  v = v(bal4_code)*v(vdd)
bbal3   bal3_drive   0  v = v(bal3_code)*v(vdd)
bbal2   bal2_drive   0  v = v(bal2_code)*v(vdd)
bbal1   bal1_drive   0  v = v(bal1_code)*v(vdd)
bbal0   bal0_drive   0  v = v(bal0_code)*v(vdd)
rfreq3  freq3_drive  freq3  1k
rfreq2  freq2_drive  freq2  1k
rfreq1  freq1_drive  freq1  1k
rfreq0  freq0_drive  freq0  1k
rbal4   bal4_drive   bal4   1k
rbal3   bal3_drive   bal3   1k
rbal2   bal2_drive   bal2   1k
rbal1   bal1_drive   bal1   1k
rbal0   bal0_drive   bal0   1k

* device under test
xbias vddb vss iref freq3 freq2 freq1 freq0 bal4 bal3 bal2 bal1 bal0
+     bias_tail bias_up bias_down asdm_bias

* consumers, tails at 0.3 V and oscillator units at vdd/2, near the trip point
vdrain drain 0 0.3
vtail1 drain dtail1 0
vtailr drain dtailr 0
vtrip  trip  0 {vdd/2}
vup    trip  dup    0
vdown  ddown trip   0
xtail1 dtail1 bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail2 dtailr bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail3 dtailr bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail4 dtailr bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail5 dtailr bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail6 dtailr bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail7 dtailr bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail8 dtailr bias_tail vdd vdd sg13_lv_pmos w=5u l=20u ng=1 m=1
xup1   dup bias_up vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup2   dup bias_up vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup3   dup bias_up vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup4   dup bias_up vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xdown1 ddown bias_down vss vss sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown2 ddown bias_down vss vss sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown3 ddown bias_down vss vss sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown4 ddown bias_down vss vss sg13_lv_nmos w=0.3u l=40u ng=1 m=1

* four thermal voltages at the run's temperature
bfour four_ut 0 v = 4*1.380649e-23*(temper + 273.15)/1.602176634e-19
