# 5 V/V peaking with the pair's wells on its own sources

## Case

With csa_degen drawn and extracted and the rest on the schematic, the pair's wells on their own sources and the source-node loads that the planned layout gives (about 40 fF of n-well and 10 fF of wiring on each), `signoff sim signoff/csa.toml ac --corner ss_cold` gave peak_5 of 1.03 dB and bw_ratio of 1.17 at vcm 0.2 V, against 1 dB and 1.2. The same run on the schematic alone gave 0.66 dB and 1.10.

## Cause

In the 5 V/V range the switch is off, so the capacitance of the switch nodes mp and mn (C_P's bottom plates, the switch's junctions and their wiring, about 30 fF each) reaches the source nodes through R20 and C_P. Together with the well of a pair tied to its sources it lifts the 5 V/V response above its own pole, as the plan's G_m(s) says. The pair's layout would have added more.

## Fix

Both ways of tying the pair's well were run on the schematic with the planned loads, the pair's well on its own sources (A) and one shared well on the centre tap ct (B). B was re-centred by shortening R5 from 20.06 um to 15.55 um and R20 from 2.78 um to 1.85 um, because the body effect lowers G_m,eff by 14% at 20 V/V and 19% at 5 V/V.

| Figure (schematic with planned loads) | A, own sources | B, well on ct |
|---|---|---|
| peak_5, ss_cold, vcm 0.2 V | 0.66 dB | 0.36 dB |
| bw_ratio, ss_cold, vcm 0.2 V | 1.10 | 1.12 |
| bw_20, ss_cold, vcm 0.2 V | 166.5 MHz | 150.7 MHz |
| bw_20, ss_hot, vcm 0 V | 148.3 MHz | 132.9 MHz |
| function_tt (top, tt) | 2.01 % | 2.54 % |
| function, worst (top, ff_hot, vcm 0 V) | 6.65 % | 7.60 % |
| offset_5, 30 samples, tt | 2.22 mV | 2.22 mV |

B was kept: it halves the 5 V/V peaking, which is the row that the drawn core threatens, for about 10% of bandwidth (the stretch row was lost in both) and one point of gain error. The offset is the same once both ranges are re-centred, because every term referred through R_deg/2 is multiplied by 1+eta and R_deg/2 is shorter by the same factor. csa_pair and csa_degen gained the port ct, and C_P grew from 24 um to 28 um square to bring bw_ratio back to 1.10 with the drawn degeneration (`signoff sim signoff/csa.toml ac --corner ss_cold`: peak_5 0.57 dB, bw_ratio 1.10 at vcm 0.2 V, schematic pair and transimpedance stage).
