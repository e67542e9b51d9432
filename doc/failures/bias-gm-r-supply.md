# Constant-g_m product of the bias followed the supply

## Case

The first csa_bias was a plain beta multiplier: Mgm (15/0.25, diode) and Mdeg (60/0.25, K = 4) with an NMOS cascode mirror and no PMOS cascodes. Operating points over the corners gave g_m(Mgm)*R_gm of 1.25 at tt, 1.62 V and 1.39 at tt, 1.98 V (27 C), and 1.19 (ss, 1.62 V, -40 C) to 1.44 (ff, 1.98 V, 125 C). Process alone moved it by less than 1%.

## Cause

Mgm holds its V_SD at its own V_SG, but the V_SD of Mdeg is vdd less I*R_gm less the NMOS side, so it follows the supply. At L = 0.25 um the channel-length modulation of the two devices then sets a supply-dependent current ratio, and g_m*R follows it.

## Fix

Mgm and Mdeg each get a PMOS cascode (Mgmc, Mdegc) whose gate is pcasc, 0.2 V below pgate through Rpc, so both hold V_SD near 0.2 V whatever the supply. g_m(Mgm)*R_gm then stays within 1.29 to 1.32 over the same corners, and g_m times a 1/20 um res_high_po within 1.016 to 1.043 with the resistor corners included.
