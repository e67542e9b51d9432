# Range-change bench ran another mismatch sample than the trim bench

## Case

The switch bench takes each range's trim code from the trim search and then runs the whole amplifier on benches/range_fixture.sp with the same seed. Its sample 1 at tt took the codes -4 and -9, whose residuals in the trim bench are -0.165 mV and 0.023 mV. With the input held at zero in the 20 V/V range, the same run read -2.14 mV of input-referred offset (`signoff sim signoff/csa.toml switch --corner tt --samples 2`, with the fixture as it was). switch_error still read small, because it is taken against the line fitted to the run's own ramp, which holds whatever offset the run has.

## Cause

ngspice deals mismatch in instance order. The fixture placed its four kit buffers of the logic inputs ahead of the amplifier, so their devices took the first draws of the seed and the amplifier got another sample than in the trim bench's fixture, where it is the first instance.

## Fix

Every whole-circuit fixture (range_fixture.sp, startup.sp, supply.sp) places its own cells after the amplifier, and a unit test holds the amplifier as the first instance of each. The range fixture holds the input at zero for four clock periods in each range, and measure.switch fails unless the offset read there, against the range's fitted gain, is the trim bench's residual within 0.05 mV. The same run at revision cd15628 read -0.1648 mV and 0.0225 mV against residuals of -0.1647 mV and 0.0229 mV for sample 1, and 0.0483 mV and 0.0420 mV against 0.0482 mV and 0.0419 mV for sample 2. switch_error became 0.514 mV and 0.505 mV, against 0.59 mV and 0.57 mV in the CI run at 91dc397.
