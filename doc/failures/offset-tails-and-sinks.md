# 5 V/V offset sigma of 8.3 mV

## Case

The first whole sign-off run (schematic, 30 samples at tt) gave an offset sigma of 8.3 mV in the 5 V/V range and 2.1 mV in the 20 V/V range, against 2.5 mV. Runs with mismatch switched on in one cell at a time (16 samples each) put 4.7 mV in csa_pair and 3.4 mV in csa_tia, with the followers at 0.4 mV and every other cell at zero.

## Cause

The tails (200/1 um, 200 uA) and the sinks at xp (64/1 um fixed, 10/1 um steered by csa_cmfb) were plain current sources. A tail's current error is referred to the input through R_deg/2, which is 3.45 kOhm in the 5 V/V range, and a sink's through 1/G_m,eff, near 3.8 kOhm. At 5 V/V both therefore come out four to six times larger than at 20 V/V, as the plan's budget warns.

## Fix

The tails became 200/2 um with 0.5 kOhm (0.1 V) of res_high_po in each source, and the fixed sinks 128/2 um over 0.5 kOhm. The steered sinks became 28/2.8 um over 1 kOhm. The references of both mirrors carry the scaled resistor too. Runs with mismatch on single devices then showed that the degeneration resistors themselves dominated once they were small (1.9 mV from 5/13 um resistors in the fixed sinks), so each grew to 185 um2 to 580 um2.

A first try with 400/2 um tails and 192/2 um sinks met the offset but loaded the source nodes and xp. bw_ratio rose to 1.24 and peak_5 to 1.06 dB at ss_cold with vcm = 0.2 V, and K reached 0.77 at ff_hot. With the steered sinks at 20/2 um, scratch runs of the start-up bench found the common-mode loop's control node near 1.0 V at four corners and the output common mode at 0.21 V at the hot corners, so 28/2.8 um sinks replaced them and brought that node to 0.83 V to 0.85 V. The smaller devices, C_P of 24 by 24 um and C_X of 11.25 by 11.25 um restored the ac rows and K. The offset bench then gave 1.09 mV at 20 V/V and 2.29 mV at 5 V/V (30 samples).
