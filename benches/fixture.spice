* ============================================================================
* fixture.spice  bench surroundings of the asdm macro
* ============================================================================
* Expects nodes vdd, vdd_load and vid (differential input) and the
* parameters vdd, freq_code and bal_code from the deck.

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* Each pin carries 1 pF of source and pad capacitance.  Without it the
* kit's MOS models stop the transient with a timestep too small on these
* high-impedance nodes.
iref      vdd  iref_pin  dc 10n
riref     vdd  iref_pin  1g
cref      iref_pin  0    1p

* ----------------------------------------------------------------------------
* Inputs at 0.1 V common mode, 100 kOhm source impedance, 1 pF pins
* ----------------------------------------------------------------------------
vcm       cm     0    dc 0.1
einp      src_p  cm   vid 0  0.5
einn      src_n  cm   vid 0  -0.5
rinp      src_p  inp  100k
rinn      src_n  inn  100k
cinp      inp    0    1p
cinn      inn    0    1p

* ----------------------------------------------------------------------------
* Trim pins, static levels through 1 kOhm
* ----------------------------------------------------------------------------
ef3  f3_src  0  vdd 0  {floor(freq_code/8)  - 2*floor(freq_code/16)}
ef2  f2_src  0  vdd 0  {floor(freq_code/4)  - 2*floor(freq_code/8)}
ef1  f1_src  0  vdd 0  {floor(freq_code/2)  - 2*floor(freq_code/4)}
ef0  f0_src  0  vdd 0  {floor(freq_code/1)  - 2*floor(freq_code/2)}
eb4  b4_src  0  vdd 0  {floor(bal_code/16)  - 2*floor(bal_code/32)}
eb3  b3_src  0  vdd 0  {floor(bal_code/8)   - 2*floor(bal_code/16)}
eb2  b2_src  0  vdd 0  {floor(bal_code/4)   - 2*floor(bal_code/8)}
eb1  b1_src  0  vdd 0  {floor(bal_code/2)   - 2*floor(bal_code/4)}
eb0  b0_src  0  vdd 0  {floor(bal_code/1)   - 2*floor(bal_code/2)}
rf3  f3_src  freq3  1k
rf2  f2_src  freq2  1k
rf1  f1_src  freq1  1k
rf0  f0_src  freq0  1k
rb4  b4_src  bal4   1k
rb3  b3_src  bal3   1k
rb2  b2_src  bal2   1k
rb1  b1_src  bal1   1k
rb0  b0_src  bal0   1k

* ----------------------------------------------------------------------------
* Macro and its load
* ----------------------------------------------------------------------------
.include build/spice/asdm.spice

xdut   vdd 0 inp inn iref_pin freq3 freq2 freq1 freq0
+      bal4 bal3 bal2 bal1 bal0 y  asdm

* next stage on its own supply, so that its current is not the macro's
xload  y_buf y vdd_load 0  sg13g2_buf_1
cwire  y      0  20f
cload  y_buf  0  5f
