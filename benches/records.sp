ASDM records: one-cycle records against four-cycle records
* ============================================================================
* records.sp  DC records of five rising edges
* ============================================================================

.param freq_code=6 bal_code=16

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vsup     vdd       0    {vdd}
vload    vdd_load  0    {vdd}
vid_src  vid       0    dc 0

.include benches/fixture.spice

* Each record starts as the records of the other decks do and runs on to
* its fifth rising edge, so it holds their one cycle and four whole cycles.
.ic v(xdut.p)=0.27

.control
save v(y) v(vid) v(vdd)
set wr_singlescale
set wr_vecnames

* input at -10 mV
alter @vid_src[dc] = -0.01
stop when v(y) < 0.15
tran 0.1u 400u 0 0.1u
repeat 5
  delete all
  stop when v(y) > 0.45
  resume
  delete all
  stop when v(y) < 0.15
  resume
end
delete all
stop when v(y) > 0.45
resume
delete all
wrdata wave_1_neg.txt v(y) v(vid) v(vdd)
destroy all

* input at 0
alter @vid_src[dc] = 0
stop when v(y) < 0.15
tran 0.1u 400u 0 0.1u
repeat 5
  delete all
  stop when v(y) > 0.45
  resume
  delete all
  stop when v(y) < 0.15
  resume
end
delete all
stop when v(y) > 0.45
resume
delete all
wrdata wave_2_zero.txt v(y) v(vid) v(vdd)
destroy all

* input at +10 mV
alter @vid_src[dc] = 0.01
stop when v(y) < 0.15
tran 0.1u 400u 0 0.1u
repeat 5
  delete all
  stop when v(y) > 0.45
  resume
  delete all
  stop when v(y) < 0.15
  resume
end
delete all
stop when v(y) > 0.45
resume
delete all
wrdata wave_3_pos.txt v(y) v(vid) v(vdd)
destroy all
.endc
.end
