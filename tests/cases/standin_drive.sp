* ============================================================================
* standin_drive.sp  --  square di/dt drive for the stand-in deck
* ============================================================================

vdrive     drive 0     pwl(0 0 10n 0 10.3n 1 30n 1 30.3n -1 50n -1 50.3n 1 70n 1 70.3n -1 90n -1)
