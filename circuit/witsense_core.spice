* ============================================================================
* witsense_core.spice  --  OTA and CMFB joined for layout
* ============================================================================

* The CMFB senses the outputs through sense_p and sense_n, which the top level ties
* to outp and outn. Testbenches break the common-mode loop there.
.subckt witsense_core sum_p sum_n outp outn sense_p sense_n fold_p fold_n vbp vbpo vbpcas vbn vbncas avdd avss
xota  sum_p sum_n outp outn fold_p fold_n stage_p stage_n vbp vbpo vbpcas vbn vbncas avdd avss witsense_ota
xcmfb sense_p sense_n fold_p fold_n stage_p stage_n vbp vbn avdd avss witsense_cmfb
.ends witsense_core
