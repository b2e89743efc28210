* ============================================================================
* witsense_offset_dac.spice  --  6-bit steered offset current DAC
* ============================================================================

.subckt witsense_offset_dac fold_p fold_n vdac dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+ dac_b_0 dac_b_1 dac_b_2 dac_b_3 dac_b_4 dac_b_5 avdd avss

* ---------------------------------------------------------------- binary-weighted sources
* A unit is 0.4/2 um against the 6/2 um master, about 110 nA at tt. Bit k is 2^k
* fingers of the unit, so every bit keeps the unit's density.
xp_src0  bit0      vdac      avdd      avdd   sg13_lv_pmos  w=0.4u   l=2u    ng=1   as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; 1 unit
xp_src1  bit1      vdac      avdd      avdd   sg13_lv_pmos  w=0.8u   l=2u    ng=2   as=0.272p ad=0.152p ps=2.96u pd=1.56u   ; 2 units
xp_src2  bit2      vdac      avdd      avdd   sg13_lv_pmos  w=1.6u   l=2u    ng=4   as=0.424p ad=0.304p ps=4.52u pd=3.12u   ; 4 units
xp_src3  bit3      vdac      avdd      avdd   sg13_lv_pmos  w=3.2u   l=2u    ng=8   as=0.728p ad=0.608p ps=7.64u pd=6.24u   ; 8 units
xp_src4  bit4      vdac      avdd      avdd   sg13_lv_pmos  w=6.4u   l=2u    ng=16  as=1.336p ad=1.216p ps=13.88u pd=12.48u   ; 16 units
xp_src5  bit5      vdac      avdd      avdd   sg13_lv_pmos  w=12.8u  l=2u    ng=32  as=2.552p ad=2.432p ps=26.36u pd=24.96u   ; 32 units

* ---------------------------------------------------------------- steering pairs
* A set bit sends its current to fold_p, a clear bit to fold_n, so the common-mode
* current into the folding nodes is the same at every code.
xp_stp0  fold_p    dac_b_0   bit0      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum switch, carries at most 3.6 uA
xp_stn0  fold_n    dac_0     bit0      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stp1  fold_p    dac_b_1   bit1      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stn1  fold_n    dac_1     bit1      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stp2  fold_p    dac_b_2   bit2      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stn2  fold_n    dac_2     bit2      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stp3  fold_p    dac_b_3   bit3      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stn3  fold_n    dac_3     bit3      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stp4  fold_p    dac_b_4   bit4      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stn4  fold_n    dac_4     bit4      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stp5  fold_p    dac_b_5   bit5      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_stn5  fold_n    dac_5     bit5      avdd   sg13_lv_pmos  w=0.5u   l=0.13u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- wire load estimate
cw_vdac    vdac      avss   10f

.ends witsense_offset_dac
