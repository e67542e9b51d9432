.. ---------------------------------------------------------------------------
.. csa_tia.rst   Drawn transimpedance stage
.. ---------------------------------------------------------------------------

================
csa_tia layout
================

1 Floorplan and matching
========================

csa_tia holds the Cherry-Hooper transimpedance stage. The common-source
pair M_A (MAP, MAN) with its cascodes MCP and MCN drives tp and tn, the
PMOS sources MLP and MLN load them, R_F (RFP, RFN) feeds them back to xp and
xn, and R_L (RLP, RLN) lies between them. C_X is across xp and xn. The fixed
sinks MSP and MSN over RSP and RSN and the steered sinks MQP and MQN over
RQP and RQN take the pair's current at xp and xn, and MBIAS, MBN0, MBN1,
MBC0, MBC1, MBC2 and RNB bias the loads, the sinks and the cascodes. The
cell is drawn by one Magic script from the kit's device generators, and
every figure below comes from that drawing after extraction unless it is
marked as schematic.

The sink resistors lie along the bottom of the cell. Above them are the
steered sinks, two rows of fixed sinks and, to the right, RQ. C_X, M_A and
R_F share the next band, with the cascodes and the PMOS loads above M_A and
R_L at the upper right. The nets run on met2 straps along the rows and on
met3 spines across them, so that each row is reached without crossing
another row's wiring on the same layer.

M_A is one diffusion of 34 fingers of 10 um by 0.15 um. A dummy finger at
each end is tied to vss, and the sixteen units of two fingers around their
own drain follow the order ABBA four times, so that MAP and MAN share one
centroid. Neighbouring units share only a source stripe on vss. The gate
contacts of 0.15 um fingers alternate between the top and the bottom of the
diffusion, so each side of M_A has a gate bar above and one below. xp takes
the inner bar below and xn the inner bar above, which balances their load.

The fixed sinks are two rows, ABBAABBA over BAABBAAB, in groups of two or
four fingers of 8 um by 2 um. Each group is its own diffusion, because
MSP and MSN have separate drains and separate degenerated sources, and a
dummy on vss closes each end of a row. The sink reference MBN1 sits at the
left end of the lower row, where its gate joins the sinks' gate bar. MQP
and MQN follow the order ABBA in groups of their own, again between two
dummies. MCP and MCN are separate diffusions side by side, with MBC1 and
MBC2 to their left.

MLP and MLN share one diffusion. Its sources are all on vdd and its drains
follow the order ABBAABBA. MBN0, MBC0 and MBIAS stand beside them in the
same n-well, aligned to the top, so that one met1 bar joins every gate on
ibt. The n-well reaches vdd only through its own n+ tap row and one met2
strap to the vdd strap of the loads.

RFP and RFN are snakes of four strips of 2 um (150 um each), and RLP and
RLN snakes of two strips (53 um each). Each pair lies between two dummy
strips on vss and is symmetric about its own axis. Both ends of a snake are
at its bottom. The xp and xn ends of R_F are the inner ones, next to the
lower gate bars of M_A, and the tp and tn ends the outer ones. The inner
ends of R_L form the centre tap tcm. RSP and RSN are ten strips of 2.83 um
each, in the order ABBA five times, and RQP and RQN four strips of 2 um
each, in the order ABBAABBA. Both sets lie between narrow dummy strips.

C_X is a cap_mim_m3_1 plate of 11.25 um square to the left of M_A, with its
top plate on xp and its bottom plate on xn. Each plate goes straight down
to its own gate bar. The plate side is one variable at the top of the
script.

The stripes of M_A, the cascodes, the loads and the active sink groups stay
on li, with an mcon under each via landing, because met1 along them coupled
drain to source (see section 4). A p+ tap ring on vss surrounds the cell,
and three tap rows and one tap column inside it keep every n-diffusion
within 15 um of a tap.

The ports are labelled on met2 at the edge of the cell as follows.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Edge
     - Connection inside the cell
   * - vdd
     - left
     - vdd strap of the loads
   * - vss
     - left
     - substrate ring
   * - xp, xn
     - left
     - lower gate bars of M_A
   * - ibt
     - left
     - gate bar of the loads
   * - vcmc
     - left
     - gate bar of MQ
   * - tp, tn
     - right
     - drain straps of the cascodes

2 Area
======

The cell measures 85.0 um by 127.1 um over its tap ring, and 85.25 um by
127.35 um with the ring's implant, which gives the area figure of
``signoff run signoff/csa_tia.toml``, 10857 um2. The resistors take about
half of it, RS alone about 30%.

3 Schematic
===========

