# 5 V/V offset row on the deal of the redrawn stage

## Case

After csa_tia was redrawn for the tracking reference, the offset bench's 30 mismatch samples at tt (`make offset100`, extracted core, first 30 of 100) read a 5 V/V sigma of 2.61 mV against the row's 2.5 mV. The 100 samples read 2.33 mV, where the same command had read 1.95 mV on the stage before.

## Cause

ngspice deals mismatch in instance order, and the redrawn stage extracts more devices, so every device after the pair and the degeneration draws a new sample. The old and new offsets of the same 30 seeds correlate by 0.76 in the 5 V/V range, and their difference has a sigma of 1.7 mV, which is the fixed sinks at xp and xn being dealt again. On 240 samples of seeds 101 to 340, outside those that the rows use, the 5 V/V sigma was 2.14 mV for the new stage and 2.27 mV for the old one, so the design did not lose offset. The row had about 15% of margin on its population, and a 30-sample sigma moves by about 13%.

The split tails dominate the 5 V/V offset. A tail current error flows through R5 between the source nodes, so it is referred to the input as about I times R5/2, eight times more than in the 20 V/V range.

## Attempts

The runs used the offset bench on the extracted core with the stage's netlist edited to each change, seeds 1 to 30 and 101 to 340.

| Change | Seeds 1 to 30 | Seeds 101 to 340 | Cost |
|---|---|---|---|
| none | 2.61 mV | 2.14 mV | |
| RS twice as long and RNB with it | 2.43 mV | 1.95 mV | sinks keep 0.056 V over V_DS,sat at sf_hot, K reaches 0.71 there |
| RS 2 um wide and 58 um long, RNB twice as long | 2.47 mV | 1.98 mV | as above |
| RS half as wide | 2.52 mV | 2.04 mV | resistor mismatch rises |
| sinks twice as wide | 2.51 mV | 2.02 mV | none measured |
| RS doubled and the sinks twice as wide | 2.37 mV | 1.89 mV | K 0.639 to 0.745 and bw_5 104 MHz at ff_rchigh_hot before C_X is re-tuned |
| R_F, R5 and R20 scaled by 0.85 with RS doubled | 2.24 mV | 1.82 mV | 20 V/V gain down 8.5% before re-centring, the range switch a larger share of R_deg |

## Fix

None in this revision. The row stands on signoff/pending with its figure. The lasting fix is a lower impedance level of the path (R_F and R_deg together, with the switch re-sized so that it stays a small share of the 20 V/V degeneration) or larger tails, each to be judged again at the cold crossings where the tails' capacitance sets bw_ratio.
