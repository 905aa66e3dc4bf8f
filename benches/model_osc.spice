* ============================================================================
* model_osc.spice  oscillator core on bench mirrors, for the model's fit
* ============================================================================
* Expects the parameter vdd.  The unit currents are set by altering iup and
* idown, the level of the unit copies by altering vunit.

* ----------------------------------------------------------------------------
* Supply and bias lines
* ----------------------------------------------------------------------------
vsup     vdd       0          {vdd}
vosc     vdd       vdd_osc    0

iup      bias_up   0          3n
xmbu     bias_up   bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
cup      bias_up   vdd        1p

idown    vdd       bias_down  3n
xmbd     bias_down bias_down  0    0    sg13_lv_nmos w=0.3u l=40u ng=1 m=1
cdown    bias_down 0          1p

* ----------------------------------------------------------------------------
* Oscillator and load
* ----------------------------------------------------------------------------
xdut     vdd_osc 0 p bias_up bias_down y asdm_osc
xbuf     ybuf y vdd 0 sg13g2_buf_1
cy       y    0   20f

* ----------------------------------------------------------------------------
* Trip point reference
* ----------------------------------------------------------------------------
* A copy with its sources off and p forced gives the static trip point
* from a DC sweep of vpref, read where its y crosses vdd/2.
xref     vdd 0 pref vdd 0 yref asdm_osc
vpref    pref 0 dc {0.5*vdd}

* ----------------------------------------------------------------------------
* Unit copies, drains at the trip point once it is known
* ----------------------------------------------------------------------------
vunit    unit      0          dc {0.5*vdd}
vcopyup  dcopyup   unit       0
vcopydn  unit      dcopydn    0
xcopyup  dcopyup   bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xcopydn  dcopydn   bias_down  0    0    sg13_lv_nmos w=0.3u l=40u ng=1 m=1

* Start on the limit cycle, near the end of a charge ramp
.ic v(p)={0.46*vdd} v(xdut.kick)=0 v(y)=0
