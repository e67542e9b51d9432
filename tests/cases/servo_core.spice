* ----------------------------------------------------------------------------
* servo_core.spice   Behavioural amplifier core for the servo benches
* ----------------------------------------------------------------------------
* Offsets (V), temperature drifts (V/K) and trim steps (V) of the 20 V/V and
* 5 V/V ranges, chosen so that the trim search has to walk past its first
* guess. The range and the trim code are read from the pins as the core
* reads them, and the inputs draw no current.
*
*   Range   gain   offset    drift   step
*   20      20     +3.3e-3   +5e-6   0.38e-3
*   5        5     -5.1e-3   +3e-6   0.43e-3

.subckt csa_core vdd vss inp inn outp outn rng5 rng5_b trim_5 trim_4 trim_3 trim_2 trim_1 trim_0

.param offset_20 = 3.3e-3
.param offset_5  = -5.1e-3

* range, 1 for 5 V/V, and the signed code
Brange  range  vss  v = v(rng5, vss) > 0.5 * v(vdd, vss) ? 1 : 0
Bcode   code   vss  v = (1 - 2 * v(trim_5, vss) / v(vdd, vss)) * (16 * v(trim_4, vss)
+                       + 8 * v(trim_3, vss) + 4 * v(trim_2, vss) + 2 * v(trim_1, vss)
+                       + v(trim_0, vss)) / v(vdd, vss)

* input-referred error
Berror  error  vss  v = v(range) > 0.5
+                       ? {offset_5} + 3e-6 * (temper - 27) + 0.43e-3 * v(code)
+                       : {offset_20} + 5e-6 * (temper - 27) + 0.38e-3 * v(code)

Bdiff   diff   vss  v = (v(range) > 0.5 ? 5 : 20) * (v(inp, inn) + v(error))
Bp      outp   vss  v = 0.45 + v(diff) / 2
Bn      outn   vss  v = 0.45 - v(diff) / 2

.ends csa_core
