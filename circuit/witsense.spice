* ============================================================================
* witsense.spice  --  Witsense macro top level, connections only
* ============================================================================

.subckt witsense avdd avss iref inp inn outp outn
+ gain_code_0 gain_code_1 gain_code_2 gain_code_3 gain_code_4 
+ offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5 
+ thr_code_0 thr_code_1 thr_code_2 thr_code_3
+ thr_zero_code_0 thr_zero_code_1 thr_zero_code_2 thr_zero_code_3 thr_zero_code_4 thr_zero_code_5 thr_zero_code_6 thr_zero_code_7
+ throttle_en throttle ready

* ---------------------------------------------------------------- analog blocks
xbias   iref vbp vbpo vbpcas vbncas vbn vdac avdd avss witsense_bias
xcore   sum_p sum_n outp outn outp outn fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd avss witsense_core
xfbnet  inp inn outp outn sum_p sum_n
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31 
+ avss witsense_fbnet
xdac    fold_p fold_n vdac
+ dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 
+ dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 
+ avdd avss witsense_offset_dac

* ---------------------------------------------------------------- trim decoder
xtrim   gain_code_0 gain_code_1 gain_code_2 gain_code_3 gain_code_4 
+ offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5 
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 sel_19 sel_20 sel_21 sel_22 sel_23 sel_24 sel_25 sel_26 sel_27 sel_28 sel_29 sel_30 sel_31 
+ dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 
+ dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 
+ avdd avss witsense_trim

* ---------------------------------------------------------------- throttle
xthr_ref outp outn sig_p sig_n cm_att tap_p tap_n mid rep_tap_a rep_tap_b
+ thr_code_0 thr_code_1 thr_code_2 thr_code_3
+ thr_zero_code_0 thr_zero_code_1 thr_zero_code_2 thr_zero_code_3 thr_zero_code_4 thr_zero_code_5 thr_zero_code_6 thr_zero_code_7
+ comp ready iref vbt thr_en thr_en_b avdd avss witsense_thr_ref
xsq_sig  sig_p sig_n cm_att sq_sig cm_sig vbt avdd avss witsense_squarer
xsq_rep  tap_p tap_n mid sq_rep cm_rep vbt avdd avss witsense_squarer
xcomp    sq_sig cm_sig sq_rep cm_rep rep_tap_a rep_tap_b cm_att vbt
+ throttle_en throttle ready comp thr_en thr_en_b avdd avss witsense_comparator

.ends witsense
