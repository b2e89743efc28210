Stand-in quiet deck, CMFB off its reference

* ============================================================================
* standin_quiet_cmfb.sp  --  stand-in whose CMFB sense node is 40 mV high
* ============================================================================

.param zero=29.6 cm_shift=0 cmfb_shift=0.04
.include standin_quiet_body.spice

.end
