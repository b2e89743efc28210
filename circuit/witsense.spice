* ============================================================================
* witsense.spice  --  Witsense macro top level, connections only
* ============================================================================

.subckt witsense avdd avss iref inp inn outp outn
+ gain_code_0 gain_code_1 gain_code_2 gain_code_3 gain_code_4 
+ offset_code_0 offset_code_1 offset_code_2 offset_code_3 offset_code_4 offset_code_5 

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

.ends witsense
