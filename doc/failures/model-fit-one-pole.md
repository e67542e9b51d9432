# Two-pole fit accepting a one-pole response

## Case

A test fitted a one-pole response of 150 MHz and expected a failure. The fit passed and gave f0 of 3.8 GHz and zeta of 12.8.

## Cause

A single pole leaves no u^4 term in (A / |H|)^2 - 1, and the least-squares fit found a small positive one from rounding. The parameters that follow from it put 2 zeta omega_0 DT at 1.2, where the model's semi-implicit Euler step is no longer accurate.

## Fix

The fit refuses zeta above 2. The transistors' fits lie between 0.63 and 0.80 at the five corners.
