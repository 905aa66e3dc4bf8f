* asdm_bias BAL step bench
*============================================================================
* bias_step.sp  Idown after a BAL step from 16 to 24, drawn block
*============================================================================

.param tstep=400u tedge=10n

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vsup  vdd   0      dc {vdd} pwl(0 0 10u {vdd})
vss   vss   0      0

iref  vdd   iref   10n
rref  vdd   iref   1g

* ----------------------------------------------------------------------------
* Codes through 1 kOhm, FREQ 6, BAL 16 stepping to 24
* ----------------------------------------------------------------------------
* Only bal3 moves, so the step is the loop's own and not a glitch of
* several switches.  A code of one follows the supply ramp.
vstep  step_code  0  pwl(0 0 {tstep} 0 {tstep + tedge} 1)
bfreq3  freq3_drive  0  v = 0
bfreq2  freq2_drive  0  v = v(vdd)
bfreq1  freq1_drive  0  v = v(vdd)
bfreq0  freq0_drive  0  v = 0
bbal4   bal4_drive   0  v = v(vdd)
bbal3   bal3_drive   0  v = v(step_code)*v(vdd)
bbal2   bal2_drive   0  v = 0
bbal1   bal1_drive   0  v = 0
bbal0   bal0_drive   0  v = 0
rfreq3  freq3_drive  freq3  1k
rfreq2  freq2_drive  freq2  1k
rfreq1  freq1_drive  freq1  1k
rfreq0  freq0_drive  freq0  1k
rbal4   bal4_drive   bal4   1k
rbal3   bal3_drive   bal3   1k
rbal2   bal2_drive   bal2   1k
rbal1   bal1_drive   bal1   1k
rbal0   bal0_drive   bal0   1k

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
xbias vdd vss iref freq3 freq2 freq1 freq0 bal4 bal3 bal2 bal1 bal0
+     bias_tail bias_up bias_down asdm_bias

* ----------------------------------------------------------------------------
* Loads of the macro
* ----------------------------------------------------------------------------
* The oscillator's four charge and four discharge units held at vdd/2,
* near the trip point, and the OTA's eight tail units at 0.3 V.  Each sense
* source reads its current positive.
vtrip        trip    0       {vdd/2}
vsense_up    dup     trip    0
vsense_down  trip    ddown   0
vdrain       dtail   0       0.3
xup1   dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup2   dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup3   dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup4   dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xdown1 ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown2 ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown3 ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown4 ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xtail1 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail2 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail3 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail4 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail5 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail6 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail7 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xtail8 dtail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1

.options method=gear reltol=1e-4

.control
* ----------------------------------------------------------------------------
* Start from a dead supply, step at 400 us, stop 200 us later
* ----------------------------------------------------------------------------
save i(vsense_up) i(vsense_down) v(bias_down) v(xbias.xdown)
tran 0.1u 600u 0 0.5u uic
linearize i(vsense_up) i(vsense_down) v(bias_down) v(xbias.xdown)
let idown = 1e9*i(vsense_down)
let iup   = 1e9*i(vsense_up)
let difference = idown - iup

* ----------------------------------------------------------------------------
* Levels before the step and at the end
* ----------------------------------------------------------------------------
* The linearized record holds a point every 0.1 us, so the windows are
* index ranges: 380 to 400 us before the step, 580 to 600 us at the end.
let before = mean(idown[3800,4000])
let after = mean(idown[5800,6000])
let difference_before = mean(difference[3800,4000])
let difference_after = mean(difference[5800,6000])
let drift = vecmax(idown[5600,6000]) - vecmin(idown[5600,6000])

* ----------------------------------------------------------------------------
* Overshoot and settling
* ----------------------------------------------------------------------------
* The step raises Idown.  Settling is the last time after the step at which
* Idown - Iup lies further than half a BAL LSB (0.27 nA) from its end value.
let peak = vecmax(idown[4000,6000])
let rise = after - before
let overshoot_pct = 100*(peak - after)/rise
let outside = abs(difference - difference_after) gt 0.27
let settle_us = 1e6*(vecmax(time*outside) - 400e-6)
let idown_before_na = before
let idown_after_na = after
let idown_step_na = rise
let difference_step_na = difference_after - difference_before
let idown_drift_na = drift
let bias_down_mv = 1000*v(bias_down)[6000]
let xdown_mv = 1000*v(xbias.xdown)[6000]

print overshoot_pct
print settle_us
print idown_before_na
print idown_after_na
print idown_step_na
print difference_step_na
print idown_drift_na
print bias_down_mv
print xdown_mv
wrdata bias_step.txt idown iup v(bias_down) v(xbias.xdown)
.endc

.end
