Stand-in quiet deck

* ============================================================================
* standin_quiet.sp  --  a stand-in for the quiet deck template
* ============================================================================

.param zero=29.6 cm_shift=0 cmfb_shift=0
.include standin_quiet_body.spice

.end
