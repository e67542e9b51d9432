# 5 V/V range lifted by the dummy switches

## Case

With half-size dummy switches on both sides of the range switch and C_P of 1 pF across the 20 V/V resistors, an ac run at tt on the schematic gave 5.2 V/V at 798 MHz with 3.9 dB of peaking, against 377 MHz and no peaking at 20 V/V. The bandwidth ratio was 2.1 and peak_5 failed.

## Cause

In the 5 V/V range the dummies are on, so their channel capacitance (about 150 fF each) hangs on the switch nodes, and those reach the source nodes through R20 and C_P. Any capacitance on the source nodes adds a zero at 1/(2 pi R_deg/2 C_S) in the 5 V/V range, where g_m R_deg/2 is near 10, so the response rose by several times before the transimpedance stage rolled off.

## Fix

The dummies were removed and the range switch went to 100/0.35. The switch gate is still driven with edges of about 20 ns, which keeps the channel-charge current near 15 uA against the 200 uA tails. The top bench prints the output error 30 ns after the range change, which is the run that shows whether the dummies are missed. The same ac run then gave 503 MHz with 0.3 dB of peaking at 5 V/V.
