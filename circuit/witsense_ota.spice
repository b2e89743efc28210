* ============================================================================
* witsense_ota.spice  --  folded-cascode two-stage fully differential OTA
* ============================================================================

.subckt witsense_ota sum_p sum_n outp outn fold_p fold_n stage_p stage_n vbp vbpo vbpcas vbn vbncas avdd avss

* ---------------------------------------------------------------- input pair
* The pair sits in its own n-well tied to the common source, which keeps its
* threshold low enough for a 0.25 V input common mode at ss, 1.08 V, -20 C.
xp_tail  tail      vbp       avdd      avdd   sg13_lv_pmos  w=150u   l=0.5u  ng=50  as=29.4p ad=28.5p ps=175.6u pd=169u   ; 25 iref copies, 250 uA
xp_in_p  fold_p    sum_p     tail      tail   sg13_lv_pmos  w=100u   l=0.2u  ng=10  as=22p ad=19p ps=124.4u pd=103.8u   ; gm/ID 17, 1.25 uA/um, short L for a small input node
xp_in_n  fold_n    sum_n     tail      tail   sg13_lv_pmos  w=100u   l=0.2u  ng=10  as=22p ad=19p ps=124.4u pd=103.8u

* ---------------------------------------------------------------- folding sinks
* About four fifths of each sink is fixed here. The CMFB split carries the rest.
xn_fold_p fold_p    vbn       avss      avss   sg13_lv_nmos  w=68u    l=1u    ng=34  as=13.52p ad=12.92p ps=85.52u pd=80.92u   ; 170 uA, gm/ID 14; sized so the split runs near its 45 uA at balance
xn_fold_n fold_n    vbn       avss      avss   sg13_lv_nmos  w=68u    l=1u    ng=34  as=13.52p ad=12.92p ps=85.52u pd=80.92u

* ---------------------------------------------------------------- cascodes and loads
xn_cas_p stage_p   vbncas    fold_p    avss   sg13_lv_nmos  w=14u    l=0.3u  ng=2   as=4.76p ad=2.66p ps=29.36u pd=14.76u   ; 80 uA, gm/ID 14, gm 1.1 mS keeps the folding pole near 1.5 GHz
xn_cas_n stage_n   vbncas    fold_n    avss   sg13_lv_nmos  w=14u    l=0.3u  ng=2   as=4.76p ad=2.66p ps=29.36u pd=14.76u
xp_cas_p stage_p   vbpcas    top_p     avdd   sg13_lv_pmos  w=48u    l=0.3u  ng=4   as=12.72p ad=9.12p ps=74.12u pd=49.52u   ; 80 uA, gm/ID 14
xp_cas_n stage_n   vbpcas    top_n     avdd   sg13_lv_pmos  w=48u    l=0.3u  ng=4   as=12.72p ad=9.12p ps=74.12u pd=49.52u
xp_top_p top_p     vbp       avdd      avdd   sg13_lv_pmos  w=48u    l=0.5u  ng=16  as=10.02p ad=9.12p ps=60.68u pd=54.08u   ; 8 iref copies
xp_top_n top_n     vbp       avdd      avdd   sg13_lv_pmos  w=48u    l=0.5u  ng=16  as=10.02p ad=9.12p ps=60.68u pd=54.08u

* ---------------------------------------------------------------- second stage
* The PMOS loads also feed the feedback strings, about 60 uA each at 1.20 V.
xn_out_p outp      stage_p   avss      avss   sg13_lv_nmos  w=42u    l=0.3u  ng=6   as=10.08p ad=7.98p ps=58.88u pd=44.28u   ; 390 uA at gm/ID 12, gm2 4.5 mS keeps the output pole near 1.5 GHz
xn_out_n outn      stage_n   avss      avss   sg13_lv_nmos  w=42u    l=0.3u  ng=6   as=10.08p ad=7.98p ps=58.88u pd=44.28u
xp_out_p outp      vbpo      avdd      avdd   sg13_lv_pmos  w=270u   l=0.5u  ng=90  as=52.2p ad=51.3p ps=310.8u pd=304.2u   ; 45 iref copies, 450 uA
xp_out_n outn      vbpo      avdd      avdd   sg13_lv_pmos  w=270u   l=0.5u  ng=90  as=52.2p ad=51.3p ps=310.8u pd=304.2u

* ---------------------------------------------------------------- Miller compensation
* 320 fF against gm1 of 2.1 mS puts the unity-gain frequency near 1.05 GHz.
* The nulling resistor sits at about four times 1/gm2, so the zero is in the left
* half-plane near 0.7 GHz and returns a few degrees at the loop crossover.
xc_mil_p   outp      miller_p   cap_cmim w=14.6u l=14.6u      ; 320 fF
xc_mil_n   outn      miller_n   cap_cmim w=14.6u l=14.6u
xr_nul_p   miller_p  stage_p    avss   rppd w=1u l=3.6u b=0   ; 1.0 kOhm
xr_nul_n   miller_n  stage_n    avss   rppd w=1u l=3.6u b=0

.ends witsense_ota