The estimated wire loads Cw_tp and Cw_tn are gone from the schematic,
because the extracted layout now supplies the load on tp and tn. No device
changed size. The extracted lengths of R_F (150 um), R_L (53 um), RS
(41 um), RQ (34.8 um) and RNB (23.3 um) equal the schematic's, and LVS
merges the parallel strips of RS and RQ back to 28.3 um and 8 um. The kit's
model gives the ten strips of RSP 0.1% less resistance than one strip of
28.3 um, because each strip carries its own head. Every dummy is shorted,
so none is added to the schematic.

Note that the schematic alone no longer holds the damping window at ff_hot.
Without the 10 fF wire loads, ``signoff sim signoff/csa.toml tia --corner
ff_hot --schematic`` gives a damping factor of 0.770, against 0.745 with
them and 0.732 with the extracted cell.

4 Extracted capacitance
=======================

The wiring capacitance of each sensitive node is taken from the netlist of
``signoff extract signoff/csa_tia.toml csa_tia`` (capacitance only). The
transimpedance inputs xp and xn act through K. In the review run quoted in
section 4 of CSA-100: Architecture, 50 fF more on each took K at ff_hot
from 0.726 to 0.744, so the window's top is reached near 65 fF. tp and tn
set tau_L, and the schematic estimated 10 fF on each.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Node
     - To vss
     - To other nets
     - Total
     - Budget
   * - xp
     - 14.94
     - xn 20.99, nb 9.51, vcmc 6.70, ssp 5.31, cp 2.67, others 4.99
     - 65.14
     - about 65
   * - xn
     - 20.66
     - xp 20.99, nb 10.78, vcmc 6.33, ssn 6.05, cn 2.36, others 4.40
     - 71.57
     - about 65
   * - tp
     - 8.67
     - cp 5.29, vdd 4.03, tn 3.76, ibt 2.75, vcas 1.23, others 0.99
     - 26.72
     - 10 (former Cw_tp)
   * - tn
     - 9.01
     - cn 5.29, vdd 3.89, tp 3.76, ibt 2.60, vcas 1.16, others 0.50
     - 26.17
     - 10 (former Cw_tn)
   * - cp
     - 12.34
     - tp 5.29, xp 2.67, cn 1.83, vcas 1.37, others 0.93
     - 24.43
     - none set
   * - cn
     - 12.73
     - tn 5.29, xn 2.36, cp 1.83, vcas 1.14, others 0.69
     - 24.38
     - none set

xp sits at its budget and xn about 7 fF over it. The budget was set with
the schematic's 10 fF on tp and tn, and the 26 fF that the layout puts
there lowers K by more than the inputs raise it, so K at ff_hot stays at
0.732 (section 6).

Of the 20.99 fF between xp and xn, 11.9 fF belongs to C_X itself. A lone
C_X of the same size extracts 11.9 fF between its plates outside the MIM
area, 4.4 fF from its bottom plate to the substrate and 1.1 fF from its top
plate. The model of the MIM already holds part of that fringe through its
perimeter term. Because xp and xn move in opposite directions, their
coupling counts twice in the differential mode, so each input sees about
86 fF (xp) and 93 fF (xn) of layout load in that mode. xn carries 6.4 fF
more than xp, mostly the bottom plate of C_X. The couplings to nb, vcmc,
ssp and ssn are the fringe of the sinks' gates and sources beside their
drains.

On tp and tn, li stripes took the coupling to cp from 13.0 fF to 5.3 fF and
the total from 41.8 fF to 26.7 fF. The rest is mostly the routing to the
ends of R_F and R_L and out to the ports, about 65 um of met2 each.

5 Natural frequency of the cell
===============================

The row of this cell, tia_f0, is the natural frequency of the stage, at
least 100 MHz, printed by the tia_cell bench. The settling time of a
two-pole stage to 1% is about 8/w0 at K near 0.65, so 100 MHz keeps the
20 ns settling row and the 100 MHz bandwidth rows of the specification
within reach. The bench feeds xp and xn with 200 uA each through the pair's
output resistance and capacitance in the 20 V/V range at tt (1.8 kOhm and
190 fF), sinks 10 uA from ibt, and loads tp and tn with the followers of
csa_sf and 70 fF behind them. A DC servo sets vcmc where csa_cmfb settles
it, with the followers' output at 0.45 V. The transimpedance is read from
the current that enters the cell, as the amplifier's tia bench reads it.

The figures below come from ``signoff run signoff/csa_tia.toml`` on the
extracted layout. The damping factor is printed as well, but it is not the
row, because at fixed bias it spreads more than in the amplifier, whose
constant-g_m bias holds g_m*R.

