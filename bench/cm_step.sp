Witsense cm_step: output common-mode step from the folding nodes, whole circuit

* ============================================================================
* cm_step.sp  --  common-mode loop ringing, codes 0 and 31
* ============================================================================

.include harness.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 offset_code=31 istep=7.5u

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref
* Codes 0 and 31 are all gain bits low or high, so one level source sets them all.
xcodes     nc0 nc1 nc2 nc3 nc4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code=0 offset_code={offset_code} level={vdd}
vgain      gain_level 0       0
rgain0     gain_level g0      1k
rgain1     gain_level g1      1k
rgain2     gain_level g2      1k
rgain3     gain_level g3      1k
rgain4     gain_level g4      1k

* ---------------------------------------------------------------- quiet strap and spiral
vdidt      didt      0          0
xload      load      0          didt       witsense_load
xcoupler   vdig      load       inp        inn        0          witsense_coupler kcoup={kcoup}

* ---------------------------------------------------------------- blocks
* The blocks are joined as in circuit/witsense.spice, so that the bench reaches the
* folding nodes.
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias
xcore      sum_p sum_n outp outn outp outn fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd 0 witsense_core
xfbnet     inp inn outp outn sum_p sum_n
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31  0 witsense_fbnet
xdac       fold_p fold_n vdac dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_offset_dac
xtrim      g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31 
+          dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_trim

cload_p    outp      0          300f
cload_n    outn      0          300f

* ---------------------------------------------------------------- throttle, loading the outputs
xthr_codes t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes level={vdd}
xthr_ref   outp outn sig_p sig_n cm_att tap_p tap_n mid rep_tap_a rep_tap_b t0 t1 t2 t3
+          z0 z1 z2 z3 z4 z5 z6 z7 comp ready iref vbt thr_en thr_en_b avdd 0 witsense_thr_ref
xsq_sig    sig_p sig_n cm_att sq_sig cm_sig vbt avdd 0 witsense_squarer
xsq_rep    tap_p tap_n mid sq_rep cm_rep vbt avdd 0 witsense_squarer
xcomp      sq_sig cm_sig sq_rep cm_rep rep_tap_a rep_tap_b cm_att vbt ten throttle ready comp
+          thr_en thr_en_b avdd 0 witsense_comparator
cthrottle  throttle  0          20f

* ---------------------------------------------------------------- common-mode step
* Equal current steps into both folding nodes, each with 1 MOhm of source impedance,
* enter inside the common-mode loop, so the output common mode follows the loop's
* closed-loop step. 7.5 uA a side moves it down by about 50 mV. The node step is a
* 1 V copy of the edge, from which the post takes the step time.
vstep      step      0          pwl(0 0 3n 0 3.1n 1)
gstep_p    0         fold_p     step       0          {istep}
gstep_n    0         fold_n     step       0          {istep}
rstep_p    fold_p    0          1meg
rstep_n    fold_n    0          1meg

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sum_p)=0.25 v(sum_n)=0.25
* rshunt (1 TOhm from each node, 1 pA at most) lets the operating point settle where
* the throttle's comparator sits near its trip point, as on some mismatch samples.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(outp) v(outn) v(step)
let level = @vavdd[dc]
set supply = "$&level"

* code 0
tran 50p 70n
let common = (v(outp) + v(outn)) / 2
wrdata cm_step_code0.txt common v(step)

* code 31
reset
alter vgain dc = $supply
tran 50p 70n
let common = (v(outp) + v(outn)) / 2
wrdata cm_step_code31.txt common v(step)
.endc

.end
