* rejection.sp   Supply and common-mode rejection of both gain ranges
* ----------------------------------------------------------------------------
* Each range takes three ac runs on one operating point: the differential
* input, the supply and the input common mode, each driven alone. The
* nominal circuit is symmetric, so the rejection is read on mismatch
* samples. The 10 Hz point stands for DC.

.include ../spice/csa_core.spice

.param vdd=1.8 vcm=0.1 rng=0

* supply, ac source of the supply runs
vsup   vdd 0 dc {vdd} ac 0

* sense-resistor taps through 100 Ohm and 50 fF, driven around vcm
vcm    cm 0 dc {vcm} ac 0
vid    d 0 dc 0 ac 1
einp   sinp cm d 0 0.5
einn   sinn cm d 0 -0.5
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* range and trim code, static; the range levels ride on the supply as the
* logic's outputs do
erng   rng5   0 vdd 0 {rng}
erngb  rng5_b 0 vdd 0 {1-rng}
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

* 20 V/V range: differential, supply, common mode
ac dec 10 10 100meg
alter @vid[acmag] = 0
alter @vsup[acmag] = 1
ac dec 10 10 100meg
alter @vsup[acmag] = 0
alter @vcm[acmag] = 1
ac dec 10 10 100meg
let hd = ac1.v(outp) - ac1.v(outn)
let hs = ac2.v(outp) - ac2.v(outn)
let hc = ac3.v(outp) - ac3.v(outn)
wrdata rejection_20.txt hd hs hc

* 5 V/V range; reset restores the ac magnitudes of the netlist
alterparam rng=1
reset
ac dec 10 10 100meg
alter @vid[acmag] = 0
alter @vsup[acmag] = 1
ac dec 10 10 100meg
alter @vsup[acmag] = 0
alter @vcm[acmag] = 1
ac dec 10 10 100meg
let hd = ac4.v(outp) - ac4.v(outn)
let hs = ac5.v(outp) - ac5.v(outn)
let hc = ac6.v(outp) - ac6.v(outn)
wrdata rejection_5.txt hd hs hc
.endc

.end
