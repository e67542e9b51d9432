# Logic fault stopping the gate netlist

## Case

With the range_load fault planted (the range register loaded on every clock), `make ctrl` stopped in scripts/netlist_ctrl.py with "port node 'cycle_start' reaches no cell", so a fault entry built with `make all` could not reach the logic bench.

## Cause

Once the register loads on every clock, cycle_start is read by nothing, and Yosys leaves the port unconnected. The netlist writer refuses a port that reaches no cell, to catch a port list that does not match the synthesised module.

## Fix

The fault entry has no build. The logic bench compiles rtl/csa_ctrl.sv itself, so the patched RTL is what the row simulates, and the netlist writer keeps its check. In a patched copy the bench gave 1650 failures.
