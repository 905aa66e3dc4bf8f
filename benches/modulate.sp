ASDM modulate: duty at DC inputs of -10, 0 and +10 mV
* ============================================================================
* modulate.sp  whole macro at three DC inputs
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vsup     vdd       0    {vdd}
vload    vdd_load  0    {vdd}
vid_src  vid       0    dc 0

.include benches/fixture.spice

* Every record starts from its own operating point beside the trip point
* and ends at the second rising edge of y, one whole cycle after the first.
* The stop levels bracket vdd/2 at every supply of the range.
.ic v(xdut.p)=0.27

.control
save v(y) v(vid) v(vdd)
set wr_singlescale
set wr_vecnames

* input at -10 mV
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

* input at 0
alter @vid_src[dc] = 0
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
wrdata wave_2_zero.txt v(y) v(vid) v(vdd)
destroy all

* input at +10 mV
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
wrdata wave_3_pos.txt v(y) v(vid) v(vdd)
destroy all
.endc
.end
