ASDM psr_step: duty shift for a supply step from 0.55 V to 0.65 V and back
* ============================================================================
* psr_step.sp  supply step rejection with the slope of the same run
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* The step spans the whole supply range at every corner.
vsup     vdd       0    pwl(0 0.55 300u 0.55 300.001u 0.65 600u 0.65 600.001u 0.55)
vload    vdd_load  0    {vdd}
vid_src  vid       0    dc 0

.include benches/fixture.spice

* Every record starts from its own operating point beside the trip point.
* A DC record ends at the second rising edge of y, one whole cycle after
* the first, and its stop levels bracket vdd/2 at every supply of the range.
.ic v(xdut.p)=0.27

.control
save v(y) v(vid) v(vdd)
set wr_singlescale
set wr_vecnames

* slope at -10 mV
alter @vid_src[dc] = -0.01
stop when v(y) < 0.15
tran 0.1u 200u 0 0.1u
delete all
stop when v(y) > 0.45
resume
delete all
stop when v(y) < 0.15
resume
delete all
stop when v(y) > 0.45
resume
delete all
wrdata wave_1_neg.txt v(y) v(vid) v(vdd)
destroy all

* slope at +10 mV
alter @vid_src[dc] = 0.01
stop when v(y) < 0.15
tran 0.1u 200u 0 0.1u
delete all
stop when v(y) > 0.45
resume
delete all
stop when v(y) < 0.15
resume
delete all
stop when v(y) > 0.45
resume
delete all
wrdata wave_2_pos.txt v(y) v(vid) v(vdd)
destroy all

* steps at 300 us and 600 us, 1 ns edges
* The record ends at the rising edge of y that closes the last cycle of
* the window after the second step.
alter @vid_src[dc] = 0
stop when time > 600.001u
tran 0.1u 960u 0 0.1u
repeat 11
  delete all
  stop when v(y) < 0.15
  resume
  delete all
  stop when v(y) > 0.45
  resume
end
delete all
wrdata wave_3_zero.txt v(y) v(vid) v(vdd)
destroy all
.endc
.end
