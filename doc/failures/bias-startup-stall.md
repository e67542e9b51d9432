# Bias start-up stalled for 2 us at ss, -40 C

## Case

The start-up bench with the 100 ns ramp at ss, 1.62 V, -40 C held ibias near 73 nA for about 2 us after the ramp before the bias latched to 8.2 uA. The other corners settled within 0.25 us.

## Cause

Mkick injected current from vdd into ncasc, so its source rose with the node it was charging. With ncasc at 0.56 V, start at 1.28 V and the cold threshold raised by body effect, Mkick was in weak inversion. The PMOS side stayed nearly off (pgate at 0.84 V) and the loop gain at that current was too low to regenerate quickly.

## Fix

Mkick now pulls pgate to vss. Its source sits at ground, so it conducts hard while start is high, and the PMOS devices turn on at once. ibias settles within 2% in under 0.1 us after the fast ramp at every corner, and Mkick carries under 30 pA once the bias runs.
