Witsense loop_cm: common-mode loop gain by double injection at the CMFB split sinks

* ============================================================================
* loop_cm.sp  --  common-mode loop gain, codes 0 and 31
* ============================================================================

.include harness.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 offset_code=31 vac=1 iac=0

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

* ---------------------------------------------------------------- blocks, broken at the outputs
* The OTA outputs are y, and the CMFB sense, strings and loads are x. Both sides are
* driven in phase, vinj as the voltage injection and iinj as the current injection.
xbias      iref vbp vbpo vbpcas vbncas vbn vdac avdd 0 witsense_bias
xcore      sum_p sum_n y_p y_n x_p x_n fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd 0 witsense_core
xfbnet     inp inn x_p x_n sum_p sum_n
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31  0 witsense_fbnet
xdac       fold_p fold_n vdac dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_offset_dac
xtrim      g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31 
+          dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_trim

vinj_p     m_p       y_p        dc 0 ac {vac}
vinj_n     m_n       y_n        dc 0 ac {vac}
vmeter_p   m_p       x_p        0
vmeter_n   m_n       x_n        0
iinj_p     0         m_p        dc 0 ac {iac}
iinj_n     0         m_n        dc 0 ac {iac}

cload_p    x_p       0          300f
cload_n    x_n       0          300f

* ---------------------------------------------------------------- throttle, loading the outputs
xthr_codes t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes level={vdd}
xthr_ref   x_p x_n sig_p sig_n cm_att tap_p tap_n mid rep_tap_a rep_tap_b t0 t1 t2 t3
+          z0 z1 z2 z3 z4 z5 z6 z7 comp ready iref vbt thr_en thr_en_b avdd 0 witsense_thr_ref
xsq_sig    sig_p sig_n cm_att sq_sig cm_sig vbt avdd 0 witsense_squarer
xsq_rep    tap_p tap_n mid sq_rep cm_rep vbt avdd 0 witsense_squarer
xcomp      sq_sig cm_sig sq_rep cm_rep rep_tap_a rep_tap_b cm_att vbt ten throttle ready comp
+          thr_en thr_en_b avdd 0 witsense_comparator
cthrottle  throttle  0          20f

.nodeset v(x_p)={vdd/2} v(x_n)={vdd/2} v(sum_p)=0.25 v(sum_n)=0.25

.control
set num_threads=1

* operating point at code 0
op
print v(x_p) v(x_n) v(sum_p) v(sel_0) v(sel_31) v(g0)
let level = v(avdd)
set supply = "$&level"

* code 0, voltage injection
ac dec 20 1e4 1e10
let vx = v(x_p) + v(x_n)
let vy = v(y_p) + v(y_n)
wrdata cmloop_v0.txt vx vy

* code 0, current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e4 1e10
let ix = i(vmeter_p) + i(vmeter_n)
let iy = i(vinj_p) + i(vinj_n)
wrdata cmloop_i0.txt ix iy

* code 31, current injection
alter vgain dc = $supply
op
print v(sel_0) v(sel_31) v(g0)
ac dec 20 1e4 1e10
let ix = i(vmeter_p) + i(vmeter_n)
let iy = i(vinj_p) + i(vinj_n)
wrdata cmloop_i31.txt ix iy

* code 31, voltage injection
alterparam vac=1
alterparam iac=0
reset
alter vgain dc = $supply
ac dec 20 1e4 1e10
let vx = v(x_p) + v(x_n)
let vy = v(y_p) + v(y_n)
wrdata cmloop_v31.txt vx vy
.endc

.end
