# Damping of csa_tia alone at fixed bias

## Case

With the damping factor as the row of csa_tia's own configuration (0.55 to 0.75), the tia_cell bench on the extracted layout gave 0.547 at ss_cold, while the amplifier's tia bench on the same extracted cell gave 0.605 there.

## Cause

The cell bench feeds fixed currents, so g_m of M_A and the sinks moves with mobility and threshold against resistors that move with their own corner. In the amplifier the constant-g_m bias holds g_m*R, which is what keeps K in its window. At fixed bias K of the cell spreads from 0.56 to 0.76 over the corners, against 0.62 to 0.73 in the amplifier.

## Fix

The cell's row is its natural frequency, at least 100 MHz, which the settling and bandwidth rows need of the stage and which the fixed bias does not carry out of the amplifier's range. The bench still prints K, and the locked damping rows judge K on the amplifier with the extracted cell.
