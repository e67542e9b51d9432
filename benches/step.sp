* step.sp   Large-signal settling of both gain ranges
* ----------------------------------------------------------------------------
* The differential input steps by 20 mV (20 V/V) or 80 mV (5 V/V) around
* zero, up and back down, for a 400 mV output step each way.

.include ../spice/csa_core.spice

.param vdd=1.8 vcm=0.1 rng=0
.param vstep={20m + 60m*rng}

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm and 50 fF, 0.5 ns edges
vinp   sinp 0 pulse({vcm - vstep/4} {vcm + vstep/4} 20n 0.5n 0.5n 40n 200n)
vinn   sinn 0 pulse({vcm + vstep/4} {vcm - vstep/4} 20n 0.5n 0.5n 40n 200n)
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
save sinp sinn outp outn

* 20 V/V range
tran 20p 110n 0 50p
let vin = v(sinp) - v(sinn)
let vod = v(outp) - v(outn)
wrdata step_20.txt vin vod

* 5 V/V range
alterparam rng=1
reset
tran 20p 110n 0 50p
let vin = v(sinp) - v(sinn)
let vod = v(outp) - v(outn)
wrdata step_5.txt vin vod
.endc

.end
