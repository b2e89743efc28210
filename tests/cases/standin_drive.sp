* ============================================================================
* standin_drive.sp  --  square di/dt drive for the stand-in deck
* ============================================================================

vdrive     drive 0     pwl(0 0 10n 0 10.3n 1 20n 1 20.3n -1 30n -1 30.3n 1 40n 1 40.3n -1 50n -1)
