# ct port stub of csa_pair too small on its own

## Case

On the copy with the pair well's tap ring and strap deleted (the planted layout fault), Magic and KLayout also reported met2.1 and met2.6 (metal2 width and area) at the ct port on the left edge, besides the expected LVS mismatch and nwell.4.

## Cause

The ct port stub was 0.125 um long, from the ring's implant edge to the cell's edge, and was only legal while the strap from the tap ring continued it. The fault that ties the well to vdd also leaves the stub alone.

## Fix

The stub runs on over the substrate ring to x = 0.6 um, 0.23 um2 of metal2, so it is legal with or without the strap. The patched copy of the vdd fault then passed DRC and LVS, as a slip made in both the schematic and the layout would.
