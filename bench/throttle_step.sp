Witsense throttle_step: filter, comparator trip levels and delays of the throttle path alone

* ============================================================================
* throttle_step.sp  --  steps and slow ramps through the throttle path
* ============================================================================

.include harness.spice

.param vdd=1.2 thr_code=8 zero_code=128 series=100
.param full=0.1 half=0.05 top=0.11
.param quiet=20n edge=1n hold=800n ramp=8u settle=400n

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
xiref      iref      avdd       0          witsense_iref
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} zero_code={zero_code} level={vdd}

* ---------------------------------------------------------------- differential source
* Quiet, a step to full and one down to half, which cross the thresholds at the
* slopes of the loop, then a slow ramp from half to top and back.
vcm        cm_src    0          {vdd/2}
vdiff      diff      0          pwl(0 0 {quiet} 0 {quiet + edge} {full} {quiet + hold} {full}
+                                   {quiet + hold + edge} {half} {quiet + 2*hold} {half}
+                                   {quiet + 2*hold + ramp} {top} {quiet + 2*hold + 2*ramp} {half})
ediff_p    src_p     cm_src     diff       0      0.5
ediff_n    src_n     cm_src     diff       0     -0.5
rsrc_p     src_p     outp       {series}
rsrc_n     src_n     outn       {series}
cload_p    outp      0          300f
cload_n    outn      0          300f

* ---------------------------------------------------------------- throttle path
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias
xthr_ref   outp outn sig_p sig_n cm_att tap_p tap_n mid rep_tap_a rep_tap_b
+          t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 comp ready iref vbt thr_en thr_en_b avdd 0 witsense_thr_ref
xsq_sig    sig_p sig_n cm_att sq_sig cm_sig vbt avdd 0 witsense_squarer
xsq_rep    tap_p tap_n mid sq_rep cm_rep vbt avdd 0 witsense_squarer
xcomp      sq_sig cm_sig sq_rep cm_rep rep_tap_a rep_tap_b cm_att vbt
+          ten throttle ready comp thr_en thr_en_b avdd 0 witsense_comparator
cthrottle  throttle  0          20f

.options method=gear reltol=1e-4
.tran 1n {quiet + 2*hold + 2*ramp + settle} 0 2n

.control
set num_threads=1
save v(sq_sig) v(cm_sig) v(throttle) v(ready)
run
let ysig = v(sq_sig) - v(cm_sig)
wrdata step.txt ysig v(throttle) v(ready)
.endc

.end
