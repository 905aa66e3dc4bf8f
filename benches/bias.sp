* asdm_bias block bench
*============================================================================
* bias.sp  asdm_bias currents, trim steps, drift and start-up
*============================================================================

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
xtail1 dtail1 bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xtail2 dtailr bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xtail3 dtailr bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xtail4 dtailr bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xtail5 dtailr bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xtail6 dtailr bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xtail7 dtailr bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xtail8 dtailr bias_tail vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1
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

.options method=gear reltol=1e-4

.control
* ----------------------------------------------------------------------------
* Operating point at FREQ 6, BAL 16
* ----------------------------------------------------------------------------
op
set main_plot = $curplot
let supply      = v(vdd)
let tail_nom    = -1e9*i(vtail1)
let up_nom      = -1e9*i(vup)
let down_nom    = -1e9*i(vdown)
let im_na             = 4*tail_nom
let iup_na            = up_nom
let idown_na          = down_nom
let iref_pin_na       = 1e9*i(vpin)
let im_over_iref      = im_na/iref_pin_na
let ic_over_im        = (up_nom + down_nom)/im_na
let ic_over_iref      = (up_nom + down_nom)/iref_pin_na
let iup_over_idown    = up_nom/down_nom
let supply_current_na = 1e9*i(vblk)

* diode voltages and drain offsets of the mirrors in mV, copies minus diode
let four_ut_mv    = 1000*v(four_ut)
let vgs_ref_mv    = 1000*v(iref)
let vsg_pref_mv   = 1000*(supply - v(xbias.pref))
let vgs_nim_mv    = 1000*v(xbias.nim)
let vsg_pbal_mv   = 1000*(supply - v(xbias.pbal))
let vgs_fold_mv   = 1000*v(xbias.fold)
let vgs_down_mv   = 1000*v(bias_down)
let vsg_up_mv     = 1000*(supply - v(bias_up))
let vsg_tail_mv   = 1000*(supply - v(bias_tail))
let drain_ref_mv  = 1000*(v(xbias.pref) - v(iref))
let drain_pref_mv = 1000*(v(xbias.nim) - v(xbias.pref))
let drain_nim_mv  = 1000*((v(bias_tail) + v(xbias.pbal))/2 - v(xbias.nim))
let drain_pbal_mv = 1000*((v(xbias.fold) + v(xbias.xdown))/2 - v(xbias.pbal))
let drain_fold_mv = 1000*(v(bias_up) - v(xbias.fold))
let drain_down_mv = 1000*(v(ddown) - v(xbias.xdown))
let drain_up_mv   = 1000*(v(dup) - v(bias_up))
let drain_tail_mv = 1000*(v(dtail1) - v(bias_tail))
let half_vdd_mv   = 1000*v(xbias.half_vdd)
let start_mv      = 1000*v(xbias.start)

* ----------------------------------------------------------------------------
* BAL sweep at FREQ 6, one operating point a code
* ----------------------------------------------------------------------------
let bal_up   = vector(32)
let bal_down = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vbal4_code dc = $&bit4
  alter vbal3_code dc = $&bit3
  alter vbal2_code dc = $&bit2
  alter vbal1_code dc = $&bit1
  alter vbal0_code dc = $&bit0
  op
  let point = -1e9*i(vup)
  set up_point = "$&point"
  let point = -1e9*i(vdown)
  set down_point = "$&point"
  destroy $curplot
  setplot $main_plot
  let bal_up[code]   = $up_point
  let bal_down[code] = $down_point
  let code = code + 1
end
alter vbal4_code dc = 1
alter vbal3_code dc = 0
alter vbal2_code dc = 0
alter vbal1_code dc = 0
alter vbal0_code dc = 0
let bal_diff = bal_down - bal_up
let bal_sum  = bal_down + bal_up
let bal_step = bal_diff[1,31] - bal_diff[0,30]
let iup_bal0_na        = bal_up[0]
let idown_bal0_na      = bal_down[0]
let iup_bal31_na       = bal_up[31]
let idown_bal31_na     = bal_down[31]
let bal_lsb_na         = (bal_diff[31] - bal_diff[0])/31
let bal_min_step_na    = vecmin(bal_step)
let bal_max_step_na    = vecmax(bal_step)
let bal16_diff_na      = bal_diff[16]
let bal_sum_spread_pct = 100*(vecmax(bal_sum) - vecmin(bal_sum))/mean(bal_sum)

