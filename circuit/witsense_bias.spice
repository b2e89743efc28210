* ============================================================================
* witsense_bias.spice  --  reference mirror, cascode and DAC biases
* ============================================================================

.subckt witsense_bias iref vbp vbpo vbpcas vbncas vbn vdac avdd avss

* ---------------------------------------------------------------- reference mirror
* iref 0.36 V, vbp 0.71 V at tt. The NMOS master is a plain diode. Its copies sit
* under cascodes whose gate comes from a stacked replica, so their drains stay near
* the master's Vgs. The PMOS masters are plain diodes: a low-voltage cascode under
* them could not clear its saturation voltage when hot with a fast threshold. The
* folding sinks have a master of their own (vbn, below).
xn_ref   iref      iref      avss      avss   sg13_lv_nmos  w=4u     l=1u    ng=2   as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; 2.5 uA/um, gm/ID 14 at L 1, 2 um fingers as every NMOS source
xn_pgenc vbp       vbncas    npgen     avss   sg13_lv_nmos  w=5.5u   l=0.5u  ng=1   as=1.87p ad=1.87p ps=11.68u pd=11.68u   ; 1.8 uA/um, so npgen keeps the copy 55 mV past vdsat at ff 1.08 V 100 C and this cascode 57 mV at slow_cold
xn_pgen  npgen     iref      avss      avss   sg13_lv_nmos  w=4u     l=1u    ng=2   as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; one iref copy into the PMOS master
xp_ref   vbp       vbp       avdd      avdd   sg13_lv_pmos  w=6u     l=0.5u  ng=2   as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; 1.67 uA/um, gm/ID 12 at L 0.5, 3 um fingers as every PMOS source

* ---------------------------------------------------------------- folding-sink master
* The folding sinks copy a current that passes through a replica of the input-pair
* tail and one input device, so the replica tail sits at the main tail's drain voltage
* and carries its channel-length error. The fixed sinks then follow the tail over
* supply and temperature, and the CMFB split only mends what is left.
xp_vtail vtail     vbp       avdd      avdd   sg13_lv_pmos  w=12u    l=0.5u  ng=4   as=3.18p ad=2.28p ps=20.12u pd=13.52u   ; 2 iref copies at the tail density, 20 uA
xp_vin   vbnd      gate1     vtail     vtail  sg13_lv_pmos  w=16u    l=0.2u  ng=2   as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; input-pair density, 1.25 uA/um, gate at the input common mode
xn_vbn   vbnd      vbnd      avss      avss   sg13_lv_nmos  w=7.91u   l=1u    ng=4   as=2.10p ad=1.50p ps=14.00u pd=9.45u   ; sink density, 2.5 uA/um, so 33 sink fingers copy about 8.3 times its current; 7.91 um centres the output common mode over the corners
xr_vbn   vbnd      vbn       avss   rppd w=1u l=61u b=0          ; 16 kOhm and 1 pF, a 10 MHz filter, so the sinks do not follow vbp near the CM loop crossover
xc_vbn   vbn       avss      cap_cmim w=26u l=26u         ; 1 pF

* ---------------------------------------------------------------- output-stage master
* The second-stage loads get a master of their own. Their drains swing with the output
* common mode, and on the shared line that swing moved every PMOS source of the first
* stage and left the common-mode loop with about 20 degrees of margin.
xn_pgoc  vbpo      vbncas    npgo      avss   sg13_lv_nmos  w=5.5u   l=0.5u  ng=1   as=1.87p ad=1.87p ps=11.68u pd=11.68u   ; as xn_pgenc
xn_pgo   npgo      iref      avss      avss   sg13_lv_nmos  w=4u     l=1u    ng=2   as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; iref copy
xp_refo  vbpo      vbpo      avdd      avdd   sg13_lv_pmos  w=6u     l=0.5u  ng=2   as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; master of the second-stage loads

* ---------------------------------------------------------------- cascode biases
* vbpcas 0.45 V, vbncas 0.66 V at tt. vbpcas comes from a strong-inversion diode,
* which leaves the first-stage loads about 80 mV past saturation. vbncas is a sink
* density diode under a cascode-type diode at 0.44 of the cascode density, so the
* folding nodes sit about 40 mV below Vgs of the vbn master at tt, and the room between the
* sinks and their cascodes is shared at the hot fast crossings.
xn_pcas  vbpcas    iref      avss      avss   sg13_lv_nmos  w=4u     l=1u    ng=2   as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; iref copy
xp_pcas  vbpcas    vbpcas    avdd      avdd   sg13_lv_pmos  w=0.9u   l=0.6u  ng=1   as=0.306p ad=0.306p ps=2.48u pd=2.48u   ; W/L 1.5, Vsg near Vsg(cascode) + 0.3 V
xp_ncas  vbncas    vbp       avdd      avdd   sg13_lv_pmos  w=6u     l=0.5u  ng=2   as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; iref copy
xn_ncas  vbncas    vbncas    ncas_mid  avss   sg13_lv_nmos  w=15u    l=0.5u  ng=2   as=5.1p ad=2.85p ps=31.36u pd=15.76u   ; 0.44 of the OTA cascode density, which lowers the folding nodes and leaves the NMOS cascodes 57 mV at ff 1.32 V 100 C
xn_ncasf ncas_mid  ncas_mid  avss      avss   sg13_lv_nmos  w=4u     l=1u    ng=2   as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; sink density, the replica of a folding sink under its cascode

