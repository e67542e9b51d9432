# 20 V/V gain 12% low at ff_hot

## Case

With both gains set at tt, the top bench at every corner (schematic, signoff sim of top) read 17.6 V/V in the 20 V/V range at ff_hot with vcm = 0 V, a gain error of 12.0% against the 10% of the function row. ff_cold read 18.7 V/V. The ac bench gave the same figures.

## Cause

A breakdown of the ac gain at 1 MHz into pair, transimpedance and follower showed the followers at 0.86 V/V at tt and 0.835 V/V at the fast corners. The nfet_01v8_lvt followers at L = 0.15 um have g_ds of 7% of g_m at tt and 10% at ff_hot, with 1.35 V across them, and that conductance loads the output like a resistor to ground. The transimpedance stage loses a further 3% to 4% at ff_hot through its lower loop gain, and vcm = 0 V costs 3% at the hot corners.

## Fix

Followers of 64/0.25 um in place of 40/0.15 um, which roughly halves g_ds, and both gains set 1% to 1.5% high at tt, so the spread sits about the nominal value. The top bench then read 1.4% at tt and 7.3% at ff_hot with vcm = 0 V.
