Stand-in trim deck whose log holds an error line

* ============================================================================
* standin_error_line.sp  --  a trim deck that reports an error yet exits cleanly
* ============================================================================

.param gain_code=15 offset_code=31 kcoup=0.67 didt_on=1
.include standin_drive.sp
xdiv       drive outp  0         standin_divider
r1         outn  0     1k

.control
set num_threads=1
tran 0.1n 50n
wrdata wave.txt v(outp,outn)
echo Error: planted for the log check
.endc
