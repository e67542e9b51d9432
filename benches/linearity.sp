* linearity.sp   DC transfer of both gain ranges over the full-scale input
* ----------------------------------------------------------------------------
* The differential input is swept around vcm over the input that gives
* 400 mV of output in each range: 20 mV each way at 20 V/V, 80 mV at 5 V/V.

.include ../spice/csa_core.spice

.param vdd=1.8 vcm=0.1 rng=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm and 50 fF, driven around vcm
vcm    cm 0 {vcm}
vid    d 0 0
einp   sinp cm d 0 0.5
einn   sinn cm d 0 -0.5
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* range and trim code, static
vrng   rng5   0 {rng*vdd}
vrngb  rng5_b 0 {(1-rng)*vdd}
vt5    trim_5 0 0
vt4    trim_4 0 0
vt3    trim_3 0 0
vt2    trim_2 0 0
vt1    trim_1 0 0
vt0    trim_0 0 0

xdut   vdd 0 inp inn outp outn rng5 rng5_b trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 csa_core

* comparator inputs
cinp_c outp 0 70f
cinn_c outn 0 70f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* 20 V/V range
dc vid -20m 20m 2m
let vod = v(outp) - v(outn)
wrdata linearity_20.txt vod

* 5 V/V range
alterparam rng=1
reset
dc vid -80m 80m 8m
let vod = v(outp) - v(outn)
wrdata linearity_5.txt vod
.endc

.end
