Stand-in trim deck with an unknown subcircuit

* ============================================================================
* standin_broken.sp  --  a trim deck that ngspice must reject
* ============================================================================

.param gain_code=15 offset_code=31 kcoup=0.67 didt_on=1
.include standin_drive.sp
xdiv       drive outp  0         nokit_divider
r1         outn  0     1k

.control
set num_threads=1
tran 0.1n 50n
wrdata wave.txt v(outp,outn)
.endc
