Stand-in quiet deck, offset beyond the DAC's range

* ============================================================================
* standin_quiet_range.sp  --  stand-in whose offset lies beyond the DAC
* ============================================================================

.param zero=80 cm_shift=0 cmfb_shift=0
.include standin_quiet_body.spice

.end
