# Wire loads of csa_pair on a floating node

## Case

The first netlist of csa_pair had no vss port, and its wire-load capacitors went to a local net named vss. The ac bench stopped with a singular matrix at xpair.vss.

## Cause

The pair cell had no substrate connection of its own, so its estimated well and wire capacitance had no return.

## Fix

csa_pair takes vss as its second port, as every other leaf cell does. The layout needs it for the substrate ties as well.
