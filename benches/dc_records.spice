* ============================================================================
* dc_records.spice  whole macro records at DC inputs
* ============================================================================
* The deck sets freq_code and bal_code, and the control variable levels
* to the DC inputs it records.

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
.param p_start=0.27
.ic v(xdut.p)={p_start}

.control
save v(y) v(vid) v(vdd) v(xdut.p)
set wr_singlescale
set wr_vecnames
* whole cycles a record holds after its first edge (make records sets 5)
let rises = 1

* start level
* A first record at zero input moves p_start to 15% of a charge phase
* before the trip point, as the trim's sessions do.  From 0.27 V the cycle
* after the first edge read up to 0.0018 off at ff_hot (design notes 4.9).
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
* meas prints its result as name = value, which the sign-off would read as
* a figure of the deck, so its output is discarded.
let half = 0.5 * v(vdd)[0]
let t_fall = -1
let t_rise = -1
let p_level = -1
meas tran t_fall when v(y)=$&half fall=last > /dev/null
meas tran t_rise when v(y)=$&half rise=last > /dev/null
let t_start = t_rise - 0.15 * (t_rise - t_fall)
meas tran p_level find v(xdut.p) at=$&t_start > /dev/null
if p_level <= 0
  echo "dc records: no start level for p, no record written"
  quit 1
end
echo "start level of p $&p_level V"
alterparam p_start = $&p_level
reset
destroy all

* one record a level
let index = 0
foreach level $levels
  let index = index + 1
  set tag = "$&index"
  alter @vid_src[dc] = $level
  stop when v(y) < 0.15
  tran 0.1u 200u 0 0.1u
  repeat $&rises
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
  wrdata wave_{$tag}.txt v(y) v(vid) v(vdd)
  destroy all
end
.endc
