* ============================================================================
* standin_models.lib  --  stand-in model library for the trim tests
* ============================================================================

.lib typical
.param tc_lower=1e-4
.endl typical
