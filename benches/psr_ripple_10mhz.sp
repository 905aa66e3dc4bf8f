ASDM psr_ripple_10mhz: duty shift for 20 mVpp, 10 MHz square supply ripple
* ============================================================================
* psr_ripple_10mhz.sp  10 MHz supply ripple rejection
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* The ripple starts at 100 us, so that the cycle before it is the third
* or later.  The first cycles after the operating point ring, and at 50 us
* the cycle before the onset was the first at ff_hot (design notes 4.9).
vsup     vdd       rip  pwl(0 {vdd} 100u {vdd} 100.001u {vdd-10m})
vrip     rip       0    pulse(0 20m 100u 1n 1n 49n 100n)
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

* ripple from 100 us, centred on the supply, 1 ns edges
* The record ends at the rising edge of y that closes the last cycle of
* the window after the onset.
alter @vid_src[dc] = 0
stop when time > 100u
tran 0.1u 600u 0 0.1u
repeat 2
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
