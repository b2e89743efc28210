* ============================================================================
* harness.spice  --  strap, spiral, reference and code drivers
* ============================================================================

* ---------------------------------------------------------------- code bit
.func codebit(code, bit) {floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit + 1))}

* ---------------------------------------------------------------- mutual inductor
* Package and strap from vdig to the digital load, spiral floating between inp and inn.
* R2 is 20 Ohm at 27 C with the copper tempco, which gives Q 4.5 at 1 GHz. vseries
* is a source in the spiral, 0 V unless a deck sets series (in V). The linearity
* bench sweeps it and the offset bench sets it.
.subckt witsense_coupler vdig load inp inn avss kcoup=0.67 series=0
lpkg       vdig      pkg        1n
rpkg       pkg       strap_top  0.1
l1         strap_top strap_mid  0.5n
r1         strap_mid load       0.08
l2         inp       spiral_mid 14.4n
vseries    spiral_mid spiral_r  {series}
r2         spiral_r  inn        20 tc1=3.9e-3
k12        l1        l2         {kcoup}
css_top    inp       strap_top  50f
css_bottom inn       load       50f
csub_p     inp       avss       15f
csub_n     inn       avss       15f
.ends witsense_coupler

* ---------------------------------------------------------------- digital load
* The load current is the integral of a di/dt waveform with 0.3 ns edges, given in
* mA/ns by the node didt. idle is the quiet current in A.
.subckt witsense_load load avss didt idle=50m
gint       0         charge     didt      0    1
cint       charge    0          1
rint       charge    0          1e12
bload      load      avss       i = {idle} + 1e6*v(charge)
.ends witsense_load

* ---------------------------------------------------------------- reference current
* 10 uA from a source with 1 MOhm and 1 pF of output impedance.
.subckt witsense_iref iref avdd avss
isrc       avdd      iref       10u
rsrc       iref      avss       1meg
csrc       iref      avss       1p
.ends witsense_iref

* ---------------------------------------------------------------- trim code drivers
* Each pin is driven through 1 kOhm from a static level, as in use, so operating
* points and AC runs see the code too.
.subckt witsense_codes g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 avss gain_code=15 offset_code=31 level=1.2
vg0 sg0 avss dc {level*codebit(gain_code, 0)}
vg1 sg1 avss dc {level*codebit(gain_code, 1)}
vg2 sg2 avss dc {level*codebit(gain_code, 2)}
vg3 sg3 avss dc {level*codebit(gain_code, 3)}
vg4 sg4 avss dc {level*codebit(gain_code, 4)}
vo0 so0 avss dc {level*codebit(offset_code, 0)}
vo1 so1 avss dc {level*codebit(offset_code, 1)}
vo2 so2 avss dc {level*codebit(offset_code, 2)}
vo3 so3 avss dc {level*codebit(offset_code, 3)}
vo4 so4 avss dc {level*codebit(offset_code, 4)}
vo5 so5 avss dc {level*codebit(offset_code, 5)}
rg0 sg0 g0 1k
rg1 sg1 g1 1k
rg2 sg2 g2 1k
rg3 sg3 g3 1k
rg4 sg4 g4 1k
ro0 so0 o0 1k
ro1 so1 o1 1k
ro2 so2 o2 1k
ro3 so3 o3 1k
ro4 so4 o4 1k
ro5 so5 o5 1k
.ends witsense_codes

* ---------------------------------------------------------------- throttle pins
* The throttle's codes and enable, driven through 1 kOhm like the trim codes. The
* sensor's own benches keep the throttle enabled at its top code with the zero
* untrimmed. At code 8 some mismatch samples then assert on a quiet rail, and the
* comparator's hysteresis makes that operating point a latch which ngspice reaches
* only through a transient of several minutes. The throttle's benches set both codes.
.subckt witsense_throttle_codes t0 t1 t2 t3 z0 z1 z2 z3 z4 z5 z6 z7 en avss
+ thr_code=15 zero_code=128 enable=1 level=1.2
vt0 st0 avss dc {level*codebit(thr_code, 0)}
vt1 st1 avss dc {level*codebit(thr_code, 1)}
vt2 st2 avss dc {level*codebit(thr_code, 2)}
vt3 st3 avss dc {level*codebit(thr_code, 3)}
vz0 sz0 avss dc {level*codebit(zero_code, 0)}
vz1 sz1 avss dc {level*codebit(zero_code, 1)}
vz2 sz2 avss dc {level*codebit(zero_code, 2)}
vz3 sz3 avss dc {level*codebit(zero_code, 3)}
vz4 sz4 avss dc {level*codebit(zero_code, 4)}
vz5 sz5 avss dc {level*codebit(zero_code, 5)}
vz6 sz6 avss dc {level*codebit(zero_code, 6)}
vz7 sz7 avss dc {level*codebit(zero_code, 7)}
ven sen avss dc {level*enable}
rt0 st0 t0 1k
rt1 st1 t1 1k
rt2 st2 t2 1k
rt3 st3 t3 1k
rz0 sz0 z0 1k
rz1 sz1 z1 1k
rz2 sz2 z2 1k
rz3 sz3 z3 1k
rz4 sz4 z4 1k
rz5 sz5 z5 1k
rz6 sz6 z6 1k
rz7 sz7 z7 1k
ren sen en 1k
.ends witsense_throttle_codes
