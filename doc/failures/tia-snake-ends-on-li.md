# Feedback and load resistors of csa_tia open at their ends

## Case

The first drawing of csa_tia passed Magic's full DRC, but `signoff extract signoff/csa_tia.toml csa_tia` reported 27 nets in the layout against 18 in the schematic: xp and xn each lacked one res_high_po end and tp lacked two. Both ends of RFP, RFN, RLP and RLN were nets of their own.

## Cause

R_F and R_L are drawn as snakes by the kit's generator (four strips for each half of R_F, two for each half of R_L). The generator leaves the two ends of a snake on li, with no mcon and no met1, unlike a straight strip, whose heads carry both. The via1 landings on those ends touched nothing below met1.

## Fix

Every landing on a snake end gets its own mcon and met1 pad, and the bridge between the inner ends of RLP and RLN (the centre tap tcm) gets one on each end. The next extraction matched, with the snakes at 150 um (R_F) and 53 um (R_L), the schematic's lengths.
