* ============================================================================
* witsense_cmfb.spice  --  output common-mode feedback and start-up branch
* ============================================================================

.subckt witsense_cmfb outp outn fold_p fold_n stage_p stage_n vbp vbn avdd avss

* ---------------------------------------------------------------- sense divider
* Each output reaches the sense node through 5 units and the sense node sees 2 units
* to avss, so the node sits at 4/9 of the output common mode. The unit is 8 kOhm.
xr_avgp1    outp      avgp_1    avss   rppd w=1u l=30.5u b=0
xr_avgp2    avgp_1    avgp_2    avss   rppd w=1u l=30.5u b=0
xr_avgp3    avgp_2    avgp_3    avss   rppd w=1u l=30.5u b=0
xr_avgp4    avgp_3    avgp_4    avss   rppd w=1u l=30.5u b=0
xr_avgp5    avgp_4    sense     avss   rppd w=1u l=30.5u b=0
xr_avgn1    outn      avgn_1    avss   rppd w=1u l=30.5u b=0
xr_avgn2    avgn_1    avgn_2    avss   rppd w=1u l=30.5u b=0
xr_avgn3    avgn_2    avgn_3    avss   rppd w=1u l=30.5u b=0
xr_avgn4    avgn_3    avgn_4    avss   rppd w=1u l=30.5u b=0
xr_avgn5    avgn_4    sense     avss   rppd w=1u l=30.5u b=0
xr_sns1     sense     sns_1     avss   rppd w=1u l=30.5u b=0
xr_sns2     sns_1     avss      avss   rppd w=1u l=30.5u b=0

* Capacitors with the same impedance ratio keep 4/9 up to and past the loop crossover.
* In common mode the two 50 fF act in parallel against 125 fF.
xc_avg_p   outp      sense      cap_cmim w=5.8u l=5.8u        ; 50 fF
xc_avg_n   outn      sense      cap_cmim w=5.8u l=5.8u        ; 50 fF
xc_sns     sense     avss       cap_cmim w=9.1u l=9.1u        ; 125 fF, 5/4 of the two in parallel

* ---------------------------------------------------------------- reference divider
* A replica of the sense divider hangs from a midpoint at avdd/2, so the reference
* is the same 4/9 of avdd/2 and shares the resistors' voltage coefficient.
xr_half_a1  avdd      half_a_1  avss   rppd w=1u l=30.5u b=0
xr_half_a2  half_a_1  half_a_2  avss   rppd w=1u l=30.5u b=0
xr_half_a3  half_a_2  half_a_3  avss   rppd w=1u l=30.5u b=0
xr_half_a4  half_a_3  half_a_4  avss   rppd w=1u l=30.5u b=0
xr_half_a5  half_a_4  half_a_5  avss   rppd w=1u l=30.5u b=0
xr_half_a6  half_a_5  half_a_6  avss   rppd w=1u l=30.5u b=0
xr_half_a7  half_a_6  half_a_7  avss   rppd w=1u l=30.5u b=0
xr_half_a8  half_a_7  half_a_8  avss   rppd w=1u l=30.5u b=0
xr_half_a9  half_a_8  half      avss   rppd w=1u l=30.5u b=0
xr_half_b1  avdd      half_b_1  avss   rppd w=1u l=30.5u b=0
xr_half_b2  half_b_1  half_b_2  avss   rppd w=1u l=30.5u b=0
xr_half_b3  half_b_2  half_b_3  avss   rppd w=1u l=30.5u b=0
xr_half_b4  half_b_3  half_b_4  avss   rppd w=1u l=30.5u b=0
xr_half_b5  half_b_4  half_b_5  avss   rppd w=1u l=30.5u b=0
xr_half_b6  half_b_5  half_b_6  avss   rppd w=1u l=30.5u b=0
xr_half_b7  half_b_6  half_b_7  avss   rppd w=1u l=30.5u b=0
xr_half_b8  half_b_7  half_b_8  avss   rppd w=1u l=30.5u b=0
xr_half_b9  half_b_8  half      avss   rppd w=1u l=30.5u b=0
xr_repa1    half      repa_1    avss   rppd w=1u l=30.5u b=0
xr_repa2    repa_1    repa_2    avss   rppd w=1u l=30.5u b=0
xr_repa3    repa_2    repa_3    avss   rppd w=1u l=30.5u b=0
xr_repa4    repa_3    repa_4    avss   rppd w=1u l=30.5u b=0
xr_repa5    repa_4    reference avss   rppd w=1u l=30.5u b=0
xr_repb1    half      repb_1    avss   rppd w=1u l=30.5u b=0
xr_repb2    repb_1    repb_2    avss   rppd w=1u l=30.5u b=0
xr_repb3    repb_2    repb_3    avss   rppd w=1u l=30.5u b=0
xr_repb4    repb_3    repb_4    avss   rppd w=1u l=30.5u b=0
xr_repb5    repb_4    reference avss   rppd w=1u l=30.5u b=0
xr_repc1    reference repc_1    avss   rppd w=1u l=30.5u b=0
xr_repc2    repc_1    avss      avss   rppd w=1u l=30.5u b=0