* ----------------------------------------------------------------------------
* FREQ sweep at BAL 16
* ----------------------------------------------------------------------------
let freq_im   = vector(16)
let freq_up   = vector(16)
let freq_down = vector(16)
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vfreq3_code dc = $&bit3
  alter vfreq2_code dc = $&bit2
  alter vfreq1_code dc = $&bit1
  alter vfreq0_code dc = $&bit0
  op
  let point = -4e9*i(vtail1)
  set im_point = "$&point"
  let point = -1e9*i(vup)
  set up_point = "$&point"
  let point = -1e9*i(vdown)
  set down_point = "$&point"
  destroy $curplot
  setplot $main_plot
  let freq_im[code]   = $im_point
  let freq_up[code]   = $up_point
  let freq_down[code] = $down_point
  let code = code + 1
end
alter vfreq3_code dc = 0
alter vfreq2_code dc = 1
alter vfreq1_code dc = 1
alter vfreq0_code dc = 0
let freq_step = freq_im[1,15] - freq_im[0,14]
let im_freq0_na       = freq_im[0]
let iup_freq0_na      = freq_up[0]
let idown_freq0_na    = freq_down[0]
let im_freq15_na      = freq_im[15]
let iup_freq15_na     = freq_up[15]
let idown_freq15_na   = freq_down[15]
let freq_step_pct     = 100*(freq_im[15] - freq_im[0])/15/freq_im[6]
let freq_min_step_pct = 100*vecmin(freq_step)/freq_im[6]
let freq_max_step_pct = 100*vecmax(freq_step)/freq_im[6]

* ----------------------------------------------------------------------------
* Start-up from a dead supply, last time outside 1% of the operating point
* ----------------------------------------------------------------------------
set tail_op = "$&tail_nom"
set up_op   = "$&up_nom"
set down_op = "$&down_nom"
save i(vtail1) i(vup) i(vdown)
tran 1u 400u uic
linearize i(vtail1) i(vup) i(vdown)
let tail = -1e9*i(vtail1)
let up   = -1e9*i(vup)
let down = -1e9*i(vdown)
let out_tail = abs(tail - $tail_op) gt 0.01*$tail_op
let out_up   = abs(up - $up_op) gt 0.01*$up_op
let out_down = abs(down - $down_op) gt 0.01*$down_op
let settle_tail = 1e6*vecmax(time*out_tail)
let settle_up   = 1e6*vecmax(time*out_up)
let settle_down = 1e6*vecmax(time*out_down)
let settle_all  = max(settle_tail, max(settle_up, settle_down))
set settle_tail = "$&settle_tail"
set settle_up   = "$&settle_up"
set settle_down = "$&settle_down"
set settle_all  = "$&settle_all"

* ----------------------------------------------------------------------------
* Operating point at 27 C for the drift
* ----------------------------------------------------------------------------
option temp=27
save all
op
let ic_over_im_27   = (-i(vup) - i(vdown))/(-4*i(vtail1))
let ic_over_iref_27 = (-i(vup) - i(vdown))/i(vpin)
set ic_over_im_cool   = "$&ic_over_im_27"
set ic_over_iref_cool = "$&ic_over_iref_27"

setplot $main_plot
let startup_us     = $settle_all
let settle_tail_us = $settle_tail
let settle_up_us   = $settle_up
let settle_down_us = $settle_down
let ic_over_im_27  = $ic_over_im_cool
let ic_drift_pct   = 100*(ic_over_im/ic_over_im_27 - 1)
let ic_over_iref_drift_pct = 100*(ic_over_iref/$ic_over_iref_cool - 1)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
print im_na
print iup_na
print idown_na
print iref_pin_na
print im_over_iref
print ic_over_im
print ic_over_iref
print iup_over_idown
print ic_over_im_27
print ic_drift_pct
print ic_over_iref_drift_pct
print four_ut_mv
print vgs_ref_mv
print vsg_pref_mv
print vgs_nim_mv
print vsg_pbal_mv
print vgs_fold_mv
print vgs_down_mv
print vsg_up_mv
print vsg_tail_mv
print drain_ref_mv
print drain_pref_mv
print drain_nim_mv
print drain_pbal_mv
print drain_fold_mv
print drain_down_mv
print drain_up_mv
print drain_tail_mv
print half_vdd_mv
print start_mv
print im_freq0_na
print iup_freq0_na
print idown_freq0_na
print im_freq15_na
print iup_freq15_na
print idown_freq15_na
print iup_bal0_na
print idown_bal0_na
print iup_bal31_na
print idown_bal31_na
print bal_lsb_na
print bal_min_step_na
print bal_max_step_na
print bal16_diff_na
print bal_sum_spread_pct
print freq_step_pct
print freq_min_step_pct
print freq_max_step_pct
print supply_current_na
print startup_us
print settle_tail_us
print settle_up_us
print settle_down_us
.endc

.end
