# Range switch's share of the 20 V/V gain loss at fs_hot

## Case

At fs_hot (fs, 1.98 V, 125 C) with vcm 0 V the top bench on the extracted core read gain_20 of 17.30 V/V and gain_5 of 4.60 V/V, a gain error of 13.5% against the function row's 10% (`signoff sim signoff/csa_crossings.toml top --corner fs_hot`). An operating point there put 144.9 Ohm into the range switch against 102.3 Ohm at vcm 0.2 V, because its V_SG is only V_ct (0.69 V), and left the pair 0.151 V of V_SD against 0.117 V of V_DS,sat, with g_ds at 9% of g_m.

## Attempt

The switch was made ten times wider (1000/0.35 um) on the schematic to bound its share. ac on the schematic (`signoff sim ... ac --schematic`) gave:

| Corner | gain_20, switch 100/0.35 um | gain_20, switch 1000/0.35 um |
|---|---|---|
| fs_hot, vcm 0 V | 17.52 | 18.50 |
| tt, vcm 0 V | 20.27 | 21.21 |

The ratio of fs_hot to tt moves from 0.864 to 0.872, so once the gain is re-centred at tt the switch's spread costs about 1% of the 13.5%. The same switch put peak_5 at 1.89 dB at tt, because its off-state capacitance reaches the source nodes through C_P in the 5 V/V range.

## Cause

The loss is in the pair. Its output resistance, r_o (1 + g_m R_deg/2), is about 7 kOhm in the 20 V/V range at fs_hot with vcm 0 V against the transimpedance stage's input resistance of about R_F/(1+a), so about a fifth of the signal current is lost in the 20 V/V range and a twentieth in the 5 V/V range, which matches the 13.5% and 7.7% errors.

## Fix

The switch stays at 100/0.35 um. The pair's V_SD is raised at its other end, through a lower V_xp in the transimpedance stage (the wider M_A of section 12 of the architecture).