* ---------------------------------------------------------------- error amplifier
xp_etail etail     vbp       avdd      avdd   sg13_lv_pmos  w=24u    l=0.5u  ng=8   as=5.46p ad=4.56p ps=33.64u pd=27.04u   ; 4 iref copies, 40 uA
xp_esns  sns_d     sense     etail     etail  sg13_lv_pmos  w=30u    l=0.3u  ng=10  as=6.6p ad=5.7p ps=40.4u pd=33.8u   ; 0.67 uA/um, gm/ID 19, so 50 mV steers most of the tail
xp_eref  ref_d     reference etail     etail  sg13_lv_pmos  w=30u    l=0.3u  ng=10  as=6.6p ad=5.7p ps=40.4u pd=33.8u
xn_dsns  sns_d     sns_d     avss      avss   sg13_lv_nmos  w=4u     l=0.4u  ng=4   as=1.06p ad=0.76p ps=8.12u pd=5.52u   ; 20 uA, 1 um fingers at L 0.4 keep the sns_d pole near 500 MHz with the drawn wiring
xn_dref  ref_d     ref_d     avss      avss   sg13_lv_nmos  w=4u     l=0.4u  ng=4   as=1.06p ad=0.76p ps=8.12u pd=5.52u

* ---------------------------------------------------------------- split folding sinks
* A rising output common mode starves the sense side, so these sinks take less current,
* the second-stage gates rise and the outputs fall.
xn_split_p fold_p    sns_d     avss      avss   sg13_lv_nmos  w=9u     l=0.4u  ng=9   as=1.86p ad=1.86p ps=13.72u pd=13.72u   ; 45 uA at balance, range 0 to 100 uA
xn_split_n fold_n    sns_d     avss      avss   sg13_lv_nmos  w=9u     l=0.4u  ng=9   as=1.86p ad=1.86p ps=13.72u pd=13.72u

* ---------------------------------------------------------------- start-up branch
* When the sense node is about 0.1 V above its reference, the reference side carries
* nearly all of the 40 uA tail, and its three-quarter copy at the comparator's high vds
* passes the 30 uA threshold. The comparator node then falls and the pull-ups lift
* both second-stage gates out of the state with both outputs at avdd.
xn_scmp  start     ref_d     avss      avss   sg13_lv_nmos  w=3u     l=0.4u  ng=3   as=0.72p ad=0.72p ps=5.44u pd=5.44u   ; three quarters of the reference side, as at L 0.4 its high vds adds to the copy; 4 fingers half-opened the pull-ups at fast
xp_sref  start     vbp       avdd      avdd   sg13_lv_pmos  w=18u    l=0.5u  ng=6   as=4.32p ad=3.42p ps=26.88u pd=20.28u   ; 30 uA threshold
xp_pu_p  stage_p   start     avdd      avdd   sg13_lv_pmos  w=10u    l=0.13u ng=2   as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; several hundred uA once on, off in normal use
xp_pu_n  stage_n   start     avdd      avdd   sg13_lv_pmos  w=10u    l=0.13u ng=2   as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends witsense_cmfb
