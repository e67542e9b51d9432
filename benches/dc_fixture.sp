* dc_fixture.sp   Amplifier at DC and small signal, static trim code
* ----------------------------------------------------------------------------
* vid is the differential input, rng the range (1 for 5 V/V), s the sign bit
* and m the magnitude of the trim code. The nodes outp and outn are read.
* The ac stimulus and the loads are those of the ac bench, and leave every
* operating point as it was.

.include ../spice/csa_core.spice

.param vid=0 rng=0 s=0 m=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm and 50 fF of routing
vinp   sinp 0 dc {vcm + vid/2} ac 0.5
vinn   sinn 0 dc {vcm - vid/2} ac 0.5 180
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* range and trim code
vrng   rng5   0 {rng*vdd}
vrngb  rng5_b 0 {(1-rng)*vdd}
vt5    trim_5 0 {s*vdd}
vt4    trim_4 0 {floor(m/16)*vdd}
vt3    trim_3 0 {(floor(m/8) - 2*floor(m/16))*vdd}
vt2    trim_2 0 {(floor(m/4) - 2*floor(m/8))*vdd}
vt1    trim_1 0 {(floor(m/2) - 2*floor(m/4))*vdd}
vt0    trim_0 0 {(m - 2*floor(m/2))*vdd}

xdut   vdd 0 inp inn outp outn rng5 rng5_b trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 csa_core

* comparator inputs
cinp_c outp 0 70f
cinn_c outn 0 70f
