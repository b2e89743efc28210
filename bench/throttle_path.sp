Witsense throttle path: attenuator, squarers, filter and comparator alone

* ============================================================================
* throttle_path.sp  --  throttle path fed through the sensor's output impedance
* ============================================================================

.include harness.spice

.param vdd=1.2 thr_code=0 enable=1 rout=20

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
xiref      iref      avdd       0          witsense_iref
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias

* ---------------------------------------------------------------- sensor outputs
* The sensor is replaced by its outputs: a common mode at avdd/2 and the difference
* v(vd), each side behind the closed loop's output resistance and the 300 fF row load.
* The runs add the source of vd and drive the zero-trim pins zz0 to zz7.
vcm        cmsrc     0          {vdd/2}
bsrc_p     srcp      0          v = v(cmsrc) + v(vd)/2
bsrc_n     srcn      0          v = v(cmsrc) - v(vd)/2
rout_p     srcp      outp       {rout}
rout_n     srcn      outn       {rout}
cload_p    outp      0          300f
cload_n    outn      0          300f

* ---------------------------------------------------------------- throttle code and enable
xcodes     t0 t1 t2 t3 zu0 zu1 zu2 zu3 zu4 zu5 zu6 zu7 ten 0 witsense_throttle_codes
+          thr_code={thr_code} enable={enable} level={vdd}
rzu0 zu0 0 1meg
rzu1 zu1 0 1meg
rzu2 zu2 0 1meg
rzu3 zu3 0 1meg
rzu4 zu4 0 1meg
rzu5 zu5 0 1meg
rzu6 zu6 0 1meg
rzu7 zu7 0 1meg

* ---------------------------------------------------------------- throttle path
xthr_ref   outp outn sig_p sig_n cm_att tap_p tap_n mid rep_tap_a rep_tap_b t0 t1 t2 t3
+          zz0 zz1 zz2 zz3 zz4 zz5 zz6 zz7 comp ready iref vbt thr_en thr_en_b avdd 0 witsense_thr_ref
xsq_sig    sig_p sig_n cm_att sq_sig cm_sig vbt avdd 0 witsense_squarer
xsq_rep    tap_p tap_n mid sq_rep cm_rep vbt avdd 0 witsense_squarer
xcomp      sq_sig cm_sig sq_rep cm_rep rep_tap_a rep_tap_b cm_att vbt ten throttle ready comp
+          thr_en thr_en_b avdd 0 witsense_comparator
cthrottle  throttle  0          20f

* rshunt, gmin and a shunt of 0.1 fF on every node keep the runs through the comparator's
* edges, where ngspice otherwise stopped with a time step too small at the slow corners.
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11 cshunt=1e-16

.end
