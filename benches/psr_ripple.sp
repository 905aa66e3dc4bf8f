ASDM psr_ripple: duty shift for 20 mVpp, 1 MHz square supply ripple
* ============================================================================
* psr_ripple.sp  supply ripple rejection with the slope of the same run
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vsup     vdd       rip  pwl(0 {vdd} 140u {vdd} 140.001u {vdd-10m})
vrip     rip       0    pulse(0 20m 140u 1n 1n 499n 1u)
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

* ripple from 140 us, centred on the supply, 1 ns edges
* The record ends at the rising edge of y that closes the last cycle of
* the window after the onset.
alter @vid_src[dc] = 0
stop when time > 140u
tran 0.1u 600u 0 0.1u
repeat 7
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
