* asdm_ota block testbench
* ============================================================================
* ota.sp  block testbench of the weak-inversion OTA
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and tail bias
* ----------------------------------------------------------------------------
* The reference diode runs from its own source so that vsup carries the OTA
* current alone.
vsup    vdd        0          {vdd}
vref    vddr       0          {vdd}
vgnd    vss        0          0

xmref   bias_tail  bias_tail  vddr  vddr  sg13_lv_pmos w=5u l=20u ng=1 m=1
iref    bias_tail  0          2.5n
cdec    bias_tail  vddr       1p

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* vdiff sets the DC and AC differential input. vphase drives a 10 mV peak sine
* through bsine, swept over one period in phase, for the third harmonic.
vcm     cm         0          0.1
vdiff   dif        0          dc 0 ac 1
vphase  phase      0          0
bsine   drive      dif        v = 0.01*sin(v(phase))
einp    inp_src    cm         drive  0   0.5
einn    inn_src    cm         drive  0  -0.5
* The source resistors are noiseless so that noise_uvrms holds the OTA alone.
rinp    inp_src    inp        100k noisy=0
rinn    inn_src    inn        100k noisy=0

* ----------------------------------------------------------------------------
* Output held at mid supply
* ----------------------------------------------------------------------------
vout    out        0          {vdd/2}
hsense  isense     0          vout  1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    vdd vss inp inn out bias_tail asdm_ota

* The Sparse solver is selected because KLU gives wrong .noise results.
.options method=gear reltol=1e-4 sparse

.control

* Every analysis starts from an empty plot, so a failed run leaves no vector
* behind and its figures are not printed.

* differential sweep, 0.5 mV steps
destroy all
save i(vout) i(vsup) v(vdd) v(xdut.tail_a) v(xdut.tail_b)
dc vdiff -0.012 0.012 0.0005
let izero             = i(vout)[24]
let gm                = (i(vout)[26] - i(vout)[22])/0.002
let gm_ns             = gm*1e9
let gm_fs_ratio       = (i(vout)[44] - i(vout)[4])/0.02/gm
let iout_zero_na      = izero*1e9
let vos_sys_mv        = -izero/gm*1e3
let supply_current_na = -i(vsup)[24]*1e9
let tail_headroom_mv  = (v(vdd)[24] - max(v(xdut.tail_a)[24], v(xdut.tail_b)[24]))*1e3
print gm_ns
print gm_fs_ratio
print iout_zero_na
print vos_sys_mv
print supply_current_na
print tail_headroom_mv
set gm_value = "$&gm"

* output resistance, out from 0.25 V to 0.35 V
destroy all
save i(vout)
dc vout 0.25 0.35 0.01
let rout      = -0.1/(i(vout)[10] - i(vout)[0])
let rout_mohm = rout*1e-6
let gm_rout   = rout*$gm_value
print rout_mohm
print gm_rout

* third harmonic, one period in 64 phase steps
destroy all
save i(vout) v(phase)
dc vphase 0 6.2831853 0.098174770
let phi     = v(phase)[0,63]
let iac     = i(vout)[0,63] - mean(i(vout)[0,63])
let h1      = sqrt(mean(iac*sin(phi))^2 + mean(iac*cos(phi))^2)
let h3      = sqrt(mean(iac*sin(3*phi))^2 + mean(iac*cos(3*phi))^2)
let hd3_dbc = 20*log10(h3/h1)
print hd3_dbc

* input-referred noise, 0.5 Hz to 30 Hz
destroy all
save all
noise v(isense) vdiff dec 20 0.5 30
setplot noise2
let noise_uvrms = inoise_total*1e6
print noise_uvrms
.endc

.end
