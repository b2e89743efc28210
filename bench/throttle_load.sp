Witsense throttle_load: capacitance that the throttle path adds to each output

* ============================================================================
* throttle_load.sp  --  throttle path's load on outp and outn at 100 MHz
* ============================================================================

.include harness.spice

.param vdd=1.2 thr_code=8 dm_ac=1 cm_ac=0

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
xiref      iref      avdd       0          witsense_iref
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias

* ---------------------------------------------------------------- outputs driven at avdd/2
* The two sources give the difference (dm_ac) or the common mode (cm_ac) with 1 V
* between the outputs or on each, and their currents are the path's load.
vout_p     outp      0          dc {vdd/2} ac {cm_ac + dm_ac/2}
vout_n     outn      0          dc {vdd/2} ac {cm_ac - dm_ac/2}

* ---------------------------------------------------------------- throttle path
xcodes     t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} level={vdd}
xthr_ref   outp outn sig_p sig_n cm_att tap_p tap_n mid rep_tap_a rep_tap_b t0 t1 t2 t3
+          z0 z1 z2 z3 z4 z5 z6 z7 comp ready iref vbt thr_en thr_en_b avdd 0 witsense_thr_ref
xsq_sig    sig_p sig_n cm_att sq_sig cm_sig vbt avdd 0 witsense_squarer
xsq_rep    tap_p tap_n mid sq_rep cm_rep vbt avdd 0 witsense_squarer
xcomp      sq_sig cm_sig sq_rep cm_rep rep_tap_a rep_tap_b cm_att vbt ten throttle ready comp
+          thr_en thr_en_b avdd 0 witsense_comparator
cthrottle  throttle  0          20f

.options method=gear reltol=1e-4

* The load of each output is read as C = Im(Y) / (2 pi f) at 100 MHz, the top of the
* sensor's band, where it moves the loops' margins most.
.control
set num_threads=1
ac lin 1 100meg 100meg
let c_dm = imag(-i(vout_p)) / (2 * pi * 100e6 * 0.5)
alterparam dm_ac=0
alterparam cm_ac=1
reset
ac lin 1 100meg 100meg
let c_cm = imag(-i(vout_p)) / (2 * pi * 100e6)
let dm_ff = 1e15 * ac1.c_dm
let cm_ff = 1e15 * c_cm
print dm_ff cm_ff
.endc

.end
