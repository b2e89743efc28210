* ============================================================================
* witsense_thr_pga.spice  --  throttle amplifier normalised by thr_code
* ============================================================================

.subckt witsense_thr_pga outp outn amp_p amp_n amp_cm thr_0 thr_1 thr_2 thr_3 vbt en avdd avss

* ---------------------------------------------------------------- attenuator
* Common mode half of the outputs', 0.27 V at 1.08 V, so the first stage's tails
* keep their margin at slow_cold. The switch opens the only DC path from the
* outputs while the throttle is off.
xr_in_p    outp       sig_p      avss   rppd w=0.5u l=25.32u b=0                   ; 13 kOhm
xr_in_n    outn       sig_n      avss   rppd w=0.5u l=25.32u b=0
xr_dc_p    sig_p      att_sw     avss   rppd w=0.5u l=25.32u b=0
xr_dc_n    sig_n      att_sw     avss   rppd w=0.5u l=25.32u b=0
xn_att_sw  att_sw     en         avss       avss   sg13_lv_nmos  w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 46 uA, under 0.5 kOhm against 13 kOhm

* ---------------------------------------------------------------- code ladder
* The averaging pair of the attenuator, 26 kOhm a side, is the code ladder. Tap k
* sits at 1.127^-k of the half string from the midpoint. The stages after it have
* a fixed gain, so every code's threshold reaches them at the same level and the
* amplifier's offset is the same share of it at every code.
xr_tp0     sig_p      tp_1       avss   rppd w=0.5u l=5.49u b=0                   ; 2930 Ohm
xr_tp1     tp_1       tp_2       avss   rppd w=0.5u l=4.84u b=0                   ; 2600 Ohm
xr_tp2     tp_2       tp_3       avss   rppd w=0.5u l=4.27u b=0                   ; 2307 Ohm
xr_tp3     tp_3       tp_4       avss   rppd w=0.5u l=3.76u b=0                    ; 2047 Ohm
xr_tp4     tp_4       tp_5       avss   rppd w=0.5u l=3.30u b=0                    ; 1816 Ohm
xr_tp5     tp_5       tp_6       avss   rppd w=0.5u l=2.90u b=0                    ; 1612 Ohm
xr_tp6     tp_6       tp_7       avss   rppd w=0.5u l=2.54u b=0                    ; 1430 Ohm
xr_tp7     tp_7       tp_8       avss   rppd w=0.5u l=2.22u b=0                    ; 1269 Ohm
xr_tp8     tp_8       tp_9       avss   rppd w=0.5u l=1.94u b=0                    ; 1126 Ohm
xr_tp9     tp_9       tp_10      avss   rppd w=0.5u l=1.69u b=0                    ; 999 Ohm
xr_tp10    tp_10      tp_11      avss   rppd w=0.5u l=1.47u b=0                    ; 886 Ohm
xr_tp11    tp_11      tp_12      avss   rppd w=0.5u l=1.27u b=0                    ; 786 Ohm
xr_tp12    tp_12      tp_13      avss   rppd w=0.5u l=1.10u b=0                    ; 698 Ohm
xr_tp13    tp_13      tp_14      avss   rppd w=0.5u l=0.94u b=0                    ; 619 Ohm
xr_tp14    tp_14      tp_15      avss   rppd w=0.5u l=0.81u b=0                    ; 549 Ohm
xr_tp15    tp_15      att_mid    avss   rppd w=0.5u l=8.24u b=0                   ; 4326 Ohm
xr_tn15    att_mid    tn_15      avss   rppd w=0.5u l=8.24u b=0
xr_tn14    tn_15      tn_14      avss   rppd w=0.5u l=0.81u b=0
xr_tn13    tn_14      tn_13      avss   rppd w=0.5u l=0.94u b=0
xr_tn12    tn_13      tn_12      avss   rppd w=0.5u l=1.10u b=0
xr_tn11    tn_12      tn_11      avss   rppd w=0.5u l=1.27u b=0
xr_tn10    tn_11      tn_10      avss   rppd w=0.5u l=1.47u b=0
xr_tn9     tn_10      tn_9       avss   rppd w=0.5u l=1.69u b=0
xr_tn8     tn_9       tn_8       avss   rppd w=0.5u l=1.94u b=0
xr_tn7     tn_8       tn_7       avss   rppd w=0.5u l=2.22u b=0
xr_tn6     tn_7       tn_6       avss   rppd w=0.5u l=2.54u b=0
xr_tn5     tn_6       tn_5       avss   rppd w=0.5u l=2.90u b=0
xr_tn4     tn_5       tn_4       avss   rppd w=0.5u l=3.30u b=0
xr_tn3     tn_4       tn_3       avss   rppd w=0.5u l=3.76u b=0
xr_tn2     tn_3       tn_2       avss   rppd w=0.5u l=4.27u b=0
xr_tn1     tn_2       tn_1       avss   rppd w=0.5u l=4.84u b=0
xr_tn0     tn_1       sig_n      avss   rppd w=0.5u l=5.49u b=0

