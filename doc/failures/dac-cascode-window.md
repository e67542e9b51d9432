# Output cascode fell out of saturation at low codes or crushed the sinks at full scale

## Case

The shared output cascode carries anything from nothing to 21.7 uA, so its source moves by about 0.2 V over the code range at 125 C. With the idle cascode at zero current it was in triode and loaded xp with 7 fF to 12 fF. Turning the idle side off by its gate moved the trouble to code 0 and small codes at ff, 125 C (12.8 fF, up to 25 fF with a 6 um cascode), while every lower cascode bias let the sinks drop out of saturation at full scale at ss, 125 C (INL 0.75 LSB to 1.8 LSB).

## Cause

The window between the sinks' saturation voltage plus the switch drops (about 0.2 V at ss, 125 C) and xp less the cascode's own saturation voltage (0.45 V less 0.12 V to 0.15 V) is narrower than the 124:1 current span allows in weak inversion.

## Fix

A keeper of eight quarter sinks (1.4 uA, Mkeep_p and Mkeep_n) is added on each side. It keeps both cascodes in saturation at every code and cuts the span to 17:1. Being equal on both sides it adds no offset, only a common-mode load of 1.4 uA on xp and xn. The sinks went to 2/7.5 um a quarter (same area, lower saturation voltage), the range and sign switches to 2 um, and Rref to 160 um. The sum node now stays within 0.18 V to 0.37 V over the corners, INL stays at or under 0.26 LSB and the added load on xp at or under 10.1 fF.
