* asdm_osc block testbench
* ============================================================================
* osc_devices.sp  oscillator block testbench with device currents
* ============================================================================

.param tper=20u periods=6
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias lines
* ----------------------------------------------------------------------------
vsup     vdd       0          {vdd}
vosc     vdd       vdd_osc    0

iup      bias_up   0          3.05n
xmbu     bias_up   bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
cup      bias_up   vdd        1p

idown    vdd       bias_down  3.05n
xmbd     bias_down bias_down  0    0    sg13_lv_nmos w=0.3u l=40u ng=1 m=1
cdown    bias_down 0          1p

* ----------------------------------------------------------------------------
* Oscillator and load
* ----------------------------------------------------------------------------
xdut     vdd_osc 0 p bias_up bias_down y asdm_osc
xbuf     ybuf y vdd 0 sg13g2_buf_1
cy       y    0   20f

* Trip point reference
* A second copy with p forced by a slow ramp gives the static trip point of
* the first stage, so tau can be taken from the crossing of that level.
xref     vdd 0 pref bias_up bias_down yref asdm_osc
vref     pref 0 pwl(0 {0.4*vdd} {periods*tper} {0.6*vdd})

* Start on the limit cycle, near the end of a charge ramp
.ic v(p)={0.46*vdd} v(xdut.kick)=0 v(xdut.a1)={vdd} v(xdut.a2)=0
+   v(xdut.a3)={vdd} v(xdut.yb)={vdd} v(y)=0

.tran 0.1u {periods*tper}
.save v(p) v(y) v(vdd) v(pref) v(xref.a1) i(vosc)
+     @n.xdut.xmp1.nsg13_lv_pmos[ids] @n.xdut.xmu1.nsg13_lv_pmos[ids]
+     @n.xdut.xmd1.nsg13_lv_nmos[ids] @n.xref.xmp1.nsg13_lv_pmos[ids]

.control
run

* Every measure target starts at -1, so one that fails is caught below and
* no figure built on it is printed.
let vsupply = -1
let trip = -1
let itrip_ref = -1
let fall1 = -1
let rise2 = -1
let fall2 = -1
let rise3 = -1
let fall3 = -1
let rise4 = -1

* ----------------------------------------------------------------------------
* Levels and edges
* ----------------------------------------------------------------------------
meas tran vsupply avg v(vdd) from=0 to=1u > /dev/null
let vhalf = vsupply/2
meas tran trip find v(pref) when v(xref.a1)=$&vhalf cross=1 > /dev/null
let iref_first = abs(@n.xref.xmp1.nsg13_lv_pmos[ids])
meas tran itrip_ref find iref_first when v(xref.a1)=$&vhalf cross=1 > /dev/null
meas tran fall1 when v(y)=$&vhalf fall=1 > /dev/null
meas tran rise2 when v(y)=$&vhalf rise=2 > /dev/null
meas tran fall2 when v(y)=$&vhalf fall=2 > /dev/null
meas tran rise3 when v(y)=$&vhalf rise=3 > /dev/null
meas tran fall3 when v(y)=$&vhalf fall=3 > /dev/null
meas tran rise4 when v(y)=$&vhalf rise=4 > /dev/null
let edges_ok = vsupply gt 0 and trip gt 0 and fall1 gt 0 and rise4 gt 0

if edges_ok

* ----------------------------------------------------------------------------
* Period and duty over two periods after one settling period
* ----------------------------------------------------------------------------
let period = (rise4 - rise2)/2
let freq_khz = 1e-3/period
let duty = (fall2 - rise2 + fall3 - rise3)/(rise4 - rise2)

* ----------------------------------------------------------------------------
* Loop delay
* ----------------------------------------------------------------------------
* Each search for the slow crossing of p starts halfway through the phase, so
* the jump of p at the previous edge is never taken for it.
let cross_up2 = -1
let cross_up3 = -1
let cross_down2 = -1
let cross_down3 = -1
let start_up2 = (fall1 + rise2)/2
let start_up3 = (fall2 + rise3)/2
let start_down2 = (rise2 + fall2)/2
let start_down3 = (rise3 + fall3)/2
meas tran cross_up2 when v(p)=$&trip rise=1 td=$&start_up2 > /dev/null
meas tran cross_up3 when v(p)=$&trip rise=1 td=$&start_up3 > /dev/null
meas tran cross_down2 when v(p)=$&trip fall=1 td=$&start_down2 > /dev/null
meas tran cross_down3 when v(p)=$&trip fall=1 td=$&start_down3 > /dev/null
let cross_ok = cross_up2 gt 0 and cross_up3 gt 0 and cross_down2 gt 0 and cross_down3 gt 0
let tau_up_ns = 1e9*(rise2 - cross_up2 + rise3 - cross_up3)/2
let tau_down_ns = 1e9*(fall2 - cross_down2 + fall3 - cross_down3)/2
let loop_delay_pct = 100*2*(tau_up_ns + tau_down_ns)*1e-9/period
let trip_offset_mv = 1e3*(trip - vhalf)

* ----------------------------------------------------------------------------
* Currents and swing
* ----------------------------------------------------------------------------
let ifirst = abs(@n.xdut.xmp1.nsg13_lv_pmos[ids])
let iunit_up = abs(@n.xdut.xmu1.nsg13_lv_pmos[ids])
let iunit_down = abs(@n.xdut.xmd1.nsg13_lv_nmos[ids])
meas tran ifirst_avg avg ifirst from=$&rise2 to=$&rise4 > /dev/null
meas tran isupply_avg avg i(vosc) from=$&rise2 to=$&rise4 > /dev/null
meas tran p_min_v min v(p) from=$&rise2 to=$&rise4 > /dev/null
meas tran p_max_v max v(p) from=$&rise2 to=$&rise4 > /dev/null
meas tran iup_avg avg iunit_up from=$&fall2 to=$&rise3 > /dev/null
meas tran idown_avg avg iunit_down from=$&rise2 to=$&fall2 > /dev/null
let duty_expected = iup_avg/(iup_avg + idown_avg)
let iup_over_idown = iup_avg/idown_avg
let ic_na = 4e9*iup_avg
let inv1_current_na = 1e9*ifirst_avg
let supply_current_na = 1e9*isupply_avg

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
echo "freq_khz = $&freq_khz"
echo "duty = $&duty"
echo "duty_expected = $&duty_expected"
if cross_ok
echo "tau_up_ns = $&tau_up_ns"
echo "tau_down_ns = $&tau_down_ns"
echo "loop_delay_pct = $&loop_delay_pct"
end
echo "trip_v = $&trip"
echo "trip_offset_mv = $&trip_offset_mv"
echo "ic_na = $&ic_na"
echo "iup_over_idown = $&iup_over_idown"
if itrip_ref gt 0
let inv1_trip_na = 1e9*itrip_ref
let inv1_trip_over_ic = inv1_trip_na/ic_na
echo "inv1_trip_na = $&inv1_trip_na"
echo "inv1_trip_over_ic = $&inv1_trip_over_ic"
end
echo "inv1_current_na = $&inv1_current_na"
echo "supply_current_na = $&supply_current_na"
echo "p_min_v = $&p_min_v"
echo "p_max_v = $&p_max_v"

* distance from p to the nearer rail
let p_margin_v = vsupply - p_max_v
if p_min_v lt p_margin_v
let p_margin_v = p_min_v
end
echo "p_margin_v = $&p_margin_v"

end
.endc

.end
