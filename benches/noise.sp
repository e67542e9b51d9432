* noise.sp   Output and input-referred noise of both gain ranges
* ----------------------------------------------------------------------------
* The noise analysis keeps ngspice's default solver, because KLU breaks it,
* and the deck has no save line, because a partial one leaves the noise
* plots empty. Each range prints every device's integrated contribution to
* a file, from which the post script reads the poly resistors' share.

.include ../spice/csa_core.spice

.param vdd=1.8 vcm=0.1 rng=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm and 50 fF, driven around vcm
vcm    cm 0 {vcm}
vid    d 0 dc 0 ac 1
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

* 20 V/V range
noise v(outp,outn) vid dec 20 10k 1g 1
print all > noise_total_20.txt
let onoise_total_20 = onoise_total
print onoise_total_20
setplot noise1
wrdata noise_20.txt onoise_spectrum inoise_spectrum

* 5 V/V range
alterparam rng=1
reset
noise v(outp,outn) vid dec 20 10k 1g 1
print all > noise_total_5.txt
let onoise_total_5 = onoise_total
print onoise_total_5
setplot noise3
wrdata noise_5.txt onoise_spectrum inoise_spectrum
.endc

.end
