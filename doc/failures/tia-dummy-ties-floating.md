# Dummies of csa_tia floating while LVS matched

## Case

With the snake ends mended, `signoff extract signoff/csa_tia.toml csa_tia` still reported that port vss lacked one nfet_01v8_lvt source, and named the unmatched net at (12.635, 98.6), the source of MBC2.

## Cause

Each vss strap on met2 started at the inner edge of the substrate ring (0.6 um from the cell edge), while its via1 to the ring sat at 0.3 um, so the strap stopped 0.14 um short of the via's met2 pad. MBC2's source was the only device on such a strap that LVS could see. The dummies of M_A, of both sink rows and of MQ hung on the same kind of strap and floated as well, but LVS drops shorted dummies, so their open ties passed unseen. M_A's sources reached vss only through the tap column beside the cascodes.

## Fix

Every vss strap starts at the centre of the ring, over its via. The extraction then matched, and every dummy's gate, source and drain are on vss.
