ASDM offset: input-referred offset at FREQ 6, BAL 15
* ============================================================================
* offset.sp  input-referred offset at fixed trim codes
* ============================================================================

.param freq_code=6 bal_code=15

.control
set levels = ( -0.01 0 0.01 )
.endc

.include benches/dc_records.spice
.end
