# Source-node capacitance of the drawn pair and tails

## Case

The first extraction of csa_pair (`signoff extract signoff/csa_pair.toml csa_pair`) put 72 fF on sp, against 10 fF of estimated wiring in the schematic: 22.6 fF to xp, 18.3 fF to ibp, 8.7 fF to inp, 7.8 fF to stp and about 15 fF to vdd, vss, ct and sn.

## Cause

Most of it is the kit generator's source and drain stripes. The pair's li stripes run beside each other for 300 um of finger edge, and the tails' drain stripes face their 2 um gates for 200 um. The tails were first drawn with met1 along every stripe, as the generator does by default.

## Fix

The tails' stripes were left on li and collected by met1 bars, as the pair's already were, which brought sp to 67 fF (ibp 16.0 fF, stp 7.1 fF). The coupling to xp and inp acts as C_gs does and does not lift the 5 V/V range, so the source-node row of csa_pair measures only the part to AC ground, 42 fF to 45 fF over the corners. With the drawn pair, `signoff sim signoff/csa.toml ac --corner ss_cold` gave bw_ratio 1.119 and peak_5 0.54 dB at vcm 0.2 V, against 1.102 and 0.57 dB before. The 15 fF aimed at for the pair's wiring is not met, because the li fringe of the tails' drain stripes to their gates alone is 16 fF and comes with the device.
