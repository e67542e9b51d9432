# Model DC gain read before the range change had settled

## Case

The first Icarus run of csa_model_tb at known parameters read a DC gain of 5.00053 in the 5 V/V range against a parameter of 5.0, while the 20 V/V range read its gain within 1e-9.

## Cause

The first DC point of the 5 V/V range follows the last sine point of the 20 V/V range, so the output steps by about 30 mV there. The point was read 10 decay time constants later, which leaves about 5e-5 of that step, or 2.6 uV of the 5 mV read at the 1 mV probe.

## Fix

DC points wait 20 time constants (parameter HOLD), and the sine points keep 10. The same run then read 5.00000004.
