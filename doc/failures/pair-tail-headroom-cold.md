# 5 V/V lift at the top of the common-mode range when cold

## Case

At the crossings ss_rclow_cold (ss, 1.62 V, -40 C, low R and C) and sf_cold (sf, 1.62 V, -40 C), with vcm at 0.2 V, `signoff sim signoff/csa_crossings.toml ac` on the extracted core gave bw_ratio of 1.241 and 1.243 (at most 1.2) and peak_5 of 1.22 dB and 0.86 dB (at most 1 dB). The same corners at vcm 0 V gave 1.09 and 1.07.

## Cause

The tails run out of headroom at the top of the common-mode range when cold. An operating point on the schematic at ss_rclow_cold and vcm 0.2 V left the 200/2 um tail 0.268 V of V_SD against a V_DS,sat of 0.187 V. Near the edge of saturation its gate-drain capacitance grows, and the pair bench (`signoff sim signoff/csa_pair.toml pair`) read 534 fF from sp to AC ground at ss_cold with vcm 0.2 V against 294 fF at vcm 0 V. That capacitance sets the zero of the 5 V/V range, and the tail's lower output resistance, which sits in parallel with R_deg/2 in the half circuit, raises gain_5 by 5% at the same time. The low-resistance corner makes it worse, because the constant-g_m current rises as 1/R^2 while the drop on the tail resistor rises as 1/R.

## Attempts

| Attempt | Tails | bw_ratio, ss_rclow_cold, vcm 0.2 V | peak_5 there | Netlist |
|---|---|---|---|---|
| 0 | 200/2 um, 20 fingers of 10 um | 1.183 | 0.88 dB | schematic |
| 1 | 300/2 um, MBIAS 15 um, same current | 1.253 | 1.24 dB | schematic |
| 2 | 140/2 um, 20 fingers of 7 um, MBIAS 7 um, same current | 1.135 | 0.66 dB | schematic |
| 2 | as above, drawn | 1.194 | 0.997 dB | extracted core |

A wider tail lowers V_DS,sat by 34 mV but brings more junction and overlap capacitance than the margin saves. A narrower one does the reverse and wins, because its capacitance falls faster than its headroom. Attempt 2 on the extracted core gave bw_ratio 1.187 and peak_5 0.65 dB at sf_cold with vcm 0.2 V.

## Fix

The tails are 140/2 um, drawn as 20 fingers of 7 um in the same floorplan, and MBIAS is 7/2 um so that the mirror ratio and the current stay. The tail keeps 0.271 V against 0.219 V of V_DS,sat at ss_rclow_cold and vcm 0.2 V. The cost is tail mismatch (about 8% more in the 5 V/V budget) and a higher gain_5 at the top of the common-mode range when cold: function at ss_rclow_cold read 8.43% at vcm 0.2 V (limit 10%), and offset_sigma_5 read 1.97 mV on 30 samples at tt (`signoff sim signoff/csa.toml offset --corner tt --samples 30`). Both crossing rows pass with little margin.

## The pair's well on its own sources, measured again

Section 12 of the architecture names a second way, in which the pair's junction capacitance leaves R5 because each device sits in its own well on its own source. It was run on the schematic with the 140/2 um tails, the loads that the planned layout gives (40 fF of n-well and 10 fF of wiring on each source node), R5 at 20.06 um and R20 at 2.78 um to re-centre both gains without the body effect, and C_P unchanged (`signoff sim ... ac --schematic --at vcm=0.0,0.2`). It was not drawn, so these figures are schematic ones.

| Figure, vcm 0.2 V | Well on ct (kept) | Well on own sources |
|---|---|---|
| peak_5, ss_rclow_cold | 0.66 dB | 1.35 dB |
| bw_ratio, ss_rclow_cold | 1.135 | 1.161 |
| peak_5, sf_cold | 0.38 dB | 0.95 dB |
| bw_ratio, sf_cold | 1.125 | 1.144 |
| peak_20, ss_rclow_cold | 0.28 dB | 0.80 dB |

The well on ct stays. The n-well's capacitance to ground lifts the 5 V/V range more than the junction across R5 does, as the earlier note on the pair's well found at ss_cold.