* ---------------------------------------------------------------- start-up trickle
* The bias has a state with no current: vbncas at avss blocks the copies that feed
* the PMOS masters, which in turn leave vbncas unfed. A long PMOS that is always on
* trickles about 0.1 uA into the vbncas diode, about 1 % of its normal current.
xp_kick  vbncas    avss      avdd      avdd   sg13_lv_pmos  w=0.15u  l=20u   ng=1   as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; always on, 0.05 to 0.2 uA over the corners

* ---------------------------------------------------------------- input-pair replica
* The replica runs at the main pair's density with 20 mV (iref times 2 kOhm of rppd)
* between its gates, so its current difference follows gm of the input pair.
xp_rtail rtail     vbp       avdd      avdd   sg13_lv_pmos  w=6u     l=0.5u  ng=2   as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; iref copy, 10 uA tail
xp_rep1  rdrain1   gate1     rtail     rtail  sg13_lv_pmos  w=12u    l=0.6u  ng=2   as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; main pair W/L at 3x area, 5 uA
xp_rep2  rdrain2   gate2     rtail     rtail  sg13_lv_pmos  w=12u    l=0.6u  ng=2   as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; the 20 mV higher gate, so less current
xp_rbias gate2     vbp       avdd      avdd   sg13_lv_pmos  w=6u     l=0.5u  ng=2   as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; iref copy into the gate resistors
xn_rdio1 rdrain1   rdrain1   avss      avss   sg13_lv_nmos  w=2u     l=1u    ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2.5 uA/um
xn_rdio2 rdrain2   rdrain2   avss      avss   sg13_lv_nmos  w=2u     l=1u    ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_rsub1 vdac      rdrain1   avss      avss   sg13_lv_nmos  w=2u     l=1u    ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; sinks I1 from the DAC master node
xn_rsub2 rcopy     rdrain2   avss      avss   sg13_lv_nmos  w=2u     l=1u    ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; I2 into a PMOS mirror
xp_rcopy rcopy     rcopy     avdd      avdd   sg13_lv_pmos  w=3u     l=0.5u  ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 1.67 uA/um
xp_rback vdac      rcopy     avdd      avdd   sg13_lv_pmos  w=3u     l=0.5u  ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; returns I2, so the DAC master carries I1 - I2
xp_dacm  vdac      vdac      avdd      avdd   sg13_lv_pmos  w=6u     l=2u    ng=1   as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 15 DAC units, so one unit is (I1 - I2)/15

* ---------------------------------------------------------------- replica gate resistors
* gate2 to gate1 is 2 units (20 mV at 10 uA), gate1 to avss 24 units, so the replica
* gates sit near the main pair's 0.25 V common mode.
xr_ofs1  gate2     gmid      avss   rppd w=1u l=3.6u b=0          ; 1.0 kOhm unit
xr_ofs2  gmid      gate1     avss   rppd w=1u l=3.6u b=0
xr_cm1    gate1     cm1       avss   rppd w=1u l=3.6u b=0
xr_cm2    cm1       cm2       avss   rppd w=1u l=3.6u b=0
xr_cm3    cm2       cm3       avss   rppd w=1u l=3.6u b=0
xr_cm4    cm3       cm4       avss   rppd w=1u l=3.6u b=0
xr_cm5    cm4       cm5       avss   rppd w=1u l=3.6u b=0
xr_cm6    cm5       cm6       avss   rppd w=1u l=3.6u b=0
xr_cm7    cm6       cm7       avss   rppd w=1u l=3.6u b=0
xr_cm8    cm7       cm8       avss   rppd w=1u l=3.6u b=0
xr_cm9    cm8       cm9       avss   rppd w=1u l=3.6u b=0
xr_cm10   cm9       cm10      avss   rppd w=1u l=3.6u b=0
xr_cm11   cm10      cm11      avss   rppd w=1u l=3.6u b=0
xr_cm12   cm11      cm12      avss   rppd w=1u l=3.6u b=0
xr_cm13   cm12      cm13      avss   rppd w=1u l=3.6u b=0
xr_cm14   cm13      cm14      avss   rppd w=1u l=3.6u b=0
xr_cm15   cm14      cm15      avss   rppd w=1u l=3.6u b=0
xr_cm16   cm15      cm16      avss   rppd w=1u l=3.6u b=0
xr_cm17   cm16      cm17      avss   rppd w=1u l=3.6u b=0
xr_cm18   cm17      cm18      avss   rppd w=1u l=3.6u b=0
xr_cm19   cm18      cm19      avss   rppd w=1u l=3.6u b=0
xr_cm20   cm19      cm20      avss   rppd w=1u l=3.6u b=0
xr_cm21   cm20      cm21      avss   rppd w=1u l=3.6u b=0
xr_cm22   cm21      cm22      avss   rppd w=1u l=3.6u b=0
xr_cm23   cm22      cm23      avss   rppd w=1u l=3.6u b=0
xr_cm24   cm23      avss      avss   rppd w=1u l=3.6u b=0

* ---------------------------------------------------------------- wire load estimate
cw_vbp     vbp       avss   20f
cw_vbpo    vbpo      avss   20f
cw_vbpcas  vbpcas    avss   10f
cw_vbn     iref      avss   20f
cw_vbncas  vbncas    avss   10f
cw_vdac    vdac      avss   10f

.ends witsense_bias
