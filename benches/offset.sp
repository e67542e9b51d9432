* offset.sp   Input-referred offset of both gain ranges
* ----------------------------------------------------------------------------
* A servo sets vid from the differential output, so the operating point of
* each range is the one with the output at zero, and the offset is -vid.

.param vdd=1.8 vcm=0.1

* amplifier on the servo, trim at code 0
.include servo_fixture.sp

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
