* asdm_ota transconductance bandwidth testbench
* ============================================================================
* ota_ac.sp  -3 dB frequency of Gm, output held at mid supply
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and tail bias
* ----------------------------------------------------------------------------
* The tail line is made as the bias block makes it: a copy of its diode,
* fed 2.5 nA by a sink, decoupled to vdd by its 4 um by 4 um MIM capacitor.
vsup    vdd        0          {vdd}
vgnd    vss        0          0

xmt     bias_tail  bias_tail  vdd  vdd  sg13_lv_pmos w=5u l=20u ng=1 m=1
xct     vdd        bias_tail  cap_cmim w=4u l=4u m=1
iref    bias_tail  0          2.5n

* ----------------------------------------------------------------------------
* Inputs, 0.1 V common mode through 100 kOhm
* ----------------------------------------------------------------------------
vcm     cm         0          0.1
vdiff   dif        0          dc 0 ac 1
einp    inp_src    cm         dif  0   0.5
einn    inn_src    cm         dif  0  -0.5
rinp    inp_src    inp        100k
rinn    inn_src    inn        100k

* ----------------------------------------------------------------------------
* Output held at the trip point
* ----------------------------------------------------------------------------
vout    out        0          {vdd/2}
hsense  isense     0          vout  1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    vdd vss inp inn out bias_tail asdm_ota

.control
save v(isense)
ac dec 40 1 10meg

* ----------------------------------------------------------------------------
* Gm and its corner
* ----------------------------------------------------------------------------
* The first point, at 1 Hz, stands for the low-frequency Gm.  f3db starts
* negative, so a corner that is never crossed prints no figure.
let gm      = vm(isense)
let gm_ns   = gm[0]*1e9
let level   = gm[0]/sqrt(2)
let f3db    = -1
meas ac f3db when vm(isense)=$&level fall=1 > /dev/null
let f3db_khz = f3db/1e3
print gm_ns
if f3db gt 0
  print f3db_khz
end
.endc

.end
