# Logic bench judging the outputs before the power-on reset

## Case

The first run of the logic bench on the clean RTL reported four failed checks at 0.001 ns, with rng5, range_act, rng5_b and trim unknown at a falling edge of clk.

## Cause

The drivers start 1 ps into the run, and clk then goes from x to 0, which is a falling edge. The scoreboard compared the outputs there, before the power-on reset at 1 ns had set the flip-flops.

## Fix

The scoreboard compares the outputs and the model's gain only once rst_n is no longer x. The reset checks and the count of unknown outputs are made 0.5 ns after each assertion of rst_n, from the power-on reset on. The run then gave 0 failures.
