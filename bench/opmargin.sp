Witsense opmargin: operating points of the bias, core and DAC at gain codes 0 and 31

* ============================================================================
* opmargin.sp  --  operating point, saturation margins and output common mode
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 vdig=1.2 kcoup=0.67 offset_code=31

* ---------------------------------------------------------------- supplies and reference
vavdd      avdd      0          {vdd}
vvdig      vdig      0          {vdig}
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim pins
* Codes 0 and 31 are all gain bits low or high, so one level source sets them all.
xcodes     nc0 nc1 nc2 nc3 nc4 o0 o1 o2 o3 o4 o5 0 witsense_codes gain_code=0 offset_code={offset_code} level={vdd}
xthrottle  t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten 0 witsense_throttle_codes level={vdd}
vgain      gain_level 0       0
rgain0     gain_level g0      1k
rgain1     gain_level g1      1k
rgain2     gain_level g2      1k
rgain3     gain_level g3      1k
rgain4     gain_level g4      1k

* ---------------------------------------------------------------- quiet strap and spiral
vdidt      didt      0          0
xload      load      0          didt       witsense_load
xcoupler   vdig      load       inp        inn        0          witsense_coupler kcoup={kcoup}

* ---------------------------------------------------------------- macro and loads
xdut       avdd 0 iref inp inn outp outn g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5
+          t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 ten throttle ready witsense
cload_p    outp      0          300f
cload_n    outn      0          300f
cthrottle  throttle  0          20f

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.sum_p)=0.25 v(xdut.sum_n)=0.25
* rshunt (1 TOhm from each node, 1 pA at most) lets the operating point settle where
* the throttle's comparator sits near its trip point, as on some mismatch samples.
.options method=gear reltol=1e-4 rshunt=1e12

* ---------------------------------------------------------------- runs
* witsense.opmargin writes the print lines of every device after each op.
.control
set num_threads=1
op
echo opmargin run code0
print v(outp) v(outn) v(avdd)
*PRINT_DEVICES*
let level = v(avdd)
set supply = "$&level"
alter vgain dc = $supply
op
echo opmargin run code31
print v(outp) v(outn) v(avdd)
*PRINT_DEVICES*
.endc

.end
