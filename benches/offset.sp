* offset.sp   Input-referred offset of both gain ranges
* ----------------------------------------------------------------------------
* A servo sets vid from the differential output, so the operating point of
* each range is the one with the output at zero, and the offset is -vid.

.include ../spice/csa_core.spice

.param vdd=1.8 vcm=0.1 rng=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm, vid from the servo
vcm    sinn 0 {vcm}
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* servo, vid = -1000 (outp - outn) within 20 mV, as in servo_fixture.sp
gservo servo 0    outp outn 1u
rservo servo 0    1g
bvid   sinp  sinn v = 0.02 * tanh(v(servo) / 0.02)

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

* print goes to a file, so no value reaches the log, where it would read as
* a figure. The transient operating point, ngspice's last resort, is
* skipped, because with the servo's loop it can run for many minutes.
optran 1 1 1 0 1u 0

* 20 V/V range
op
let vid = v(sinp) - v(sinn)
let vod = v(outp) - v(outn)
print vid vod > offset_20.txt

* 5 V/V range
alterparam rng=1
reset
op
let vid = v(sinp) - v(sinn)
let vod = v(outp) - v(outn)
print vid vod > offset_5.txt
.endc

.end
