* ============================================================================
* standin_header_tt.spice  --  stand-in corner header at the trim condition
* ============================================================================
.lib standin_models.lib typical
.temp 27
.param vdd=1.2 vdig=1.2
