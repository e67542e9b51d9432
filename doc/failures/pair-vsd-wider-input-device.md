# Gain at the bottom of the common-mode range with the tracking reference

## Case

The function row at fs_hot and ff_hot_lv with vcm 0 V missed by 13.5% and 10.4% before the tracking reference. With it, the ac bench's gain_20 at fs_hot and vcm 0 V fell to 17.17 V/V, a 14.2% error, because a constant-g_m current for nfet_01v8_lvt rises faster with temperature than the pfet reference, which raises V_xp. The runs were the ac bench on the extracted pair and degeneration, with csa_tia's extracted netlist edited to each size and csa_bias from its netlist.

## Attempt

M_A twice as wide (320 um a side) at the same current lowered V_xp by 43 mV at fs_hot and 44 mV at ff_hot_lv (schematic operating points), and the pair's output resistance recovered with its V_SD:

| Change | fs_hot, vcm 0 V | ff_hot_lv, vcm 0 V |
|---|---|---|
| tracking reference, M_A 160/0.15 um | 14.2% | 9.6% |
| M_A 320/0.15 um | under 7.4% | 10.2% |
| M_A 320/0.18 um, cascodes 160/0.3 um, R_L 33 um, loads at 7/6 | 9.6% | 9.6% |

## Cause

The pair's output resistance, r_o (1 + g_m R_deg/2), falls as its V_SD nears V_DS,sat, and it divides the signal current with the stage's input resistance R_F/(1 + a). The longer M_A gives back part of the lower V_xp through its higher V_T (V_xp 0.526 V at fs_hot against 0.552 V before the wider device), and the open-loop gain sets the input resistance.

## Fix

M_A 320/0.18 um. Both corners meet the row by about 0.4% of gain, which is what this stage's V_xp allows at the 1.7 mA budget. A further step would take a longer pair, which moves the 5 V/V range's source-node zero and was not run.
