Stand-in quiet deck, outputs near avss

* ============================================================================
* standin_quiet_railed.sp  --  stand-in whose common mode lies far from avdd/2
* ============================================================================

.param zero=29.6 cm_shift=-0.5 cmfb_shift=0
.include standin_quiet_body.spice

.end
