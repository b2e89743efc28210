Stand-in trim deck whose log reports a stalled step

* ============================================================================
* standin_stalled.sp  --  a trim deck with a failure line in its log
* ============================================================================

.param gain_code=15 offset_code=31 kcoup=0.67 didt_on=1
.include standin_drive.sp
xdiv       drive outp  0         standin_divider
r1         outn  0     1k

.control
set num_threads=1
tran 0.1n 50n
wrdata wave.txt v(outp,outn)
echo Timestep too small, planted for the log check
.endc
