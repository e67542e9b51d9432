* servo_fixture.sp   Amplifier held at zero output, static trim code
* ----------------------------------------------------------------------------
* rng is the range (1 for 5 V/V), s the sign bit and m the magnitude of the
* trim code. A servo sets vid from outp - outn, so an operating point finds
* the input at which the output is zero, and the input-referred offset is
* -v(sinp, sinn). The circuit is that of the offset bench.

.include ../spice/csa_core.spice

.param rng=0 s=0 m=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm, vid from the servo
vcm    sinn 0 {vcm}
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* servo, vid = -1000 (outp - outn) within 20 mV
*
* The gain is 1 uS into 1 GOhm, so the diagonal gmin of ngspice's gmin
* stepping loads the node servo and holds the loop open until the last
* steps, and tanh bounds vid, so no Newton step drives the inputs far. A
* plain controlled source of gain 1000 left some samples without an
* operating point.
gservo servo 0    outp outn 1u
rservo servo 0    1g
bvid   sinp  sinn v = 0.02 * tanh(v(servo) / 0.02)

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
