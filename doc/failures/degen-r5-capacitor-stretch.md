# 150 MHz with a 5 V/V zero that follows the passives

## Case

The stretch rows ask 150 MHz in both ranges at every locked corner. After the re-centring of the transimpedance stage, bw_20 read 119 MHz at ss_hot with vcm 0 V, and f0 spanned 108 MHz (ss_hot) to 162 MHz (ff_cold) over tt, the locked corners and the crossings, with f0 at ss_rclow_cold 157 MHz and at sf_cold 132 MHz. The 5 V/V range's source-node zero follows the junction capacitance, so bw_ratio already reached 1.19 at ss_rclow_cold with vcm 0.2 V.

## Attempt

One try, on the ac and tia benches with the extracted pair and degeneration and csa_tia's extracted netlist edited to the new sizes: a MIM capacitor of 8 x 8 um (about 128 fF) across each half of R5, between sp or sn and ct, so that the zero is set by R5 and a MIM rather than by the junction.

| Figure | Without | With 8 x 8 um across R5 |
|---|---|---|
| bw_5, lowest | 114.8 MHz (ff_rchigh_hot) | 142.7 MHz (ff_rchigh_hot) |
| bw_20, lowest | 119.3 MHz (ss_hot) | 122.1 MHz (ss_hot) |
| bw_ratio | 0.939 to 1.192 | 1.084 to 1.393 |
| peak_5, highest | 0.24 dB | 0.70 dB |

## Cause

The capacitor lifts the 5 V/V range alone, and the spread of bw_ratio stays at about 1.28 because it comes from the tails' capacitance on the source nodes at vcm 0.2 V when cold, which the capacitor does not remove. The 20 V/V range is set by f0. Lifting bw_20 at ss_hot from 119 MHz to 150 MHz needs f0 about 26% higher at every corner, which puts f0 near 200 MHz at ss_rclow_cold and sf_cold near 166 MHz, above the 175 MHz and 144 MHz that keep the cold rows met.

## Fix

None. The capacitor is not kept, and the stretch rows stay on signoff/pending with their best figures and this analysis.
