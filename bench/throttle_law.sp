Witsense throttle_law: squarer law and replica levels of the throttle path alone

* ============================================================================
* throttle_law.sp  --  DC sweep of the throttle path and its replica levels
* ============================================================================

.include harness.spice

.param vdd=1.2 thr_code=8 zero_code=128 series=100

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
xiref      iref      avdd       0          witsense_iref
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} zero_code={zero_code} level={vdd}

* ---------------------------------------------------------------- differential source
* The sensor's outputs: common mode at vdd/2 and the difference from vdiff, each
* side through a small series resistance into its 300 fF row load.
vcm        cm_src    0          {vdd/2}
vdiff      diff      0          dc 0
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

.control
set num_threads=1

* signal squarer over +-300 mV of output difference
dc vdiff -0.3 0.3 0.005
let vatt = v(sig_p) - v(sig_n)
let ysig = v(sq_sig) - v(cm_sig)
wrdata law.txt vatt ysig v(comp)

* replica level of every code: with the rail quiet the comparator is low and the
* ladder at its assert current, at 300 mV it is high and the ladder at release
set code = 0
repeat 16
  alterparam thr_code = $code
  reset
  dc vdiff 0 0.3 0.3
  let rep = v(sq_rep) - v(cm_rep)
  let tap = v(tap_p) - v(tap_n)
  let rep_assert = rep[0]
  let rep_release = rep[1]
  let tap_assert = tap[0]
  let tap_release = tap[1]
  let comp_assert = v(comp)[0]
  let comp_release = v(comp)[1]
  echo "code = $code"
  print rep_assert rep_release tap_assert tap_release comp_assert comp_release
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
