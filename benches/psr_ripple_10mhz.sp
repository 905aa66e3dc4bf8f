ASDM psr_ripple_10mhz: duty shift for 20 mVpp, 10 MHz square supply ripple
* ============================================================================
* psr_ripple_10mhz.sp  10 MHz supply ripple rejection
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vsup     vdd       rip  pwl(0 {vdd} 160u {vdd} 160.001u {vdd-10m})
vrip     rip       0    pulse(0 20m 160u 1n 1n 49n 100n)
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

* ripple from 160 us, centred on the supply, 1 ns edges
alter @vid_src[dc] = 0
tran 0.1u 400u
wrdata wave_3_zero.txt v(y) v(vid) v(vdd)
destroy all
.endc
.end
