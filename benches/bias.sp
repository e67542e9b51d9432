* ----------------------------------------------------------------------------
* bias.sp   Loop gains of the bias cell's two loops
* ----------------------------------------------------------------------------
* measure.bias writes csa_core_open, the core with the loop probe xloop at
* the gate of Mfollow in csa_bias (V/R reference) or of Mtdeg (tracking
* reference), and includes this file after it, once for each loop. Every
* bias output feeds its own block, as in csa_core. vdd and vcm come from the
* corner's header.

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps at the common mode through 100 Ohm and 50 fF
vinp   sinp 0 {vcm}
vinn   sinn 0 {vcm}
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* 20 V/V range, trim code zero
vrng   rng5   0 0
vrngb  rng5_b 0 {vdd}
vtrim  trim_zero 0 0

xdut   vdd 0 inp inn outp outn rng5 rng5_b
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero  csa_core_open

* comparator inputs
cinp_c outp 0 70f
cinn_c outn 0 70f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
print v(vdd)

alterparam loop_vac=1
alterparam loop_iac=0
reset
ac dec 40 1k 10g
let probe_voltage = v(xdut.xbias.xloop.inject)
let probe_current = i(v.xdut.xbias.xloop.vinj)
wrdata loop_v.txt probe_voltage probe_current

alterparam loop_vac=0
alterparam loop_iac=1
reset
ac dec 40 1k 10g
let probe_voltage = v(xdut.xbias.xloop.inject)
let probe_current = i(v.xdut.xbias.xloop.vinj)
wrdata loop_i.txt probe_voltage probe_current
.endc

.end
