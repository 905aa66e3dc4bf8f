ASDM waveform: p, C3 bottom plate, y and the source drains at zero input
* ============================================================================
* waveform.sp  node waveforms of the macro for the datasheet
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vsup     vdd       0    {vdd}
vload    vdd_load  0    {vdd}
vid_src  vid       0    dc 0

.include benches/fixture.spice

* start beside the trip point of the first inverter, on the limit cycle
.ic v(xdut.p)=0.27

.control
save v(y) v(vid) v(vdd) v(xdut.p) v(xdut.xosc.kick) v(xdut.xosc.nu) v(xdut.xosc.nd)
set wr_singlescale
set wr_vecnames
tran 0.1u 80u
wrdata waveform.txt v(xdut.p) v(xdut.xosc.kick) v(y) v(xdut.xosc.nu) v(xdut.xosc.nd)
.endc
.end
