* asdm_bias trim code bench
*============================================================================
* bias_codes.sp  asdm_bias currents over every BAL and FREQ code
*============================================================================

.include benches/bias_fixture.spice

.options method=gear reltol=1e-4

.control
op
set main_plot = $curplot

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
.endc

.end
