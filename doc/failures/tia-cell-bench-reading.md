# Cell bench of csa_tia reading K through the pair's impedance

## Case

The first tia_cell deck took the transimpedance from the test current of the Norton sources to the output and gave a damping factor of 0.692 at tt on the extracted layout, against 0.608 from the amplifier's tia bench on the same cell.

## Cause

The tia bench divides the output by the current that enters xp and xn, measured by ammeters at the pair's drains, so the pair's own output resistance and capacitance stay outside the figure. The cell bench's figure included the 1.8 kOhm and 190 fF of its Norton sources, which shunt part of the test current.

## Fix

The cell bench reads the current through ammeters at the cell's inputs, as the tia bench does. It then gave 0.604 at tt, and 0.648 on the schematic against the tia bench's 0.650.
