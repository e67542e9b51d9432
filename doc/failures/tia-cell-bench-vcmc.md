# Cell bench of csa_tia off its operating point

## Case

The first tia_cell deck held vcmc at 0.81 V, its operating point at tt in the amplifier. At ss_cold the operating point gave tp at 0.637 V, below xp at 0.651 V, and a damping factor of 0.771.

## Cause

The deck feeds the pair's current and ibt at their tt values of 200 uA and 10 uA at every corner, while csa_bias lets them follow the constant-g_m law (144 uA and 7.3 uA at ss_cold). With vcmc fixed, the share of MQ no longer balanced xp, so the current in R_F fell to nothing. In the amplifier csa_cmfb moves vcmc until the followers' output is at 0.45 V.

## Fix

A DC servo in the deck sets vcmc so that the followers' output common mode is 0.45 V, and a filter of 1 GOhm and 1 F holds it over the AC sweep. At tt it settles at 0.810 V, where csa_cmfb settles (0.811 V), and at ss_cold tp sits at 1.16 V.