* ---------------------------------------------------------------- code decoders
* thr_1 thr_0 pick the tap within a group of four, thr_3 thr_2 the group.
xn_inv0    thr_b_0    thr_0      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_inv0    thr_b_0    thr_0      avdd       avdd   sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_inv1    thr_b_1    thr_1      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_inv1    thr_b_1    thr_1      avdd       avdd   sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_inv2    thr_b_2    thr_2      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_inv2    thr_b_2    thr_2      avdd       avdd   sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_inv3    thr_b_3    thr_3      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_inv3    thr_b_3    thr_3      avdd       avdd   sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_a0a     sela_0_m   thr_0      avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_a0b     sela_0     thr_1      sela_0_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_a0a     sela_0     thr_0      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_a0b     sela_0     thr_1      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_a1a     sela_1_m   thr_b_0    avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_a1b     sela_1     thr_1      sela_1_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_a1a     sela_1     thr_b_0    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_a1b     sela_1     thr_1      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_a2a     sela_2_m   thr_0      avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_a2b     sela_2     thr_b_1    sela_2_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_a2a     sela_2     thr_0      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_a2b     sela_2     thr_b_1    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_a3a     sela_3_m   thr_b_0    avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_a3b     sela_3     thr_b_1    sela_3_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_a3a     sela_3     thr_b_0    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_a3b     sela_3     thr_b_1    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_b0a     selb_0_m   thr_2      avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_b0b     selb_0     thr_3      selb_0_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_b0a     selb_0     thr_2      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_b0b     selb_0     thr_3      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_b1a     selb_1_m   thr_b_2    avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_b1b     selb_1     thr_3      selb_1_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_b1a     selb_1     thr_b_2    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_b1b     selb_1     thr_3      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_b2a     selb_2_m   thr_2      avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_b2b     selb_2     thr_b_3    selb_2_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_b2a     selb_2     thr_2      avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_b2b     selb_2     thr_b_3    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_b3a     selb_3_m   thr_b_2    avdd       avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_b3b     selb_3     thr_b_3    selb_3_m   avdd   sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_b3a     selb_3     thr_b_2    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_b3b     selb_3     thr_b_3    avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- tap selection
* The switches carry no DC current, so their resistance enters only the input
* pole. Wider switches lost more to their junctions than they gained.
* p side
xn_ap0     sig_p      sela_0     gp_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap1     tp_1       sela_1     gp_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap2     tp_2       sela_2     gp_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap3     tp_3       sela_3     gp_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap4     tp_4       sela_0     gp_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap5     tp_5       sela_1     gp_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap6     tp_6       sela_2     gp_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap7     tp_7       sela_3     gp_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap8     tp_8       sela_0     gp_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap9     tp_9       sela_1     gp_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap10    tp_10      sela_2     gp_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap11    tp_11      sela_3     gp_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap12    tp_12      sela_0     gp_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap13    tp_13      sela_1     gp_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap14    tp_14      sela_2     gp_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_ap15    tp_15      sela_3     gp_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_bp0     gp_0       selb_0     in_p       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_bp1     gp_1       selb_1     in_p       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_bp2     gp_2       selb_2     in_p       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_bp3     gp_3       selb_3     in_p       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* n side
xn_an0     sig_n      sela_0     gn_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an1     tn_1       sela_1     gn_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an2     tn_2       sela_2     gn_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an3     tn_3       sela_3     gn_0       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an4     tn_4       sela_0     gn_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an5     tn_5       sela_1     gn_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an6     tn_6       sela_2     gn_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an7     tn_7       sela_3     gn_1       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an8     tn_8       sela_0     gn_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an9     tn_9       sela_1     gn_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an10    tn_10      sela_2     gn_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an11    tn_11      sela_3     gn_2       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an12    tn_12      sela_0     gn_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an13    tn_13      sela_1     gn_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an14    tn_14      sela_2     gn_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_an15    tn_15      sela_3     gn_3       avss   sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_bn0     gn_0       selb_0     in_n       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_bn1     gn_1       selb_1     in_n       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_bn2     gn_2       selb_2     in_n       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_bn3     gn_3       selb_3     in_n       avss   sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- gain stages
* Each stage is a whole number of the servo's unit (one 3/0.13 um device and its
* tail, 7.7 uA at tt), with loads that are the replica's 28 kOhm over that number.
* Each then has the replica's gain to within the loading of its own devices, and
* the pairs sit in n-wells tied to their sources.
xp_t1p     s1_p       vtl        avdd       avdd   sg13_lv_pmos  w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u ; 3 units
xp_t1n     s1_n       vtl        avdd       avdd   sg13_lv_pmos  w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xp_1p      d1_n       in_p       s1_p       s1_p   sg13_lv_pmos  w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u ; 2.6 uA/um at tt, 1.2 um2 of gate behind the ladder
xp_1n      d1_p       in_n       s1_n       s1_n   sg13_lv_pmos  w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xr_s1      s1_p       s1_n       avss   rppd w=1u l=1.89u b=0                      ; a third of the replica's
xr_l1p     d1_p       avss       avss   rppd w=0.5u l=18.10u b=0                   ; a third of the replica's
xr_l1n     d1_n       avss       avss   rppd w=0.5u l=18.10u b=0

