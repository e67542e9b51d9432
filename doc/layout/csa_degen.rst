.. ---------------------------------------------------------------------------
.. csa_degen.rst   Drawn switched degeneration of the input pair
.. ---------------------------------------------------------------------------

===================
csa_degen layout
===================

1 Floorplan and matching
========================

csa_degen holds the source degeneration of the PMOS input pair. R5P and R5N
set the 5 V/V range, R20P and R20N with the range switch MSW set the 20 V/V
range, and the peaking capacitors CPP and CPN lie across R20P and R20N. A
slew-limited driver on the bias current at ibd turns MSW on and off from
rng5_b. The cell is drawn by one Magic script from the kit's device
generators, and every figure below comes from that drawing after extraction
unless it is marked as schematic.

The resistors are res_high_po strips 2 um wide in two rows of four, each
row with a dummy strip at either end. The upper row holds R5P and R5N
(15.55 um), the lower row R20P and R20N (1.85 um) in the same columns. Both
rows are symmetric about the vertical axis of the cell, so R5P+R5N and
R20P+R20N share one centroid, and their ratio, which sets the ratio of the
two gains, does not see a linear gradient. The sp and sn ends of the rows
face each other, so each source node is a short met1 jumper between the two
rows and one met4 lead into the top plate of its C_P. The dummies are tied
to vss at both ends and are dropped by LVS as shorted devices. The lengths
of both rows are variables at the top of the script.

CPP and CPN are 28 um square cap_mim_m3_1 plates, one on each side of the
resistor rows. Their top plates are on sp and sn, and their bottom plates on
mp and mn, so that the substrate capacitance of the met3 plate stays off the
source nodes in the 20 V/V range. The plate side is one variable at the top
of the script.

MSW sits above the resistors in its own n-well, which reaches ct through a
tap row under the switch and one met1 strap from the centre tap of R5. ct
also leaves the cell on met2 at the left edge, for the well of the input
pair. The switch's source and drain stripes stay on li and are collected by
eight met1 bars, mp and mn in turn, because met1 along the stripes added
about 4 fF between mp and mn. The driver lies beside the switch above CPN,
with its nfets on the substrate and its pfets in an n-well on vdd that has
its own tap row. Every transistor is its own generated cell, so no diffusion
is shared between devices on different nets. A p+ tap ring on vss surrounds
the cell.

The ports are labelled on metal at the edge of the cell as follows.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - sp
     - met4
     - left
   * - sn
     - met4
     - right
   * - ct
     - met2
     - left
   * - vdd, vss, rng5_b, ibd
     - met2
     - top

2 Area
======

The cell measures 74.1 um by 58.1 um, and its area figure from ``signoff
run signoff/csa_degen.toml`` is 4308 um2. The two plates of C_P take 37% of
it.

3 Schematic
===========

The estimated wire load Cw_gate is gone from the schematic, because the
extracted layout now supplies the load on the switch gate. The terminals of
CPN are exchanged so that its top plate is on sn, as CPP's is on sp, and the
cell gained the port ct. No device differs in size between schematic and
layout: the extracted resistor lengths equal the drawn ones, and every dummy
is shorted, so none is added to the schematic.

4 Extracted capacitance
=======================

The capacitance of each sensitive node is taken from the netlist of
``signoff extract signoff/csa_degen.toml csa_degen`` (capacitance only).

.. list-table:: Extracted capacitance (fF)
   :header-rows: 1

   * - Node
     - Total
     - Largest parts
   * - sp
     - 75.1
     - mp 69.3, vss 5.1, sn 0.7
   * - sn
     - 75.1
     - mn 69.3, vss 5.1, sp 0.7
   * - mp
     - 105.4
     - sp 69.3, vss 20.7, mn 8.4, ct 4.2, gate 2.8
   * - mn
     - 102.1
     - sn 69.3, vss 20.6, mp 8.4, gate 3.0
   * - ct
     - 21.3
     - vss 15.5, mp 4.2, gate 0.9
   * - gate
     - 11.0
     - mn 3.0, mp 2.8, vss 1.6, rng5_b 1.2, ct 0.9

The 69.3 fF between sp and mp (and sn and mn) is the overlap of the met4
lead over the met3 bottom plate inside the MIM, which the extraction rules
count although the MIM's model already holds the capacitance between its
plates, so the extracted C_P reads about 4% high. It is left in the
simulated netlist. Of the 20.7 fF from mp to vss, about 16 fF is the bottom
plate, which follows the size of C_P. In the 5 V/V range the switch is off
and mp and mn follow the source nodes through R20 and C_P, so their
capacitance acts on sp and sn as well, the mp-mn part twice.

5 Resistance ratio
==================

The row of this cell, degen_ratio, is the ratio of the sp-sn resistance in
the 5 V/V range to that in the 20 V/V range, switch included, printed by the
degen bench. Two copies of the pair's devices on 200 uA tails, in their well
on ct, hold sp and sn at the pair's operating point, and ibd sinks 10 uA as
csa_bias does. The ratio near 6.0 sets the 4:1 ratio of the gains, and the
limits of 5.68 to 6.28 (5% either way) hold the ratio of the gains within
about 3%, a third of the 10% of the function row. The figures below come
from ``signoff run signoff/csa_degen.toml`` on the extracted layout.

.. list-table:: Resistance ratio, extracted
   :header-rows: 1

   * - Corner
     - vcm 0 V
     - vcm 0.2 V
   * - tt
     - 5.908
     - 6.060
   * - ss_cold
     - 6.014
     - 6.131
   * - ss_hot
     - 5.796
     - 6.024
   * - ff_cold
     - 5.946
     - 6.055
   * - ff_hot
     - 5.727
     - 5.922

The ratio falls at vcm 0 V and at high temperature, where the switch has
less gate drive and a lower mobility. The lowest figure, 5.727 at ff_hot,
is 0.8% above the limit.

6 Small-signal response
=======================

The figures of the whole amplifier with csa_pair, csa_degen and csa_tia
extracted are given in the datasheet. At ss_cold with vcm 0.2 V, the corner
that the source nodes decide, ``signoff run signoff/csa.toml --only spec``
gave bw_ratio of 1.096 and peak_5 of 0.48 dB (limits 0.8 to 1.2 and 1 dB).
The first drawing, with the pair's wells on its own sources and C_P of
1.17 pF, had given 1.03 dB there with this cell alone drawn; the failure
note on the pair's wells gives the change.
