# V_GS/R path of the DAC reference had no headroom

## Case

The first DAC reference summed its two shares in a pfet_01v8 diode (4/4) above the follower Mfollow, with Mvgs a nfet_01v8. The operating points left Mfollow in triode, its drain within 5 mV of its source at every corner but ff, 125 C, and idac wandered from 2.2 uA to 4.1 uA over the corners.

## Cause

The stack from vdd is the summing diode's V_SG, the V_DS of Mfollow and the V_GS of Mvgs. A long pfet_01v8 needs 1.2 V to 1.3 V of V_SG at a few microamperes and the nfet_01v8 near 0.7 V at -40 C, more than 1.62 V allows.

## Fix

Msum and Mdac are pfet_01v8_lvt (40/4) and Mvgs is a wide nfet_01v8_lvt (20/1) in weak inversion, whose V_GS also falls faster with temperature. Mfollow keeps at least 0.30 V of V_DS above its saturation voltage at ss, 1.62 V, -40 C.
