* pair.sp   Grounded capacitance of csa_pair at the source nodes
* ----------------------------------------------------------------------------
* sp and sn are driven in antiphase at 100 MHz, each with its own gate and
* drain following it, so that C_gs, the stripe coupling to the drain and the
* gate, and the channel drop out of the reading. What is left is the
* capacitance that the degeneration sees to AC ground, which sets the zero
* of the 5 V/V range. The same reading on bare copies of the schematic's
* devices, with the schematic's junction areas, is subtracted. The copies
* and R5 come from the built netlists of csa_pair and csa_degen, so they
* follow every resize.

.include ../build/benches/csa_pair_devices.spice
.include ../build/benches/csa_degen_devices.spice

.param vdd=1.8 vcm=0.1 vx=0.6

* supply and tail reference as csa_bias sinks it
vsup   vdd_s  0 {vdd}
rsup   vdd_s  vdd 1
iibp   ibp 0 10u
ribp   ibp 0 10meg
cibp   ibp 0 1u

* ============================================================================
* Drawn cell
* ============================================================================

* source nodes driven in antiphase, and quiet copies of their levels
ipa    0 sp  dc 0 ac 1u
ina    0 sn  dc 0 ac 1u 180
rqp    sp spq 1g
cqp    spq 0 1
rqn    sn snq 1g
cqn    snq 0 1

* gates at vcm through 100 Ohm and drains at the transimpedance input level,
* each following its own source node
vcmp   gp_s 0 {vcm}
vcmn   gn_s 0 {vcm}
egp    gp_b gp_s sp spq 1
egn    gn_b gn_s sn snq 1
rinp   gp_b inp 100
rinn   gn_b inn 100
vxp    xp_s 0 {vx}
vxn    xn_s 0 {vx}
edp    xp xp_s sp spq 1
edn    xn xn_s sn snq 1

* 5 V/V degeneration from sp to sn, its centre tap held as a virtual ground
xr5p   ct sp 0  csa_degen_r5p
xr5n   sn ct 0  csa_degen_r5n
cct    ct 0 1u

xdut   vdd 0 inp inn sp sn xp xn ibp ct  csa_pair

* ============================================================================
* Schematic devices alone
* ============================================================================

ipar   0 spr dc 0 ac 1u
inar   0 snr dc 0 ac 1u 180
rqpr   spr spqr 1g
cqpr   spqr 0 1
rqnr   snr snqr 1g
cqnr   snqr 0 1
egpr   gpr_b gp_s spr spqr 1
egnr   gnr_b gn_s snr snqr 1
rinpr  gpr_b inpr 100
rinnr  gnr_b innr 100
edpr   xpr xp_s spr spqr 1
ednr   xnr xn_s snr snqr 1
xr5pr  ctr spr 0  csa_degen_r5p
xr5nr  snr ctr 0  csa_degen_r5n
cctr   ctr 0 1u

xmtp   spr ibp stpr vdd   csa_pair_mtp
xmtn   snr ibp stnr vdd   csa_pair_mtn
xmp    xpr inpr spr ctr   csa_pair_mp
xmn    xnr innr snr ctr   csa_pair_mn
xrtp   stpr vdd 0         csa_pair_rtp
xrtn   stnr vdd 0         csa_pair_rtn

.control
ac lin 1 100meg 100meg
let w = 2 * pi * 100e6
let c_sp = imag(1u / v(sp)) / w * 1e15
let c_sn = imag(-1u / v(sn)) / w * 1e15
let c_sp_ref = imag(1u / v(spr)) / w * 1e15
let c_sn_ref = imag(-1u / v(snr)) / w * 1e15
let c_sp_added = c_sp - c_sp_ref
let c_sn_added = c_sn - c_sn_ref
let c_src_added = c_sp_added
if c_sn_added > c_sp_added
  let c_src_added = c_sn_added
end
print c_sp c_sp_ref c_sn c_sn_ref c_sp_added c_sn_added c_src_added
.endc

.end
