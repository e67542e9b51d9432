# Trim DAC loaded xp with 100 fF

## Case

The first csa_dac steered its sinks (0.5/16 um a quarter) through triode NMOS switches into one sum node, and two more triode switches took that node to xp or xn. An ac run at 100 MHz (tt, 20 V/V, xp and xn at 0.5 V) read 104 fF added to xp at code +31 and 19 fF at code 0, against a budget near 15 fF.

## Cause

An on switch is a few kilohms, so xp saw the whole sum node and, through the bit switches, the drains of every selected sink. The sinks alone have 62 um of drain width.

## Fix

The sign switches now take the sum to sum_p or sum_n, and an output cascode (Mcas_p, Mcas_n, 4/0.5) carries each to xp or xn. The cascode gates sit 0.3 V above the sink gates (idac*Rref), so the sinks and switches are hidden behind a saturated device. The added load is 3.3 fF to 7.2 fF at 0.5 V and at most 10.1 fF at 0.45 V over the corners. See also dac-cascode-gate-coupling.md and dac-cascode-window.md.
