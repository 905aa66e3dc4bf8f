* ============================================================================
* asdm_wiring.spice  wiring capacitance of the top's nets
* ============================================================================
* Inserted into the simulated top cell by make netlists, never into the
* top cell that LVS reads.  Until the top is drawn these are estimates of
* 10 fF a net to the substrate.

cw_tail  bias_tail  vss  10f
cw_up    bias_up    vss  10f
cw_down  bias_down  vss  10f
cw_p     p          vss  10f
