* asdm_osc hysteresis step testbench
* ============================================================================
* osc_step.sp  step of p at each kick of C3, drawn core
* ============================================================================

.param tper=20u periods=10

* ----------------------------------------------------------------------------
* Supply and bias mirrors
* ----------------------------------------------------------------------------
vsup     vdd       0          {vdd}

iup      bias_up   0          3.05n
xmbu     bias_up   bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
cup      bias_up   vdd        1p

idown    vdd       bias_down  3.05n
xmbd     bias_down bias_down  0    0    sg13_lv_nmos w=0.3u l=40u ng=1 m=1
cdown    bias_down 0          1p

* ----------------------------------------------------------------------------
* Core and load
* ----------------------------------------------------------------------------
xdut     vdd 0 p bias_up bias_down y asdm_osc
xbuf     ybuf y vdd 0 sg13g2_buf_1
cy       y    0   20f

* Start on the limit cycle, near the end of a charge ramp
.ic v(p)={0.46*vdd} v(xdut.kick)=0 v(xdut.a1)={vdd} v(xdut.a2)=0
+   v(xdut.a3)={vdd} v(xdut.yb)={vdd} v(y)=0

.tran 0.05u {periods*tper}
.save v(p) v(y) v(vdd) v(xdut.kick)

.control
run

* ----------------------------------------------------------------------------
* Kick edges
* ----------------------------------------------------------------------------
* Edges 1 and 2 are left to settle.  Edges 3 to 6, two periods, are
* measured, each fitted between its neighbours, so the record must hold
* seven edges.
let vsupply = -1
meas tran vsupply avg v(vdd) from=0 to=1u > /dev/null
let vhalf = vsupply/2
let first = 2
let kicks = 4
let needed = first + kicks + 1
let edge = vector(needed)
let count = 0
while count < needed
  let number = count + 1
  let found = -1
  meas tran found when v(xdut.kick)=$&vhalf cross=$&number > /dev/null
  let edge[count] = found
  let count = count + 1
end
let edges_ok = vsupply gt 0 and edge[needed - 1] gt 0

if edges_ok

* ----------------------------------------------------------------------------
* Ramp fits on either side of each edge
* ----------------------------------------------------------------------------
* Each side is fitted over 10% to 40% of its half period.  The mean of p over
* each half of that window lies on the ramp at the half's midpoint, so two
* means give the fitted line with no sampling of single points.
let rise_sum = 0
let fall_sum = 0
let rise_count = 0
let fall_count = 0
let slope_up_sum = 0
let slope_down_sum = 0
let kick_number = first
while kick_number < first + kicks
  let before = edge[kick_number] - edge[kick_number - 1]
  let after = edge[kick_number + 1] - edge[kick_number]
  let t1 = edge[kick_number] - 0.40*before
  let t2 = edge[kick_number] - 0.25*before
  let t3 = edge[kick_number] - 0.10*before
  let t4 = edge[kick_number] + 0.10*after
  let t5 = edge[kick_number] + 0.25*after
  let t6 = edge[kick_number] + 0.40*after
  meas tran mean1 avg v(p) from=$&t1 to=$&t2 > /dev/null
  meas tran mean2 avg v(p) from=$&t2 to=$&t3 > /dev/null
  meas tran mean3 avg v(p) from=$&t4 to=$&t5 > /dev/null
  meas tran mean4 avg v(p) from=$&t5 to=$&t6 > /dev/null
  let slope_before = (mean2 - mean1)/(0.15*before)
  let slope_after = (mean4 - mean3)/(0.15*after)
  let line_before = mean2 + slope_before*(0.175*before)
  let line_after = mean3 - slope_after*(0.175*after)
  let step = (line_after - line_before)/vsupply
  if step > 0
    let rise_sum = rise_sum + step
    let rise_count = rise_count + 1
    let slope_up_sum = slope_up_sum + slope_before
    let slope_down_sum = slope_down_sum - slope_after
  else
    let fall_sum = fall_sum - step
    let fall_count = fall_count + 1
    let slope_down_sum = slope_down_sum - slope_before
    let slope_up_sum = slope_up_sum + slope_after
  end
  let kick_number = kick_number + 1
end

* ----------------------------------------------------------------------------
* Duty against the ramp currents
* ----------------------------------------------------------------------------
* The ramp slopes are the currents into p over the same total capacitance,
* so their ratio is Iup/(Iup + Idown) with no probe inside the core.
let y_rise = -1
let y_fall = -1
let y_next = -1
meas tran y_rise when v(y)=$&vhalf rise=2 > /dev/null
meas tran y_fall when v(y)=$&vhalf fall=1 td=$&y_rise > /dev/null
meas tran y_next when v(y)=$&vhalf rise=1 td=$&y_fall > /dev/null
let duty = (y_fall - y_rise)/(y_next - y_rise)
let duty_expected = slope_up_sum/(slope_up_sum + slope_down_sum)
let duty_error = duty - duty_expected

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
if rise_count eq kicks/2 and fall_count eq kicks/2
let step_rise_ratio = rise_sum/rise_count
let step_fall_ratio = fall_sum/fall_count
let step_ratio = (rise_sum + fall_sum)/(rise_count + fall_count)
let period_us = 1e6*(edge[first + kicks] - edge[first])/(kicks/2)
echo "step_ratio = $&step_ratio"
echo "step_rise_ratio = $&step_rise_ratio"
echo "step_fall_ratio = $&step_fall_ratio"
echo "period_us = $&period_us"
echo "duty = $&duty"
echo "duty_expected = $&duty_expected"
echo "duty_error = $&duty_error"
end

end
.endc

.end