.. list-table:: tia_cell bench, extracted
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - K
     - vcmc (V)
     - tp (V)
   * - tt
     - 143.1
     - 0.619
     - 0.810
     - 1.094
   * - ss_cold
     - 143.5
     - 0.561
     - 0.874
     - 1.162
   * - ss_hot
     - 109.4
     - 0.644
     - 0.802
     - 1.077
   * - ff_cold
     - 179.0
     - 0.663
     - 0.815
     - 1.095
   * - ff_hot
     - 132.7
     - 0.761
     - 0.744
     - 1.008

The lowest figure, 109.4 MHz at ss_hot, is 9% above the limit.

6 Amplifier response
====================

The amplifier's benches simulate this cell's extracted layout once the
models configuration gives csa_tia its layout key, while every other cell
stays schematic. The runs are ``signoff sim signoff/csa.toml tia --corner
ff_hot``, ``tia --corner ss_cold`` and ``ac --corner ss_cold``. The
schematic figures come from the same commands with ``--schematic``, on the
schematic as it is now and on the schematic with its former wire loads of
10 fF on tp and tn.

.. list-table:: tia figures
   :header-rows: 1

   * - Corner, netlist
     - damping_20
     - damping_5
     - f0_20 (MHz)
     - cmfb_pm (deg)
   * - ff_hot, extracted
     - 0.732
     - 0.732
     - 155.1
     - 84.4
   * - ff_hot, schematic
     - 0.770
     - 0.770
     - 179.9
     - 85.3
   * - ff_hot, schematic with wire loads
     - 0.745
     - 0.745
     - 173.5
     - 85.2
   * - ss_cold, extracted
     - 0.619
     - 0.619
     - 117.4
     - 80.9
   * - ss_cold, schematic
     - 0.645
     - 0.645
     - 134.5
     - 81.7
   * - ss_cold, schematic with wire loads
     - 0.626
     - 0.626
     - 130.2
     - 81.7

K stays in its window of 0.55 to 0.75, and the layout's load on tp and tn
lowers it by more than the load on xp and xn raises it. C_X is therefore
unchanged. The natural frequency falls by about 10% against the schematic
with its wire loads.

The ac bench at ss_cold gives the following bandwidth and peaking.

.. list-table:: ac figures at ss_cold
   :header-rows: 1

   * - vcm, netlist
     - bw_20 (MHz)
     - bw_5 (MHz)
     - bw_ratio
     - peak_20 (dB)
     - peak_5 (dB)
   * - 0 V, extracted
     - 146.5
     - 147.0
     - 1.003
     - 0.31
     - 0.31
   * - 0 V, schematic with wire loads
     - 164.1
     - 165.6
     - 1.009
     - 0.33
     - 0.33
   * - 0.2 V, extracted
     - 148.4
     - 160.7
     - 1.083
     - 0.35
     - 0.58
   * - 0.2 V, schematic with wire loads
     - 166.5
     - 183.4
     - 1.101
     - 0.38
     - 0.66

Both ranges lose about 11% of bandwidth and a little peaking. A run of
``signoff sim signoff/csa.toml ac --corner ss_hot`` on the extracted cell
gives the lowest bandwidth of these runs, 133.1 MHz at 20 V/V with vcm 0 V,
so the stretch row of 150 MHz is missed while the binding rows keep about
30% of margin.

The whole models configuration with this cell drawn and csa_pair and
csa_degen still on their schematics (the pair's well then on its own
sources), ``signoff run signoff/csa.toml``, met every binding row that has
a bench except offset_sigma_5, which read 2.886 mV against its limit of
2.5 mV on the fixed seed's new deal. With all three cells drawn and the
pair's well on ct, the same row reads 2.03 mV (``signoff run
signoff/csa.toml --only spec``), and the damping rows span 0.619 to 0.732.

7 Open items
============

The fixed seed deals new samples once Magic writes a device for each
finger. With 100 samples, ``signoff sim signoff/csa.toml offset --corner tt
--samples 100`` read 2.32 mV on this cell drawn alone and 2.22 mV with
``--schematic``, and 1.95 mV with all three cells drawn (``make
offset100``), so the drawn cell is not what moves the offset.

C_X is still the schematic's 11.25 um plate. What the extraction adds on
xp and xn (section 4) is to be taken out of C_X when the stage is re-tuned,
half of it because C_X is differential, after allowing for the 11.9 fF that
the extraction counts inside C_X itself.

MQ keeps met1 on its stripes, which couples 6.7 fF of vcmc into xp and
6.3 fF into xn. Its sources are reached at one end only, so li stripes
would add about 85 Ohm to RQ. A second source strap at the far end would
allow li there.