xp_t2p     s2_p       vtl        avdd       avdd   sg13_lv_pmos  w=84u l=0.3u ng=28 as=16.9p ad=16p ps=101.2u pd=94.64u ; 7 units
xp_t2n     s2_n       vtl        avdd       avdd   sg13_lv_pmos  w=84u l=0.3u ng=28 as=16.9p ad=16p ps=101.2u pd=94.64u
xp_2p      amp_n      d1_p       s2_p       s2_p   sg13_lv_pmos  w=21u l=0.13u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u
xp_2n      amp_p      d1_n       s2_n       s2_n   sg13_lv_pmos  w=21u l=0.13u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u
xr_s2      s2_p       s2_n       avss   rppd w=1u l=1.57u b=0                      ; twice a seventh of the replica's, for the law at slow_cold
xr_l2p     amp_p      avss       avss   rppd w=0.5u l=8.70u b=0                    ; gain 2.55 with the averaging pair
xr_l2n     amp_n      avss       avss   rppd w=0.5u l=8.70u b=0
xr_avg_p   amp_p      amp_cm     avss   rppd w=0.5u l=196.65u b=0                  ; 100 kOhm averaging pair
xr_avg_n   amp_n      amp_cm     avss   rppd w=0.5u l=196.65u b=0

* ---------------------------------------------------------------- transconductance servo
* One unit with 20 mV between its gates must give 2.75 times that between its
* drains, the drop of an equal current on 2.75 times the resistance. The error
* amplifier moves every tail through the master on vtl until it does, so the
* gains hold while gm/ID moves with the corner and the tail currents follow it.
xp_ia      rg_hi      vbt        ia_m       avdd   sg13_lv_pmos  w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; two fingers of vbt's master in series, 2.5 uA
xp_ia2     ia_m       vbt        avdd       avdd   sg13_lv_pmos  w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr_x       rg_hi      rg_lo      avss   rppd w=0.5u l=15.48u b=0                   ; 20 mV
xr_y       rg_lo      avss       avss   rppd w=0.5u l=267.54u b=0                  ; 0.34 V, so the replica's devices see the first stage's vds
xp_rt1     rs1        vtl        avdd       avdd   sg13_lv_pmos  w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xp_rt2     rs2        vtl        avdd       avdd   sg13_lv_pmos  w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xp_r1      o1         rg_lo      rs1        rs1    sg13_lv_pmos  w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_r2      o2         rg_hi      rs2        rs2    sg13_lv_pmos  w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr_rs      rs1        rs2        avss   rppd w=0.5u l=3.07u b=0
xr_r1      o1         avss       avss   rppd w=0.5u l=54.86u b=0                   ; 28 kOhm, the loads' unit
xr_r2      o2         avss       avss   rppd w=0.5u l=54.86u b=0
xp_ib1     o1         vbt        ib1_m      avdd   sg13_lv_pmos  w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as xp_ia
xp_ib1b    ib1_m      vbt        avdd       avdd   sg13_lv_pmos  w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_ib2     o2x        vbt        ib2_m      avdd   sg13_lv_pmos  w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_ib2b    ib2_m      vbt        avdd       avdd   sg13_lv_pmos  w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr_g       o2x        o2         avss   rppd w=0.5u l=43.03u b=0                   ; 2.75 times xr_x

* The error amplifier's tail is a copy of vtl, so its mirror needs no offset to
* drive the master at any corner. The limiter keeps the master below 15 uA: above
* it the replica's drains rise until its gain falls, which the op found at ff,
* 1.08 V, 100 C as a second state.
xp_et      es         vtl        avdd       avdd   sg13_lv_pmos  w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; half a unit, so the mirror balances at any current
xp_ek      es         vbt        avdd       avdd   sg13_lv_pmos  w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up, about 0.2 uA
xp_e1      ea_out     o1         es         es     sg13_lv_pmos  w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xp_e2      ea_d       o2x        es         es     sg13_lv_pmos  w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_ed      ea_d       ea_d       eds        avss   sg13_lv_nmos  w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_eo      ea_out     ea_d       eos        avss   sg13_lv_nmos  w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_edl     eds        vln        avss       avss   sg13_lv_nmos  w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn_eol     eos        vln        avss       avss   sg13_lv_nmos  w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc_ea      ea_out     avss       cap_cmim w=14u l=14u                              ; 0.3 pF, the loop's dominant pole
xn_tc      vtl        ea_out     tcs        avss   sg13_lv_nmos  w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four times xn_ed
xn_tcl     tcs        vln        avss       avss   sg13_lv_nmos  w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; 15 uA at most
xp_il      vln        vbt        avdd       avdd   sg13_lv_pmos  w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn_il      vln        vln        avss       avss   sg13_lv_nmos  w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_tm      vtl        vtl        avdd       avdd   sg13_lv_pmos  w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; master of every tail

* ---------------------------------------------------------------- enable
xn_enb     en_b       en         avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_enb     en_b       en         avdd       avdd   sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_eoff    ea_out     en_b       avss       avss   sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_toff    vtl        en         avdd       avdd   sg13_lv_pmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends witsense_thr_pga
