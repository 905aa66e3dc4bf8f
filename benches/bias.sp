* asdm_bias block bench
*============================================================================
* bias.sp  asdm_bias currents, trim steps and start-up
*============================================================================

* supply and block ammeter
vsup  vdd   0      pwl(0 0 10u {vdd})
vblk  vdd   vddb   0
vss   vss   0      0

* reference current
iref  vdd   nref   10n
rref  vdd   nref   1g
vpin  nref  iref   0

* code levels, 0 or 1 times vdd, through 1 kOhm
vfreq3_code  freq3_code  0  pwl(0u 0 4300u 0 4301u 1)
bfreq3  freq3_drive  0  v = v(freq3_code)*v(vdd)
rfreq3  freq3_drive  freq3  1k
vfreq2_code  freq2_code  0  pwl(0u 1 3500u 1 3501u 0 3900u 0 3901u 1 4300u 1 4301u 0 4700u 0 4701u 1)
bfreq2  freq2_drive  0  v = v(freq2_code)*v(vdd)
rfreq2  freq2_drive  freq2  1k
vfreq1_code  freq1_code  0  pwl(0u 1 3500u 1 3501u 0 3700u 0 3701u 1 3900u 1 3901u 0 4100u 0 4101u 1 4300u 1 4301u 0 4500u 0 4501u 1 4700u 1 4701u 0 4900u 0 4901u 1)
bfreq1  freq1_drive  0  v = v(freq1_code)*v(vdd)
rfreq1  freq1_drive  freq1  1k
vfreq0_code  freq0_code  0  pwl(0u 0 3600u 0 3601u 1 3700u 1 3701u 0 3800u 0 3801u 1 3900u 1 3901u 0 4000u 0 4001u 1 4100u 1 4101u 0 4200u 0 4201u 1 4300u 1 4301u 0 4400u 0 4401u 1 4500u 1 4501u 0 4600u 0 4601u 1 4700u 1 4701u 0 4800u 0 4801u 1 4900u 1 4901u 0 5000u 0 5001u 1)
bfreq0  freq0_drive  0  v = v(freq0_code)*v(vdd)
rfreq0  freq0_drive  freq0  1k
vbal4_code  bal4_code  0  pwl(0u 1 300u 1 301u 0 1900u 0 1901u 1)
bbal4  bal4_drive  0  v = v(bal4_code)*v(vdd)
rbal4  bal4_drive  bal4  1k
vbal3_code  bal3_code  0  pwl(0u 0 1100u 0 1101u 1 1900u 1 1901u 0 2700u 0 2701u 1 3500u 1 3501u 0)
bbal3  bal3_drive  0  v = v(bal3_code)*v(vdd)
rbal3  bal3_drive  bal3  1k
vbal2_code  bal2_code  0  pwl(0u 0 700u 0 701u 1 1100u 1 1101u 0 1500u 0 1501u 1 1900u 1 1901u 0 2300u 0 2301u 1 2700u 1 2701u 0 3100u 0 3101u 1 3500u 1 3501u 0)
bbal2  bal2_drive  0  v = v(bal2_code)*v(vdd)
rbal2  bal2_drive  bal2  1k
vbal1_code  bal1_code  0  pwl(0u 0 500u 0 501u 1 700u 1 701u 0 900u 0 901u 1 1100u 1 1101u 0 1300u 0 1301u 1 1500u 1 1501u 0 1700u 0 1701u 1 1900u 1 1901u 0 2100u 0 2101u 1 2300u 1 2301u 0 2500u 0 2501u 1 2700u 1 2701u 0 2900u 0 2901u 1 3100u 1 3101u 0 3300u 0 3301u 1 3500u 1 3501u 0)
bbal1  bal1_drive  0  v = v(bal1_code)*v(vdd)
rbal1  bal1_drive  bal1  1k
vbal0_code  bal0_code  0  pwl(0u 0 400u 0 401u 1 500u 1 501u 0 600u 0 601u 1 700u 1 701u 0 800u 0 801u 1 900u 1 901u 0 1000u 0 1001u 1 1100u 1 1101u 0 1200u 0 1201u 1 1300u 1 1301u 0 1400u 0 1401u 1 1500u 1 1501u 0 1600u 0 1601u 1 1700u 1 1701u 0 1800u 0 1801u 1 1900u 1 1901u 0 2000u 0 2001u 1 2100u 1 2101u 0 2200u 0 2201u 1 2300u 1 2301u 0 2400u 0 2401u 1 2500u 1 2501u 0 2600u 0 2601u 1 2700u 1 2701u 0 2800u 0 2801u 1 2900u 1 2901u 0 3000u 0 3001u 1 3100u 1 3101u 0 3200u 0 3201u 1 3300u 1 3301u 0 3400u 0 3401u 1 3500u 1 3501u 0)
bbal0  bal0_drive  0  v = v(bal0_code)*v(vdd)
rbal0  bal0_drive  bal0  1k

