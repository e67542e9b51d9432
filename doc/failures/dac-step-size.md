# Trim step 65% above 0.4 mV

## Case

The first whole sign-off run (schematic, 30 samples at tt) passed every trim row, but the trim bench's points showed the input-referred offset moving by 0.65 mV a code at 20 V/V and 0.69 mV at 5 V/V, against the 0.4 mV step of the specification. The large step had hidden part of the 5 V/V offset, since the range reached 20 mV instead of 12.4 mV.

## Cause

I_lsb of 0.70 uA (16 quarter fingers on the reference of 2.8 uA) had been set before the signal path's G_m,eff was final, and was not checked against it.

## Fix

The reference mirror of csa_dac has 27 quarter fingers in place of 16, so I_lsb is 0.41 uA. Two samples of the trim bench then read 0.38 mV a code at 20 V/V and 0.39 mV to 0.40 mV at 5 V/V.
