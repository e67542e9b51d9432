# C_X too close to other met3

## Case

The same first DRC run of csa_tia gave 13 errors of capm.11 (MIM cap spacing to unrelated met3 under 1.34 um) along the left and lower edges of C_X.

## Cause

C_X's plate was 0.75 um from the nb spine on met3 at the left edge and 1.3 um above the met3 landing of its own top-plate lead, which the rule counts as unrelated because it is not the bottom plate.

## Fix

C_X moved 0.7 um to the right and 0.3 um up. The plate size did not change.
