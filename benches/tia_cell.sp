* tia_cell.sp   Natural frequency and damping of csa_tia alone
* ----------------------------------------------------------------------------
* Each input is driven as the pair drives it, with 200 uA and the pair's
* output resistance and capacitance in the 20 V/V range at tt (1.8 kOhm and
* 190 fF, routing included). The resistance is AC-coupled so that it takes
* no DC current. The transimpedance is read from the current that enters the
* cell, as the tia bench reads it, so the pair's impedance stays outside K.

.param vdd=1.8 vcm=0.1

* supply
vsup   vdd 0 {vdd}

* pair drain currents, differential test current on top
ixp    vdd xp  dc 200u ac 0.5
ixn    vdd xn  dc 200u ac 0.5 180
rxp    xp  xpr 1.8k
rxn    xn  xnr 1.8k
cbp    xpr 0   100n
cbn    xnr 0   100n
cxp    xp  0   190f
cxn    xn  0   190f

* ibt sunk as csa_bias's cascoded mirror sinks it
iibt   ibt 0   10u
ribt   ibt 0   10meg

* ibl from the tracking reference
iibl   ibl 0   12u
ribl   ibl 0   10meg

* common-mode control: a DC servo puts vcmc where csa_cmfb settles it, with
* the followers' output at 0.45 V, and the filter holds it over the AC sweep
bcmc   vcms 0  v = 0.8 + 20 * (0.45 - (v(outp) + v(outn)) / 2)
rcmc   vcms vcmc 1g
ccmc   vcmc 0  1

* followers of csa_sf and the comparator behind them
xfp    vdd tp outp 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
+      nrd=0 nrs=0 sa=0 sb=0 sd=0
xfn    vdd tn outn 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
+      nrd=0 nrs=0 sa=0 sb=0 sd=0
ifp    outp 0  150u
ifn    outn 0  150u
cop    outp 0  70f
con    outn 0  70f

* ammeters at the cell's inputs
vmp    xp  xpc 0
vmn    xn  xnc 0

xdut   vdd 0 xpc xnc tp tn ibt ibl vcmc  csa_tia

.control
set num_threads=1
op
print v(tp) v(xp) v(outp) v(vcmc)
ac dec 100 100k 5g

* K = |z(0)| / (2 |z(f0)|), with f0 where the phase has fallen 90 deg
let z = (v(tp) - v(tn)) / (i(vmp) - i(vmn))
let zmag = mag(z)
let phase = cph(z)
let drop = (phase[0] - phase) * 180 / pi
meas ac f0 when drop=90
meas ac zf0 find zmag when drop=90
let damping = zmag[0] / (2 * zf0)
let f0_mhz = f0 / 1e6
print damping f0_mhz
.endc

.end
