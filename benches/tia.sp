* tia.sp   Damping of the transimpedance stage and common-mode loop gain
* ----------------------------------------------------------------------------
* The blocks are wired as in csa_core, with two 0 V ammeters at the pair's
* drains and a loop probe on vcmc between csa_cmfb and csa_tia.

.include ../spice/csa_core.spice
.include loop_probe.sp

.param vdd=1.8 vcm=0.1 rng=0 ain=1

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps through 100 Ohm and 50 fF of routing
vinp   sinp 0 dc {vcm} ac {ain/2}
vinn   sinn 0 dc {vcm} ac {ain/2} 180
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

* the core, opened at the pair's drains and at vcmc
xpair  vdd 0 inp inn sp sn xpd xnd ibp ct                              csa_pair
vmp    xpd xp 0
vmn    xnd xn 0
xdegen vdd 0 sp sn rng5_b ibd ct                                       csa_degen
xtia   vdd 0 xp xn tp tn ibt ibl vcmc_t                                csa_tia
xsf    vdd 0 tp tn outp outn ibs                                       csa_sf
xcmfb  vdd 0 outp outn vcmc ibc                                        csa_cmfb
xloop  vcmc vcmc_t                                                     loop_probe
xbias  vdd 0 ibp ibd ibt ibl ibs ibc idac                              csa_bias
xdac   vdd 0 xp xn trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 rng5 rng5_b idac  csa_dac

* wire loads as in csa_core
cw_sp   sp     0 20f
cw_sn   sn     0 20f
cw_xp   xp     0 15f
cw_xn   xn     0 15f
cw_vcmc vcmc_t 0 10f

* comparator inputs
cinp_c outp 0 70f
cinn_c outn 0 70f

.control
set wr_singlescale
set wr_vecnames

* damping, loaded as in the 20 V/V range
op
ac dec 40 100k 5g
let z = (v(tp) - v(tn)) / (i(vmp) - i(vmn))
wrdata tia_20.txt z

* damping, loaded as in the 5 V/V range
alterparam rng=1
reset
op
ac dec 40 100k 5g
let z = (v(tp) - v(tn)) / (i(vmp) - i(vmn))
wrdata tia_5.txt z

* common-mode loop, 20 V/V range, with the input quiet
alterparam rng=0
alterparam ain=0
alterparam loop_vac=1
alterparam loop_iac=0
reset
ac dec 40 1k 5g
let probe_voltage = v(xloop.inject)
let probe_current = i(v.xloop.vinj)
wrdata loop_v.txt probe_voltage probe_current
alterparam loop_vac=0
alterparam loop_iac=1
reset
ac dec 40 1k 5g
let probe_voltage = v(xloop.inject)
let probe_current = i(v.xloop.vinj)
wrdata loop_i.txt probe_voltage probe_current
.endc

.end
