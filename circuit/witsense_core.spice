* ============================================================================
* witsense_core.spice  --  OTA and CMFB joined for layout
* ============================================================================

.subckt witsense_core sum_p sum_n outp outn fold_p fold_n vbp vbpcas vbn vbncas avdd avss
xota  sum_p sum_n outp outn fold_p fold_n stage_p stage_n vbp vbpcas vbn vbncas avdd avss witsense_ota
xcmfb outp outn fold_p fold_n stage_p stage_n vbp vbn avdd avss witsense_cmfb
.ends witsense_core
