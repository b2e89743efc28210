* ============================================================================
* standin_header_kcoup.spice  --  stand-in corner header with its coupling, as sign-off writes it
* ============================================================================
.lib standin_models.lib typical
.temp 100
.param vdd=1.08 vdig=1.08
.param kcoup=0.67
