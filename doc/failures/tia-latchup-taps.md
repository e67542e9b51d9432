# csa_tia n-diffusion too far from a substrate tap

## Case

The first run of Magic's full rules on csa_tia gave 105 errors of LU.2 (n-diffusion 15 um or more from a p-tap) on the cascodes, M_A, both sink rows and MQ.

## Cause

Only the tap ring at the cell's edge tied the substrate, and the middle of the transistor column lay up to 20 um from it.

## Fix

Three p+ tap rows cross the transistor column, below MQ, between the two sink rows and between the upper sink row and M_A, each on met1 into the left side of the ring, and a tap column stands beside the cascodes, strapped on met3 to M_A's upper vss strap. They cost 0.4 um of height between the sink rows. The next run gave no error.
