ASDM modulate: duty at DC inputs of -10, 0 and +10 mV
* ============================================================================
* modulate.sp  whole macro at three DC inputs
* ============================================================================

.param freq_code=6 bal_code=16

.control
set levels = ( -0.01 0 0.01 )
.endc

.include benches/dc_records.spice
.end
