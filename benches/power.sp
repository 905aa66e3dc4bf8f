ASDM power: supply power at zero input, reference current included
* ============================================================================
* power.sp  supply power of the macro at zero input
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vsup     vdd       0    {vdd}
vload    vdd_load  0    {vdd}
vid_src  vid       0    dc 0

.include benches/fixture.spice

* every record starts from its own operating point, beside the trip point
.ic v(xdut.p)=0.27


.control
save v(y) v(vid) v(vdd) i(vsup)
set wr_singlescale
set wr_vecnames

alter @vid_src[dc] = 0
tran 0.1u 220u
wrdata wave_1_zero.txt v(y) v(vid) v(vdd) i(vsup)
destroy all
.endc
.end
