# Pair and tail diffusion too far from their well taps

## Case

The first drawing of csa_pair had one tap row at the bottom of the pair's n-well and one at the top of the tails' n-well. `signoff run signoff/csa_pair.toml --only drc,lvs` matched LVS but failed Magic's LU.3 rule (P-diff distance to N-tap must be under 15 um) at 80 places, along the top of the pair's fingers and along the bottom of the lower tail row.

## Cause

The pair's fingers are 15 um tall, so the top of their diffusion sat 16.2 um from a row below them. The lower tail row sat 22 um from the row at the top of the tails' well.

## Fix

Each well's taps became a ring round the well, still drawn as one block with one strap to its net (ct for the pair, vdd for the tails). No diffusion is then more than about 10.5 um from a tap. DRC passed and LVS was unchanged.
