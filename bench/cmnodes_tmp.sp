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
xbias      iref vbp vbpcas vbncas vdac avdd 0 witsense_bias
xcore      sum_p sum_n y_p y_n x_p x_n fold_p fold_n vbp vbpcas iref vbncas avdd 0 witsense_core
xfbnet     inp inn x_p x_n sum_p sum_n
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31  0 witsense_fbnet
xdac       fold_p fold_n vdac dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_offset_dac
xtrim      g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31 
+          dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+          dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd 0 witsense_trim

lbrk_p x_p y_p 1g
lbrk_n x_n y_n 1g
cinj_p x_p drive 1
cinj_n x_n drive 1
vdrive drive 0 dc 0 ac 1

cload_p    x_p       0          300f
cload_n    x_n       0          300f

.nodeset v(x_p)={vdd/2} v(x_n)={vdd/2} v(sum_p)=0.25 v(sum_n)=0.25

.control
set num_threads=1
op
ac dec 10 1e4 1e9
wrdata nodes.txt v(x_p) v(xcore.xcmfb.sense) v(xcore.xcmfb.sns_d) v(fold_p) v(xcore.stage_p) v(y_p) v(sum_p) v(xcore.xcmfb.etail)
.endc
.end
