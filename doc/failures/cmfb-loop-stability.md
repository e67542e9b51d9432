# Output common-mode loop unstable at first

## Case

The first csa_cmfb had a 4/0.5 pfet_01v8_lvt pair with a 4/1 mirror load and 1 pF on vcmc. A loop-gain run at tt (the loop broken at vcmc with a large inductor, the sink gates loaded by a replica) gave 43 dB at low frequency, a unity-gain frequency of 168 MHz and a phase margin of -8 degrees.

## Cause

The error amplifier's output resistance was near 150 kOhm, not the megaohm assumed, so 1 pF put the dominant pole near 1 MHz and the crossover beyond the poles of the transimpedance stage and of the mirror (a 2/2 mirror alone sat near 45 MHz).

## Fix

The pair went to 2/1 at 5 uA a side, and the mirror and the I_RF sinks to L = 1 um at one density. With 2 pF on vcmc the same run gave 19 MHz and 71 degrees. The cell carries 3 pF of MIM for margin over the corners, and the row cmfb_pm judges it at every corner.
