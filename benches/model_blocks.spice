* ============================================================================
* model_blocks.spice  bias block and OTA at the trip point, for the fit
* ============================================================================
* Expects the parameter trip.  The codes are set by the levels of vfreq and
* vbal, the input by vdiff, and the levels of p by vcharge, vdischarge and
* vout.

* ----------------------------------------------------------------------------
* Supply, reference current and codes
* ----------------------------------------------------------------------------
vsup     vdd       0          {vdd}
vgnd     vss       0          0

iref     vdd       iref_pin   dc 10n
riref    vdd       iref_pin   1g
cref     iref_pin  0          1p

* The codes are swept as one level each, so a DC sweep steps through them
* from one solution to the next.  A fresh operating point of the bias
* block needs gmin stepping, which costs half a second a code.
vfreq    freq_code 0          dc 6
vbal     bal_code  0          dc 16
bfreq3   f3_src    0          v = {vdd}*(floor(v(freq_code)/8 + 0.01)  - 2*floor(v(freq_code)/16 + 0.01))
bfreq2   f2_src    0          v = {vdd}*(floor(v(freq_code)/4 + 0.01)  - 2*floor(v(freq_code)/8 + 0.01))
bfreq1   f1_src    0          v = {vdd}*(floor(v(freq_code)/2 + 0.01)  - 2*floor(v(freq_code)/4 + 0.01))
bfreq0   f0_src    0          v = {vdd}*(floor(v(freq_code) + 0.01)    - 2*floor(v(freq_code)/2 + 0.01))
bbal4    b4_src    0          v = {vdd}*(floor(v(bal_code)/16 + 0.01)  - 2*floor(v(bal_code)/32 + 0.01))
bbal3    b3_src    0          v = {vdd}*(floor(v(bal_code)/8 + 0.01)   - 2*floor(v(bal_code)/16 + 0.01))
bbal2    b2_src    0          v = {vdd}*(floor(v(bal_code)/4 + 0.01)   - 2*floor(v(bal_code)/8 + 0.01))
bbal1    b1_src    0          v = {vdd}*(floor(v(bal_code)/2 + 0.01)   - 2*floor(v(bal_code)/4 + 0.01))
bbal0    b0_src    0          v = {vdd}*(floor(v(bal_code) + 0.01)     - 2*floor(v(bal_code)/2 + 0.01))
rf3      f3_src    freq3      1k
rf2      f2_src    freq2      1k
rf1      f1_src    freq1      1k
rf0      f0_src    freq0      1k
rb4      b4_src    bal4       1k
rb3      b3_src    bal3       1k
rb2      b2_src    bal2       1k
rb1      b1_src    bal1       1k
rb0      b0_src    bal0       1k

* ----------------------------------------------------------------------------
* Inputs at 0.1 V common mode
* ----------------------------------------------------------------------------
* The source resistors are noiseless, so the noise is the macro's own.
vcm      cm        0          dc 0.1
vdiff    dif       0          dc 0 ac 1
einp     src_p     cm         dif  0   0.5
einn     src_n     cm         dif  0  -0.5
rinp     src_p     inp        100k noisy=0
rinn     src_n     inn        100k noisy=0

* ----------------------------------------------------------------------------
* Blocks under test, with the top cell's wire estimates
* ----------------------------------------------------------------------------
xbias    vdd vss iref_pin freq3 freq2 freq1 freq0 bal4 bal3 bal2 bal1 bal0
+        bias_tail bias_up bias_down  asdm_bias
xota     vdd vss inp inn out bias_tail  asdm_ota
cw_tail  bias_tail  vss  10f
cw_up    bias_up    vss  10f
cw_down  bias_down  vss  10f

* ----------------------------------------------------------------------------
* OTA output and source units held at levels of p
* ----------------------------------------------------------------------------
* Copies of the oscillator's four charge and four discharge units.  p sits
* below the trip point while it charges and above it while it discharges,
* so each unit is held at the mean of p in its own phase.  Each sense
* source reads its current positive: i(vsense_ota) is the OTA's output,
* i(vsense_up) Iup and i(vsense_down) Idown.
vcharge      pcharge     0     dc {trip}
vdischarge   pdischarge  0     dc {trip}
vout         pout        0     dc {trip}
vsense_ota   out    pout       0
vsense_up    dup    pcharge    0
vsense_down  pdischarge  ddown  0
xup1     dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup2     dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup3     dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xup4     dup    bias_up    vdd  vdd  sg13_lv_pmos w=2.5u l=10u ng=1 m=1
xdown1   ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown2   ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown3   ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1
xdown4   ddown  bias_down  vss  vss  sg13_lv_nmos w=0.3u l=40u ng=1 m=1

* ----------------------------------------------------------------------------
* Noise output
* ----------------------------------------------------------------------------
* The duty is (Iup + i)/(Iup + Idown), so slow noise in Iup and Idown
* reaches the input as (Iup - Idown)/(2 Gm) beside the OTA's own i/Gm.
* Noise common to both sources cancels there.
fnoise_ota   0     nnoise  vsense_ota   1
fnoise_up    0     nnoise  vsense_up    0.5
fnoise_down  nnoise  0     vsense_down  0.5
rnoise   nnoise     0          1 noisy=0

* The current into p in each phase, for the white density of the seeded
* noise: Iup plus the OTA's output while p charges, and Idown less it
* while p discharges.
fcharge_ota     0           ncharge     vsense_ota   1
fcharge_up      0           ncharge     vsense_up    1
rcharge         ncharge     0           1 noisy=0
fdischarge_ota  ndischarge  0           vsense_ota   1
fdischarge_down 0           ndischarge  vsense_down  1
rdischarge      ndischarge  0           1 noisy=0
