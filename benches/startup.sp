ASDM startup: supply ramp over 10 us to the third rising edge of y
* ============================================================================
* startup.sp  start-up of the macro from a dead supply
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vsup     vdd       0    pwl(0 0 10u {vdd})
vload    vdd_load  0    pwl(0 0 10u {vdd})
vid_src  vid       0    dc 0

.include benches/fixture.spice


.control
save v(y) v(vid) v(vdd)
set wr_singlescale
set wr_vecnames

* every node starts at 0 V, so no state is forced on the loop
tran 0.1u 400u uic
wrdata wave_1_zero.txt v(y) v(vid) v(vdd)
.endc
.end
