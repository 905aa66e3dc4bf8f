* asdm_bias block bench
*============================================================================
* bias.sp  asdm_bias currents, trim steps and drift
*============================================================================

.include benches/bias_fixture.spice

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
.endc

.end
