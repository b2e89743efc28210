* ============================================================================
* standin_header.spice  --  stand-in corner header, slow and hot
* ============================================================================
.lib standin_models.lib typical
.temp 100
.param vdd=1.08 vdig=1.08
