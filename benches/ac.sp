* ac.sp   Small-signal response of both gain ranges
* ----------------------------------------------------------------------------

.include ../spice/csa_core.spice

.param vdd=1.8 vcm=0.1 rng=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm and 50 fF of routing
vinp   sinp 0 dc {vcm} ac 0.5
vinn   sinn 0 dc {vcm} ac 0.5 180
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
set wr_singlescale
set wr_vecnames
save outp outn

* 20 V/V range
op
ac dec 40 100k 3g
let h = v(outp) - v(outn)
wrdata ac_20.txt h

* 5 V/V range
alterparam rng=1
reset
op
ac dec 40 100k 3g
let h = v(outp) - v(outn)
wrdata ac_5.txt h
.endc

.end
