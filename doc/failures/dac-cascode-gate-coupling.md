# xp coupled into xn through the cascode gates

## Case

With the output cascodes in place, the ac run at code -31 (tt, 20 V/V) drew a current from xn equal to 15.8 fF of capacitance for a signal on xp alone.

## Cause

Both cascode gates sat on idac, a high-impedance node (the PMOS output of csa_bias and Rref in series with the large sink gate capacitance). The C_GD of Mcas_p moved that node by several percent of the xp signal, and the conducting Mcas_n turned it into current at xn.

## Fix

Cgate (30/30 um MIM, near 1.8 pF) holds idac still. The coupling fell under 0.3 fF at every corner.
