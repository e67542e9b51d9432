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
RQP and RQN take the pair's current at xp and xn. MBIAS is the diode on ibl
that sets the loads' current, and MBIASN the diode on ibt that sets the
currents of MBN0 and MBC0. MBN0, MBN1 and RNB bias the sinks, and MBC0, MBC1
and MBC2 the cascodes. The cell is drawn by one Magic script from the kit's
device generators, and every figure below comes from that drawing after
extraction unless it is marked as schematic.

The sink resistors RS lie along the bottom of the cell, with RNB at their
left. Above them are the steered sinks, two rows of fixed sinks and, to the
right, RQ. C_X, M_A and R_F share the next band, with the cascodes and the
PMOS loads above M_A. R_F reaches the top of the cell, and R_L stands above
RQ at the right edge. The nets run on met2 straps along the rows and on met3
spines across them, so that each row is reached without crossing another
row's wiring on the same layer.

M_A is one diffusion of 66 fingers of 10 um by 0.18 um. A dummy finger at
each end is tied to vss, and the 32 units of two fingers around their own
drain follow the order ABBA eight times, so that MAP and MAN share one
centroid. Neighbouring units share only a source stripe on vss. The gate
contacts of these short fingers alternate between the top and the bottom of
the diffusion, so each side of M_A has a gate bar above and one below. xp
takes the inner bar below and xn the inner bar above, which balances their
load.

The fixed sinks are two rows, ABBAABBA over BAABBAAB, in groups of two or
four fingers of 8 um by 2 um. Each group is a separate diffusion, because
MSP and MSN have separate drains and separate degenerated sources, and a
dummy on vss closes each end of a row. The sink reference MBN1 sits at the
left end of the lower row, where its gate joins the sinks' gate bar. MQP
and MQN follow the order ABBA in groups of their own, again between two
dummies.

MCP and MCN are separate diffusions side by side, each of 16 fingers of
10 um by 0.3 um. At this length every finger has a gate contact on both
sides, and both rows of contacts join vcas at the left. MBC1 and MBC2 stand
to the left of MCP, aligned to the bottom of the cascodes.

MLP and MLN share one diffusion of 16 fingers of 10 um by 0.5 um. Its
sources are all on vdd and its drains follow the order ABBAABBA. The four
bias pfets MBIASN, MBN0, MBC0 and MBIAS stand in that order to its left in
the same n-well, aligned to the top, so that their gate contacts and the
loads' lie on one row. The met1 bar along that row is cut between MBC0 and
MBIAS. The left part carries ibt to MBIASN, MBN0 and MBC0, and the right
part carries ibl to MBIAS and the loads. ibt leaves on met2 from the gate
contact of MBN0 rather than MBIASN, whose diode connection runs on met1
beside that contact (failure note on the ibt landing of csa_tia). ibl
leaves on a separate met2 strap 0.6 um above ibt. MBC0 stands over MBC1,
and vcas drops straight down from it on met3. The n-well reaches vdd only
through its n+ tap row, which sits clear of ibl's landing, and one met2
strap to the vdd strap of the loads.

RFP and RFN are snakes of four strips 2 um wide (150 um each), and RLP and
RLN snakes of two such strips of 16.66 um (33 um each). Each pair lies between
two dummy strips on vss and is symmetric about its axis. Both ends of a
snake are at its bottom. The xp and xn ends of R_F are the inner ones, next
to the lower gate bars of M_A, and the tp and tn ends the outer ones. The
inner ends of R_L form the centre tap tcm. RSP and RSN are ten strips of
2.83 um each, in the order ABBA five times, and RQP and RQN four strips of
2 um each, in the order ABBAABBA. Both sets lie between narrow dummy strips.

C_X is a cap_mim_m3_1 plate of 8.7 um square to the left of M_A, with its
top plate on xp and its bottom plate on xn. Each plate goes straight down
to its gate bar. The plate side is one variable at the top of the script.

The stripes of M_A, the cascodes, the loads and the active sink groups stay
on li, with an mcon under each via landing, because met1 along them coupled
drain to source (failure note on the drain-source coupling of the met1
stripes in csa_tia). A p+ tap ring on vss surrounds the cell. Three tap
rows inside it, a column right of MCN and a column left of MBC2 on MBC2's
source strap are placed to keep every n-diffusion within 15 um of a tap
(LU.2).

The ports are labelled on met2 at the edge of the cell as follows.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Edge
     - Connection inside the cell
   * - vdd
     - left
     - vdd strap of the loads and the bias pfets
   * - vss
     - left
     - substrate ring
   * - xp, xn
     - left
     - lower gate bars of M_A
   * - ibt
     - left
     - gate contact of MBN0, on the gate bar of MBIASN, MBN0 and MBC0
   * - ibl
     - left
     - gate bar of MBIAS and the loads
   * - vcmc
     - left
     - gate bar of MQ
   * - tp, tn
     - right
     - drain straps of the cascodes

2 Area
======

The cell measures 97.15 um by 127.1 um over its tap ring, and 97.4 um by
127.35 um with the ring's implant. The latter gives the area figure of
``signoff run signoff/csa_tia.toml`` at revision 6bfb857, 12404 um2. The
resistor arrays with their dummies take about 43% of it, RS alone about
25%. The corner right of RS and below RQ, about 23 um by 48 um, holds no
device.

3 Schematic
===========

