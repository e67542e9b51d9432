# Wide sink resistors of csa_tia drawn narrower than asked

## Case

RS was first drawn as eight strips of 7.075 um (four in parallel for each of RSP and RSN) and RQ as four strips of 4 um, with the kit's res_high_po_2p85 generator. DRC gave met1.2 errors at the via landings on RQ's ends, which stood outside the heads.

## Cause

The generator clamps the strip width at its wmax of 2.85 um, so every strip was drawn 2.85 um wide whatever was asked. A strip of 2.85 um would also extract as sky130_fd_pr__res_high_po_2p85, another model than the schematic's res_high_po.

## Fix

RS is twenty strips of 2.83 um, ten in parallel for each side in the order ABBA five times, and RQ is eight strips of 2 um, four for each side. LVS merges them back to the schematic's 28.3 um and 8 um. The kit's model gives ten parallel strips of 2.83 um 0.1% less resistance than one strip of 28.3 um, because each strip carries its own head.
