* ============================================================================
* witsense_ota.spice  --  folded-cascode two-stage fully differential OTA
* ============================================================================

.subckt witsense_ota sum_p sum_n outp outn fold_p fold_n stage_p stage_n vbp vbpo vbpcas vbn vbncas avdd avss

* ---------------------------------------------------------------- input pair
* tail 0.69 V, sum 0.24 V at tt. The pair sits in its own n-well tied to the common
* source, which keeps its threshold low enough for a 0.25 V input common mode at ss,
* 1.08 V, -20 C.
xp_tail  tail      vbp       avdd      avdd   sg13_lv_pmos  w=150u   l=0.5u  ng=50  as=29.4p ad=28.5p ps=175.6u pd=169u   ; 25 iref copies, 250 uA
xp_in_p  fold_p    sum_p     tail      tail   sg13_lv_pmos  w=100u   l=0.2u  ng=10  as=22p ad=19p ps=124.4u pd=103.8u   ; gm/ID 17, 1.25 uA/um, short L for a small input node
xp_in_n  fold_n    sum_n     tail      tail   sg13_lv_pmos  w=100u   l=0.2u  ng=10  as=22p ad=19p ps=124.4u pd=103.8u

* ---------------------------------------------------------------- folding sinks
* fold 0.33 V at tt. The cascode bias holds the folding nodes near Vgs of the vbn
* master, so the sinks copy it at nearly its own drain voltage. About four fifths of
* each sink is fixed here and the CMFB split carries the rest.
xn_fold_p fold_p    vbn       avss      avss   sg13_lv_nmos  w=66u    l=1u    ng=33  as=12.84p ad=12.84p ps=80.84u pd=80.84u   ; 160 uA, gm/ID 14; 33 fingers centre the output common mode over the corners
xn_fold_n fold_n    vbn       avss      avss   sg13_lv_nmos  w=66u    l=1u    ng=33  as=12.84p ad=12.84p ps=80.84u pd=80.84u

* ---------------------------------------------------------------- cascodes and loads
* stage 0.54 V, top 0.95 V at tt. The stage nodes sit one strong-inversion Vgs of the
* second stage above avss, which leaves each cascode and sink at least 50 mV past
* saturation at every corner.
xn_cas_p stage_p   vbncas    fold_p    avss   sg13_lv_nmos  w=49u    l=0.5u  ng=7   as=10.36p ad=10.36p ps=58.96u pd=58.96u   ; 75 uA, gm/ID 17 for a low vdsat, L 0.5 for gm/gds and a DC loop gain above 200
xn_cas_n stage_n   vbncas    fold_n    avss   sg13_lv_nmos  w=49u    l=0.5u  ng=7   as=10.36p ad=10.36p ps=58.96u pd=58.96u
xp_cas_p stage_p   vbpcas    top_p     avdd   sg13_lv_pmos  w=84u    l=0.5u  ng=7   as=17.76p ad=17.76p ps=98.96u pd=98.96u   ; 75 uA, gm/ID 16, L 0.5 as the NMOS cascode
xp_cas_n stage_n   vbpcas    top_n     avdd   sg13_lv_pmos  w=84u    l=0.5u  ng=7   as=17.76p ad=17.76p ps=98.96u pd=98.96u
xp_top_p top_p     vbp       avdd      avdd   sg13_lv_pmos  w=48u    l=0.5u  ng=16  as=10.02p ad=9.12p ps=60.68u pd=54.08u   ; 8 iref copies, 75 uA
xp_top_n top_n     vbp       avdd      avdd   sg13_lv_pmos  w=48u    l=0.5u  ng=16  as=10.02p ad=9.12p ps=60.68u pd=54.08u

* ---------------------------------------------------------------- second stage
* outp, outn 0.60 V at tt. The PMOS loads also feed the feedback strings, about 60 uA
* each at 1.20 V.
xn_out_p outp      stage_p   avss      avss   sg13_lv_nmos  w=24u    l=0.3u  ng=6   as=5.76p ad=4.56p ps=34.88u pd=26.28u   ; 630 uA at gm/ID 6, so Vgs is large enough for the NMOS stack below it; gm2 near 3.8 mS
xn_out_n outn      stage_n   avss      avss   sg13_lv_nmos  w=24u    l=0.3u  ng=6   as=5.76p ad=4.56p ps=34.88u pd=26.28u
xp_out_p outp      vbpo      avdd      avdd   sg13_lv_pmos  w=420u   l=0.5u  ng=140 as=80.7p ad=79.8p ps=479.8u pd=473.2u   ; 70 iref copies, 700 uA
xp_out_n outn      vbpo      avdd      avdd   sg13_lv_pmos  w=420u   l=0.5u  ng=140 as=80.7p ad=79.8p ps=479.8u pd=473.2u

* ---------------------------------------------------------------- Miller compensation
* 270 fF against gm1 of 2.1 mS puts the unity-gain frequency near 1.2 GHz.
* The nulling resistor sits at about nine times 1/gm2, so the zero is in the left
* half-plane near 0.3 GHz and returns the phase that the drawn wiring of the stage
* and folding nodes takes, at the corners and crossings. It cannot grow much more:
* above it the loop gain flattens near gm1 times the resistor times the feedback
* factor, which nears one at slow_cold, and the core's own loop loses its margin.
xc_mil_p   outp      miller_p   cap_cmim w=13.4u l=13.4u      ; 270 fF
xc_mil_n   outn      miller_n   cap_cmim w=13.4u l=13.4u
xr_nul_p   miller_p  stage_p    avss   rppd w=1u l=9.3u b=0   ; about 2.4 kOhm
xr_nul_n   miller_n  stage_n    avss   rppd w=1u l=9.3u b=0

.ends witsense_ota
