Witsense quiet DC: output offset with the rail quiet, DC operating points

* ============================================================================
* quiet_dc.sp  --  quiet-rail operating points for the offset probes
* ============================================================================

.include harness.spice
.include ../circuit/witsense.spice

.param vdd=1.2 kcoup=0.67

* ---------------------------------------------------------------- point table
* vpoint selects one row of a table that the bench appends as .func lines
* (point_vdd, point_gain, point_offset, point_series), so that one session and one
* model load serve every point. ngspice starts each point of a DC sweep from the one
* before and falls back to a full operating point where that fails to converge, which
* on this circuit is most points. The circuit's own temperature is written beside each
* point, so that a row read back can be checked against the point it should be.
vpoint     point     0          0
btemper    temperature 0        v = temper

* ---------------------------------------------------------------- supplies and reference
bavdd      avdd      0          v = point_vdd(v(point))
bvdig      vdig      0          v = point_vdd(v(point))
xiref      iref      avdd       0          witsense_iref

* ---------------------------------------------------------------- trim pins
* As witsense_codes, through 1 kOhm from a level that follows the row's supply.
bg0        sg0       0          v = v(avdd)*codebit(point_gain(v(point)), 0)
bg1        sg1       0          v = v(avdd)*codebit(point_gain(v(point)), 1)
bg2        sg2       0          v = v(avdd)*codebit(point_gain(v(point)), 2)
bg3        sg3       0          v = v(avdd)*codebit(point_gain(v(point)), 3)
bg4        sg4       0          v = v(avdd)*codebit(point_gain(v(point)), 4)
bo0        so0       0          v = v(avdd)*codebit(point_offset(v(point)), 0)
bo1        so1       0          v = v(avdd)*codebit(point_offset(v(point)), 1)
bo2        so2       0          v = v(avdd)*codebit(point_offset(v(point)), 2)
bo3        so3       0          v = v(avdd)*codebit(point_offset(v(point)), 3)
bo4        so4       0          v = v(avdd)*codebit(point_offset(v(point)), 4)
bo5        so5       0          v = v(avdd)*codebit(point_offset(v(point)), 5)
rg0        sg0       g0         1k
rg1        sg1       g1         1k
rg2        sg2       g2         1k
rg3        sg3       g3         1k
rg4        sg4       g4         1k
ro0        so0       o0         1k
ro1        so1       o1         1k
ro2        so2       o2         1k
ro3        so3       o3         1k
ro4        so4       o4         1k
ro5        so5       o5         1k

* ---------------------------------------------------------------- throttle pins
* As witsense_throttle_codes: top code, zero untrimmed, enabled.
bt0        st0       0          v = v(avdd)
bt1        st1       0          v = v(avdd)
bt2        st2       0          v = v(avdd)
bt3        st3       0          v = v(avdd)
bz7        sz7       0          v = v(avdd)
ben        sen       0          v = v(avdd)
rt0        st0       t0         1k
rt1        st1       t1         1k
rt2        st2       t2         1k
rt3        st3       t3         1k
rz0        0         z0         1k
rz1        0         z1         1k
rz2        0         z2         1k
rz3        0         z3         1k
rz4        0         z4         1k
rz5        0         z5         1k
rz6        0         z6         1k
rz7        sz7       z7         1k
ren        sen       ten        1k

* ---------------------------------------------------------------- quiet strap and spiral
* The series source sits between the spiral's terminal and the macro's inp. In DC
* that is the same loop as the coupler's own vseries, and it can follow the table.
vdidt      didt      0          0
xload      load      0          didt       witsense_load
xcoupler   vdig      load       coil_p     inn        0          witsense_coupler kcoup={kcoup}
bseries    inp       coil_p     v = point_series(v(point))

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

* ---------------------------------------------------------------- sweeps
* The bench appends the .control section: one DC sweep of vpoint for each
* temperature, each writing outp - outn, the output common mode less avdd/2 and
* the CMFB's sense node less its reference.

.end
