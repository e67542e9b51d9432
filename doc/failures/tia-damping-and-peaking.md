# Damping at the edge of its range, or 5 V/V peaking

## Case

With the cascoded stage and no explicit C_X, the tia bench at tt (schematic, temporary bias stand-in) gave K = 0.74 at f0 = 370 MHz, inside the 0.55 to 0.75 of the specification by only 0.01. Raising R_L to bring K to 0.62 made the ac bench peak by 1.4 dB in both ranges.

## Cause

The zero that the source-node capacitance adds in the 5 V/V range, and the one that C_P adds in the 20 V/V range, fell just below f0 of the stage, so any damping under about 0.74 showed as peaking of the whole amplifier.

## Fix

C_X of 0.3 pF of MIM between xp and xn puts f0 near 210 MHz, and R_L of 8.8 kOhm a half restores K to 0.66. The zeros now fall above f0, so they widen the response instead of peaking it. The same runs gave 252 MHz with 0.36 dB at 20 V/V and 283 MHz with 0.54 dB at 5 V/V.
