* degen.sp   Source-to-source resistance of csa_degen in both ranges
* ----------------------------------------------------------------------------
* Two copies of the pair's devices on 200 uA tails, in their well on ct,
* hold sp and sn where the amplifier holds them at each corner. The
* resistance is taken from the change of current and voltage between two
* input levels 20 mV apart. The copies come from the built netlist of
* csa_pair, so they follow every resize.

.include ../build/benches/csa_pair_devices.spice

.param vdd=1.8 vcm=0.1 rng=0

* supply and control through their source resistance
vsup   vdd_s  0 {vdd}
rsup   vdd_s  vdd 1
vrngb  rngb_s 0 {(1-rng)*vdd}
rrngb  rngb_s rng5_b 100

* bias current as csa_bias sinks it, with its output resistance
iibd   ibd 0 10u
ribd   ibd 0 10meg

* input pair copies, drains at the level of the transimpedance inputs
vinp   ginp_s 0 {vcm}
vstep  ginn_s ginp_s 0
rinp   ginp_s ginp 100
rinn   ginn_s ginn 100
vx     xd 0 0.6
itp    vdd sp 200u
itn    vdd sn 200u
xmp    xd ginp sp ct  csa_pair_mp
xmn    xd ginn sn ct  csa_pair_mn

* the cell, with an ammeter on sp
vmsp   sp spc 0
xdut   vdd 0 spc sn rng5_b ibd ct  csa_degen

.control
* 20 V/V range, switch on
dc vstep -10m 10m 20m
let dv = v(spc) - v(sn)
let r_20 = (dv[1] - dv[0]) / (i(vmsp)[1] - i(vmsp)[0])
set r_20_ohm = "$&r_20"

* 5 V/V range, switch off
alterparam rng=1
reset
dc vstep -10m 10m 20m
let dv = v(spc) - v(sn)
let r_5 = (dv[1] - dv[0]) / (i(vmsp)[1] - i(vmsp)[0])

let r_ratio = r_5 / $r_20_ohm
let r_20_kohm = $r_20_ohm / 1000
let r_5_kohm = r_5 / 1000
print r_20_kohm r_5_kohm r_ratio
.endc

.end
