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

* every record starts from its own operating point, beside the trip point
.ic v(xdut.p)=0.27


.control
save v(y) v(vid) v(vdd)
set wr_singlescale
set wr_vecnames

* slope at -10 mV
alter @vid_src[dc] = -0.01
tran 0.1u 160u
wrdata wave_1_neg.txt v(y) v(vid) v(vdd)
destroy all

* slope at +10 mV
alter @vid_src[dc] = 0.01
tran 0.1u 160u
wrdata wave_2_pos.txt v(y) v(vid) v(vdd)
destroy all

* steps at 300 us and 600 us, 1 ns edges
alter @vid_src[dc] = 0
tran 0.1u 960u
wrdata wave_3_zero.txt v(y) v(vid) v(vdd)
destroy all
.endc
.end
