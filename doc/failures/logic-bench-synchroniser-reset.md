# Logic bench missing a synchroniser without reset

## Case

A copy of csa_ctrl whose two synchroniser flip-flops kept their state in reset passed the first version of the logic bench with 0 failures.

## Cause

Such a copy differs only on a load in the two clocks after a reset ends, while range_req is high. The resets of the bench were placed at random over the run, and none of them ended inside that window.

## Fix

Every second reset of the bench ends inside the two clocks before a load edge, and a coverage check fails the run if no load in that window met range_req high. The copy then gave 256 failures, and the clean RTL still gave 0.
