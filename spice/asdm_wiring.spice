* ============================================================================
* asdm_wiring.spice  wiring capacitance of the top's nets
* ============================================================================
* Written by tcl/wiring.tcl from Magic's flat extraction of the drawn
* macro less each block's own extraction (make wiring).  Inserted into
* the simulated top cell by make netlists, never into the top cell that
* LVS reads.

cw1   vdd        vss        62.97f
cw2   bias_tail  vss        14.48f
cw3   bias_up    vss        3.454f
cw4   bias_down  bias_up    2.927f
cw5   p          vss        2.505f
cw6   vss        y          1.258f
cw7   bias_up    vdd        1.109f
cw8   bias_tail  vdd        0.9573f
cw9   bal1       bal2       0.7429f
cw10  bal2       bal3       0.7429f
cw11  bal3       bal4       0.7429f
cw12  bal4       freq0      0.7429f
cw13  freq0      freq1      0.7429f
cw14  freq2      freq3      0.7429f
cw15  freq1      freq2      0.7429f
cw16  bias_down  vss        0.5149f
cw17  p          vdd        0.4916f
cw18  iref       vss        0.37f
cw19  inn        vss        0.2833f
cw20  inp        vss        0.2833f
cw21  bal0       bal1       0.2476f
cw22  bal0       vss        0.2195f
cw23  freq3      vss        0.2039f
cw24  inn        inp        0.0585f
cw25  bal1       vss        0.05291f
cw26  freq2      vss        0.03736f
cw27  bal3       vss        0.03735f
cw28  freq0      vss        0.03735f
cw29  freq1      vss        0.03735f
cw30  bal2       vss        0.03735f
cw31  bal4       vss        0.03735f
cw32  vdd        y          0.01465f
