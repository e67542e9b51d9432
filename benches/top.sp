* top.sp   Whole amplifier with its control logic on a sense ramp
* ----------------------------------------------------------------------------
* Both trim codes are zero.

.param vdd=1.8 vcm=0.1 code20=0 code5=0

.include range_fixture.sp

.end
