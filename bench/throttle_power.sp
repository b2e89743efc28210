Witsense throttle_power: supply current of the throttle path, enabled and disabled

* ============================================================================
* throttle_power.sp  --  throttle path power with its own supply
* ============================================================================

.include harness.spice

.param vdd=1.2 thr_code=8 enable=1

* ---------------------------------------------------------------- supplies and reference
* The path has a supply of its own, so its current is read apart from the bias
* that it shares with the sensor.
vavdd      avdd      0          {vdd}
vpath      avdd_thr  0          {vdd}
xiref      iref      avdd       0          witsense_iref
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias

* ---------------------------------------------------------------- sensor outputs, quiet
* The outputs sit at avdd/2 behind their sources, whose current into the attenuator
* is counted as the path's too.
vout_p     srcp      0          {vdd/2}
vout_n     srcn      0          {vdd/2}
rout_p     srcp      outp       20
rout_n     srcn      outn       20
cload_p    outp      0          300f
cload_n    outn      0          300f

* ---------------------------------------------------------------- throttle path
xcodes     t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} enable={enable} level={vdd}
xthr_ref   outp outn sig_p sig_n cm_att tap_p tap_n mid rep_tap_a rep_tap_b t0 t1 t2 t3
+          z0 z1 z2 z3 z4 z5 z6 z7 comp ready iref vbt thr_en thr_en_b avdd_thr 0 witsense_thr_ref
xsq_sig    sig_p sig_n cm_att sq_sig cm_sig vbt avdd_thr 0 witsense_squarer
xsq_rep    tap_p tap_n mid sq_rep cm_rep vbt avdd_thr 0 witsense_squarer
xcomp      sq_sig cm_sig sq_rep cm_rep rep_tap_a rep_tap_b cm_att vbt ten throttle ready comp
+          thr_en thr_en_b avdd_thr 0 witsense_comparator
cthrottle  throttle  0          20f

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vpath) i(vout_p) i(vout_n) v(avdd_thr) v(srcp)
tran 5n 2u
meas tran path_amps avg i(vpath) from=1u to=2u
meas tran out_p_amps avg i(vout_p) from=1u to=2u
meas tran out_n_amps avg i(vout_n) from=1u to=2u
meas tran path_volts avg v(avdd_thr) from=1u to=2u
meas tran out_volts avg v(srcp) from=1u to=2u
let enabled_mw = 1e3 * abs(path_amps * path_volts + (out_p_amps + out_n_amps) * out_volts)
print enabled_mw
alterparam enable=0
reset
tran 5n 2u
meas tran off_amps avg i(vpath) from=1u to=2u
meas tran off_p_amps avg i(vout_p) from=1u to=2u
meas tran off_n_amps avg i(vout_n) from=1u to=2u
let disabled_ua = 1e6 * (abs(off_amps) + abs(off_p_amps) + abs(off_n_amps))
print disabled_ua
.endc

.end
