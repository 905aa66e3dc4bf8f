* asdm_bias start-up bench
*============================================================================
* bias_startup.sp  asdm_bias settling from a dead supply
*============================================================================

.include benches/bias_fixture.spice

.options method=gear reltol=1e-4

.control
* ----------------------------------------------------------------------------
* Operating point at FREQ 6, BAL 16
* ----------------------------------------------------------------------------
op
let tail_nom = -1e9*i(vtail1)
let up_nom   = -1e9*i(vup)
let down_nom = -1e9*i(vdown)

* ----------------------------------------------------------------------------
* Start-up from a dead supply, last time outside 1% of the operating point
* ----------------------------------------------------------------------------
set tail_op = "$&tail_nom"
set up_op   = "$&up_nom"
set down_op = "$&down_nom"
save i(vtail1) i(vup) i(vdown)
tran 1u 400u uic
linearize i(vtail1) i(vup) i(vdown)
let tail = -1e9*i(vtail1)
let up   = -1e9*i(vup)
let down = -1e9*i(vdown)
let out_tail = abs(tail - $tail_op) gt 0.01*$tail_op
let out_up   = abs(up - $up_op) gt 0.01*$up_op
let out_down = abs(down - $down_op) gt 0.01*$down_op
let settle_tail = 1e6*vecmax(time*out_tail)
let settle_up   = 1e6*vecmax(time*out_up)
let settle_down = 1e6*vecmax(time*out_down)
let settle_all  = max(settle_tail, max(settle_up, settle_down))
set settle_tail = "$&settle_tail"
set settle_up   = "$&settle_up"
set settle_down = "$&settle_down"
set settle_all  = "$&settle_all"

let startup_us     = $settle_all
let settle_tail_us = $settle_tail
let settle_up_us   = $settle_up
let settle_down_us = $settle_down
print startup_us
print settle_tail_us
print settle_up_us
print settle_down_us
.endc

.end
