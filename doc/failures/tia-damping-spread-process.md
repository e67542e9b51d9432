# Damping spread over the transistor corners

## Case

With the tracking reference in place, K of the transimpedance stage still spanned 0.586 (ss_rclow_cold) to 0.740 (ff_rchigh_hot) over tt, the locked corners and the crossings, against the 0.6 to 0.7 that leaves room for the layout. The runs were the tia and ac benches on the extracted pair and degeneration, with csa_tia's extracted netlist edited to each size below (the old drawing's parasitics) and csa_bias from its netlist.

## Attempts

| Change | K, lowest | K, highest | Ratio |
|---|---|---|---|
| tracking reference alone | 0.586 | 0.740 | 1.26 |
| M_A twice as wide, C_X 8 x 8 um | 0.568 | 0.747 | 1.31 |
| as above, 60 fF fixed on tp and tn | 0.476 | 0.635 | 1.33 |
| as above without the 60 fF, cascodes 160/0.3 um | 0.474 | 0.572 | 1.21 |
| and M_A at L = 0.18 um, R_L 38 um | 0.594 | 0.649 | 1.09 |

## Cause

K followed the transistor corner, not the passives: ff_cold read 0.675 and ss_rclow_cold 0.586 with the same low-corner passives, the same temperature and M_A's g_m within 3%. The fixed load on tp and tn left the ratio as it was, so the capacitance at the drains was not the cause. At ff, M_A at 0.15 um and its 0.15 um cascode have g_m/g_ds near 9 against 18 at ss, so the cascoded drain resistance fell to about 26 kOhm against about 130 kOhm, in parallel with R_L of about 8 kOhm, and the open-loop gain fell with it.

## Fix

M_A at L = 0.18 um and the cascodes at 160/0.3 um, with the tracking reference's g_m devices at M_A's length. K was then re-centred with R_L (33 um) and C_X (8 x 8 um) and the load current at 7/6 of the core's, which gave 0.633 to 0.683 over the fifteen corners on the same edited netlist.
