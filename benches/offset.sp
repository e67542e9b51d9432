* offset.sp   Input-referred offset of both gain ranges
* ----------------------------------------------------------------------------
* Each mismatch sample sweeps the differential input through zero, and the
* offset is read where the differential output crosses zero.

.include ../spice/csa_core.spice

.param vdd=1.8 vcm=0.1 rng=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm; vid is swept
vcm    sinn 0 {vcm}
vid    sinp sinn 0
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* range and trim code, static, trim at code 0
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
set wr_singlescale
set wr_vecnames
save outp outn

* Every point of a dc sweep falls back on gmin stepping in the HSPICE
* compatibility mode that the runs use, so the sweep takes 1 mV steps and
* the zero crossing is interpolated.

* 20 V/V range
dc vid -20m 20m 1m
let vod = v(outp) - v(outn)
wrdata offset_20.txt vod

* 5 V/V range
alterparam rng=1
reset
dc vid -20m 20m 1m
let vod = v(outp) - v(outn)
wrdata offset_5.txt vod
.endc

.end
