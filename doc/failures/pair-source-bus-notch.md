# Metal3 notch on the sn bus of csa_pair

## Case

The same first DRC run of csa_pair failed met3.2 in Magic and m3.2 in KLayout (metal3 spacing under 0.3 um) at x = 44.8 um, where the sn bus takes both a source spine of the pair and a riser from the upper tail row.

## Cause

The via2 pad of the spine and the via3 pad of the riser are 0.5 um squares on a 0.4 um bus, 0.8 um apart. Each stood 0.05 um out of the bus on both sides and left a 0.295 um notch between them.

## Fix

The risers of the upper tail row moved from 5.0 um to 5.5 um off the cell's axis, which leaves 1.05 um between the pads.
