* ----------------------------------------------------------------------------
* trim_fixture.sp   Behavioural amplifier for the trim search tests
* ----------------------------------------------------------------------------
* Offsets (V), temperature drifts (V/K) and trim steps (V) of the 20 V/V and
* 5 V/V ranges, chosen so that the search has to walk past its first guess.
*
*   Range   offset    drift   step
*   20      +3.3e-3   +5e-6   0.38e-3
*   5       -5.1e-3   +3e-6   0.43e-3

.param vid = 0
.param rng = 0
.param s   = 0
.param m   = 0

.param gain   = {20 - 15 * rng}
.param offset = {3.3e-3 - 8.4e-3 * rng}
.param drift  = {5e-6 - 2e-6 * rng}
.param step   = {0.38e-3 + 0.05e-3 * rng}

Vcm   inn   0    dc 0.1
Vid   inp   inn  dc {vid}

Bdiff diff  0    v = {gain} * (v(inp, inn) + {offset} + {drift} * (temper - 27) - (2 * {s} - 1) * {m} * {step})
Bp    outp  0    v = 0.45 + v(diff) / 2
Bn    outn  0    v = 0.45 - v(diff) / 2
