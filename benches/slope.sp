ASDM slope: duty slope between DC inputs of -10 and +10 mV
* ============================================================================
* slope.sp  duty slope per volt of the whole macro
* ============================================================================

.param freq_code=6 bal_code=16

.control
set levels = ( -0.01 0.01 )
.endc

.include benches/dc_records.spice
.end
