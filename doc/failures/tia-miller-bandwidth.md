# Transimpedance stage limited by the Miller capacitance of M_A

## Case

The first cut of csa_tia had M_A (nfet_01v8_lvt, 160/0.15) driving tp directly. An ac run at tt on the schematic, with ideal 10 uA bias references, gave 137 MHz in both ranges and no peaking, and raising R_L from 3 kOhm to 5 kOhm moved the bandwidth by only 4%. The 20 V/V gain was 15.3 V/V, and more R_F would have cost bandwidth that was not there.

## Cause

The gate-drain capacitance of M_A is multiplied by the stage gain and lands on xp, so C_X was near 0.5 pF and the stage was heavily overdamped. The output resistance of M_A at L = 0.15 um also held the open-loop gain a near 5, whatever R_L was.

## Fix

M_A got an nfet_01v8_lvt cascode whose gate sits two V_GS above ground (MBC1, MBC2), so M_A keeps V_DS equal to its own V_GS at every corner. The same ac run then gave 320 MHz at 20 V/V, which left room to raise R_F to 24.6 kOhm for gain.