* device under test
xbias vddb vss iref freq3 freq2 freq1 freq0 bal4 bal3 bal2 bal1 bal0
+     bias_tail bias_up bias_down asdm_bias

* consumers with drains held at 0.3 V
vdrain drain 0 0.3
vtail1 drain dtail1 0
vtailr drain dtailr 0
vup    drain dup    0
vdown  ddown drain  0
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

.options method=gear reltol=1e-4

.control
save i(vblk) i(vpin) i(vtail1) i(vup) i(vdown) v(bias_tail) v(bias_up) v(bias_down)
tran 1u 5100u uic
linearize i(vblk) i(vpin) i(vtail1) i(vup) i(vdown)

* currents in nA
let tail  = -1e9*i(vtail1)
let up    = -1e9*i(vup)
let down  = -1e9*i(vdown)
let block = 1e9*i(vblk)
let pin   = 1e9*i(vpin)

* nominal code at the end of the start-up span
let last = 299
let first = last - 9
let tail_nom = mean(tail[first,last])
let up_nom   = mean(up[first,last])
let down_nom = mean(down[first,last])
let im_na                = 4*tail_nom
let iup_na               = up_nom
let idown_na             = down_nom
let iref_pin_na          = mean(pin[first,last])
let im_over_iref         = im_na/iref_pin_na
let ic_over_im           = (up_nom + down_nom)/im_na
let ic_over_iref         = (up_nom + down_nom)/iref_pin_na
let supply_current_na    = mean(block[first,last])

* start-up, last time outside 1 percent of the settled value
let span = time[0,last]
let out_tail = abs(tail[0,last] - tail_nom) gt 0.01*tail_nom
let out_up   = abs(up[0,last] - up_nom) gt 0.01*up_nom
let out_down = abs(down[0,last] - down_nom) gt 0.01*down_nom
let settle_tail_us = 1e6*vecmax(span*out_tail)
let settle_up_us = 1e6*vecmax(span*out_up)
let settle_down_us = 1e6*vecmax(span*out_down)
let settle = vecmax(span*out_tail)
let settle = max(settle, vecmax(span*out_up))
let settle = max(settle, vecmax(span*out_down))
let startup_us = 1e6*settle

* BAL sweep at FREQ 6
let bal_up   = vector(32)
let bal_down = vector(32)
let code = 0
while code < 32
  let last = 300 + 100*(code + 1) - 1
  let first = last - 9
  let bal_up[code]   = mean(up[first,last])
  let bal_down[code] = mean(down[first,last])
  let code = code + 1
end
let bal_diff = bal_down - bal_up
let bal_sum  = bal_down + bal_up
let bal_step = bal_diff[1,31] - bal_diff[0,30]
let iup_bal0_na       = bal_up[0]
let idown_bal0_na     = bal_down[0]
let iup_bal31_na      = bal_up[31]
let idown_bal31_na    = bal_down[31]
let bal_lsb_na        = (bal_diff[31] - bal_diff[0])/31
let bal_min_step_na   = vecmin(bal_step)
let bal_max_step_na   = vecmax(bal_step)
let bal16_diff_na     = bal_diff[16]
let bal_sum_spread_pct = 100*(vecmax(bal_sum) - vecmin(bal_sum))/mean(bal_sum)

* FREQ sweep at BAL 16
let freq_im   = vector(16)
let freq_up   = vector(16)
let freq_down = vector(16)
let code = 0
while code < 16
  let last = 300 + 100*(code + 33) - 1
  let first = last - 9
  let freq_im[code]   = 4*mean(tail[first,last])
  let freq_up[code]   = mean(up[first,last])
  let freq_down[code] = mean(down[first,last])
  let code = code + 1
end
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

* figures
print im_na
print iup_na
print idown_na
print iref_pin_na
print im_over_iref
print ic_over_im
print ic_over_iref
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
