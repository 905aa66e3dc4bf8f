* ============================================================================
* asdm.spice  asynchronous sigma-delta modulator top cell
* ============================================================================

.subckt asdm vdd vss inp inn iref freq3 freq2 freq1 freq0
+            bal4 bal3 bal2 bal1 bal0 y

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd vss iref freq3 freq2 freq1 freq0 bal4 bal3 bal2 bal1 bal0
+      bias_tail bias_up bias_down  asdm_bias
xota   vdd vss inp inn p bias_tail  asdm_ota
xosc   vdd vss p bias_up bias_down y  asdm_osc

.ends asdm