The schematic takes the loads' current on the port ibl, which the tracking
reference of csa_bias drives. MBIAS is the diode on ibl and mirrors it into
MLP and MLN. The new diode MBIASN on ibt feeds MBN0 and MBC0, which keeps
the sinks and the cascode bias on the pfet reference (failure note on the
common-mode loop lost with the sinks on the tracking reference). M_A is
320/0.18 um on each side in 32 fingers, and the cascodes are 160/0.3 um in
16 fingers, which narrows the spread of K over the transistor corners. R_L
is 33 um and C_X an 8.7 um square, which re-centre K after that change
(failure note on the damping spread over the transistor corners).

No wire load is drawn in the schematic, because the extracted layout
supplies it. The extracted lengths of R_F (150 um), R_L (33 um), RS (41 um),
RQ (34.8 um) and RNB (23.3 um) equal the schematic's, and LVS compares the
parallel strips of RS and RQ with the schematic's single resistors of
28.3 um and 8 um width. LVS matches 27 devices and 9 ports. Every dummy is
shorted, and none is added to the schematic. The centre tap tcm carries no
label in the drawing, and the extracted netlist names it by position
(net_79_11_89_46).

4 Extracted capacitance
=======================

The wiring capacitance of each sensitive node is taken from the extracted
netlist that ``signoff run signoff/csa_tia.toml`` simulated at revision
6bfb857 (capacitance only, 491.4 fF of wiring over the whole cell). The
largest couplings of each node are named in the table below, and the rest
are summed as others.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Node
     - To vss
     - To other nets
     - Total
   * - xp
     - 20.36
     - xn 20.12, nb 9.43, vcmc 6.73, ssp 5.32, cp 5.17, others 5.96
     - 73.09
   * - xn
     - 25.54
     - xp 20.12, nb 10.69, vcmc 6.25, ssn 6.08, cn 4.70, others 4.64
     - 78.02
   * - tp
     - 8.71
     - cp 8.37, tn 4.38, vdd 4.04, vcas 3.76, ibl 2.76, others 1.35
     - 33.36
   * - tn
     - 9.24
     - cn 8.37, tp 4.38, vdd 3.94, vcas 3.65, ibl 2.62, others 0.62
     - 32.81
   * - cp
     - 23.12
     - tp 8.37, xp 5.17, vcas 3.94, cn 3.13, others 1.28
     - 45.01
   * - cn
     - 23.25
     - tn 8.37, xn 4.70, vcas 3.71, cp 3.13, others 1.66
     - 44.81

The 20.12 fF between xp and xn include the fringe between the plates of C_X
outside the MIM area, which this run does not separate from the wiring.
Because xp and xn move in opposite directions, their coupling counts twice
in the differential mode, so each input sees about 93 fF (xp) and 98 fF
(xn) of layout load in that mode. xn carries 4.9 fF more than xp, and
5.2 fF more to vss, which fits the bottom plate of C_X lying on xn. The
couplings to nb, ssp and ssn are the fringe of the sinks' gates and sources
beside their drains, and those to cp and cn lie along M_A, where its gate
and drain connections run side by side. The couplings to vcmc come from
MQ's met1 stripes (section 6).

On tp and tn the largest coupling is to cp and cn along the stripes of the
cascodes, and the next are to each other, to vdd and vcas, and to ibl on
the loads' gate bar. The rest is mostly the routing to the ends of R_F and
R_L and out to the ports, about 78 um of met2 each.

5 Natural frequency of the cell
===============================

The row of this cell, tia_f0, is the natural frequency of the stage, at
least 100 MHz, printed by the tia_cell bench. The settling time of a
two-pole stage to 1% is about 8/w0 at K near 0.65, so 100 MHz keeps the
20 ns settling row and the 100 MHz bandwidth rows of the specification
within reach. The bench feeds xp and xn with 200 uA each through the pair's
output resistance and capacitance in the 20 V/V range at tt (1.8 kOhm and
190 fF), sinks 10 uA from ibt and 12 uA from ibl, and loads tp and tn with
the followers of csa_sf and 70 fF behind them. A DC servo sets vcmc where
csa_cmfb settles it, with the followers' output at 0.45 V. The
transimpedance is read from the current that enters the cell, as the
amplifier's tia bench reads it.

The figures below come from ``signoff run signoff/csa_tia.toml`` at
revision 6bfb857 on the extracted layout, at the corners of the cell
configurations with vcm at 0.1 V. The run ended in SIGNOFF PASS. The
damping factor K is printed as well, but it is not the row. The bench holds
both bias currents fixed, while in the amplifier they follow csa_bias, and
the locked damping rows judge K on the amplifier.

.. list-table:: tia_cell bench, extracted
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - K
     - vcmc (V)
     - tp (V)
   * - tt
     - 137.9
     - 0.605
     - 0.811
     - 1.094
   * - ss_cold
     - 139.5
     - 0.556
     - 0.877
     - 1.162
   * - ss_hot
     - 106.2
     - 0.648
     - 0.808
     - 1.076
   * - ff_cold
     - 172.4
     - 0.593
     - 0.810
     - 1.095
   * - ff_hot
     - 129.4
     - 0.698
     - 0.739
     - 1.008

The lowest figure, 106.2 MHz at ss_hot, is 6% above the limit.

The amplifier's figures with this cell, its damping factor over the corners
and the crossings and its bandwidth, are given in CSA-100 current-sense
amplifier, SKY130, section 4, and in Crossings, sections 4 and 5, from the
CI run at 987dbf3 on this drawing, and are not repeated here.

6 Open items
============

MQ keeps met1 on its stripes, which couples 6.73 fF of vcmc into xp and
6.25 fF into xn. Its sources are reached at one end only, so li stripes
would put the resistance of the long fingers in series with RQ (failure
note on the drain-source coupling of the met1 stripes in csa_tia). A second
source strap at the far end would allow li there.
