# 5 V/V peaking raised by the range switch's stripes

## Case

The first drawing of csa_degen kept met1 along every source and drain stripe of MSW, as the kit's generator draws it. With that layout extracted in the models configuration, `signoff sim signoff/csa.toml ac --corner ss_cold` gave peak_5 of 1.09 dB and bw_ratio of 1.186 at vcm 0.2 V, against 0.72 dB and 1.103 on the schematic.

## Cause

The extraction put 12.6 fF between mp and mn, most of it the sidewall of the interleaved met1 and li stripes of the 100 um switch, and about 18 fF from each of mp and mn to vss, most of it the bottom plate of C_P. In the 5 V/V range the switch is off and mp and mn follow sp and sn through R20 and C_P, so these capacitances load the source nodes, the mp-mn part twice over because it is differential. The same run on the extracted netlist with the mp-mn capacitor deleted gave peak_5 of 0.91 dB.

## Fix

The stripes of MSW stay on li, and eight met1 bars across the switch, mp and mn in turn, collect them into a spine on each side. The mp-mn capacitance fell to 8.4 fF, and the same run gave peak_5 of 1.03 dB and bw_ratio of 1.171. The row still missed by 0.03 dB at that corner. What remained came from the bottom plates of C_P and the li stripes, which the drawing cannot remove, and the pair's well on ct took it back (failure note on the pair's wells on its own sources).
