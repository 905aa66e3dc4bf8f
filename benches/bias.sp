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
print supply_current_na
.endc

.end
