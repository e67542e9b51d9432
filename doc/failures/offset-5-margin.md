# 5 V/V offset sigma short of its margin

## Case

`make offset100` (100 samples at tt, schematic) gave an offset sigma of 2.33 mV in the 5 V/V range, against 2.5 mV on 30 samples. A 30-sample sigma scatters by about 13%, so the drawn core's new deal of the fixed seed could exceed the limit about one time in four. The margin asks for about 1.9 mV.

## Cause

A linear run that puts a 1 mV gate offset on each transistor in turn, and a 1% change on each resistor, and weights each by the kit's mismatch coefficient, gave 2.13 mV in all: the tails 1.18 mV, the fixed sinks 1.07 mV, the pair 0.96 mV, the steered sinks MQP and MQN 0.68 mV, the tail and sink resistors 0.40 mV each, M_A 0.36 mV and the followers 0.33 mV (each figure for both sides). The tails and the fixed sinks, the two largest, sit against headroom: the tails keep 0.13 V above V_DS,sat at ss_cold with vcm 0.2 V, and the sinks 0.14 V at ff_hot, where xp is only 0.44 V.

## Fix

Each attempt below was run on the schematic (`signoff sim signoff/csa.toml ac --corner ss_cold` and `tia --corner ff_hot`, and the linear run at tt).

| Attempt | Linear sigma, 5 V/V | Result |
|---|---|---|
| tail resistors 0.5 to 1 kOhm | 1.76 mV | peak_5 1.88 dB at ss_cold, vcm 0.2 V: the tails leave saturation |
| tail resistors 0.75 kOhm | about 1.95 mV | peak_5 1.13 dB at ss_cold, vcm 0.2 V |
| sink resistors 0.5 to 1 kOhm | about 1.95 mV | K 0.81 at ff_hot: the sinks leave saturation and load xp |
| tails 300/3 and sinks 192/3 | 1.78 mV | peak_5 1.66 dB at ss_cold and K 0.78 at ff_hot |
| tails 200/2.5 | 1.93 mV (with the kept changes) | peak_5 1.04 dB at ss_cold, vcm 0.2 V |
| tails 240/2.4 | about 1.9 mV | peak_5 1.01 dB at ss_cold, vcm 0.2 V |
| sinks 256/2 over 0.75 kOhm, or 128/3 | 1.84 mV, 1.90 mV | K 0.82 and 0.79 at ff_hot; a smaller C_X that restores K lifts peak_5 over 1 dB |
| kept: tail and sink resistors of twice the area at the same value, MQP and MQN 56/2.8 over 1.5 kOhm | 2.05 mV | every row held |

The kept change brought `make offset100` to 2.22 mV at 5 V/V and 1.01 mV at 20 V/V on the schematic. The remaining terms are bound by the tails' headroom at ss_cold and the sinks' at ff_hot, where each further attempt failed a binding row. Once csa_pair (with its well on ct), csa_degen and csa_tia were drawn, `make offset100` on the extracted core gave 1.95 mV at 5 V/V and 0.95 mV at 20 V/V, and the locked 30-sample row read 2.03 mV and 1.00 mV (`signoff run signoff/csa.toml --only spec`). The drawn core's new deal sits near the 1.9 mV that the margin asks for. The change from 2.22 mV is within the scatter of two 100-sample estimates (about 7% each) together with the drawn devices' own junctions, and no further change was made.
