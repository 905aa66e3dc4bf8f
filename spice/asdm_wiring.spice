* ============================================================================
* asdm_wiring.spice  wiring capacitance of the top's nets
* ============================================================================
* Written by tcl/wiring.tcl from Magic's flat extraction of the drawn
* macro less each block's own extraction (make wiring).  Inserted into
* the simulated top cell by make netlists, never into the top cell that
* LVS reads.

cw1   vdd        vss        61.97f
cw2   bias_up    vss        12.93f
cw3   bias_down  vss        11.91f
cw4   bias_tail  vss        11.82f
cw5   bias_down  bias_up    10.88f
cw6   bias_tail  vdd        3.787f
cw7   p          vss        2.505f
cw8   bias_up    vdd        1.109f
cw9   vss        y          1.036f
cw10  bal4       freq0      0.7429f
cw11  freq0      freq1      0.7421f
cw12  freq1      freq2      0.7421f
cw13  freq2      freq3      0.7421f
cw14  bal1       bal2       0.7414f
cw15  bal2       bal3       0.7414f
cw16  bal3       bal4       0.7414f
cw17  p          vdd        0.5231f
cw18  iref       vdd        0.3874f
cw19  iref       vss        0.3632f
cw20  bal0       vdd        0.3008f
cw21  freq3      vdd        0.2589f
cw22  bal0       bal1       0.2461f
cw23  bal1       vdd        0.2232f
cw24  bal0       vss        0.2205f
cw25  freq3      vss        0.2049f
cw26  inn        vss        0.1889f
cw27  inp        vss        0.1889f
cw28  bal2       vdd        0.1814f
cw29  bal4       vdd        0.1814f
cw30  bal3       vdd        0.1814f
cw31  freq1      vdd        0.18f
cw32  freq2      vdd        0.18f
cw33  freq0      vdd        0.1786f
cw34  bal1       vss        0.05501f
cw35  inn        inp        0.0404f
cw36  bal3       vss        0.03944f
cw37  bal2       vss        0.03944f
cw38  bal4       vss        0.03937f
cw39  freq2      vss        0.03837f
cw40  freq1      vss        0.03837f
cw41  freq0      vss        0.03735f
cw42  vdd        y          0.01465f
