# Synthesis of csa_ctrl without a delay target

## Case

The first run of the OpenROAD flow wrote an empty clock_period.txt, and Yosys mapped csa_ctrl with ABC but without a delay target. No row failed, because the logic meets 20 ns with ease.

## Cause

The flow takes ABC's period from the SDC with a pattern that matches only a literal number after -period, or a variable named clk_period. The constraints of csa_ctrl give the period through the variable period.

## Fix

flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 20000, and the next run's clock_period.txt read 20000.
