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
(20.06 um), the lower row R20P and R20N (2.78 um) in the same columns. Both
rows are symmetric about the vertical axis of the cell, so R5P+R5N and
R20P+R20N share one centroid, and their ratio, which sets the ratio of the
two gains, does not see a linear gradient. The sp and sn ends of the rows
face each other, so each source node is a short met1 jumper between the two
rows and one met4 lead into the top plate of its C_P. The dummies are tied
to vss at both ends and are dropped by LVS as shorted devices.

CPP and CPN are 24 um square cap_mim_m3_1 plates, one on each side of the
resistor rows. Their top plates are on sp and sn, and their bottom plates on
mp and mn, so that the substrate capacitance of the met3 plate stays off the
source nodes. The plate side is one variable at the top of the script.

MSW sits above the resistors in its own n-well, which reaches ct through a
tap row under the switch and one met1 strap from the centre tap of R5. Its
source and drain stripes stay on li and are collected by eight met1 bars,
mp and mn in turn, because met1 along the stripes added about 4 fF between
mp and mn. The driver lies beside the switch above CPN, with its nfets on
the substrate and its pfets in an n-well on vdd that has its own tap row.
Every transistor is its own generated cell, so no diffusion is shared
between devices on different nets. A p+ tap ring on vss surrounds the cell.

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
   * - vdd, vss, rng5_b, ibd
     - met2
     - top

2 Area
======

The cell measures 66.1 um by 54.2 um, or 3579 um2, the area figure of
``signoff run signoff/csa_degen.toml``. The two plates of C_P take a third
of it.

3 Schematic
===========

The estimated wire load Cw_gate is gone from the schematic, because the
extracted layout now supplies the load on the switch gate. The terminals of
CPN are exchanged so that its top plate is on sn, as CPP's is on sp, which
changes no value in a schematic run. The notes beside R20 and C_P now read
0.65 kOhm and 1.17 pF, the values of the kit's models at the drawn sizes.
No device changed size. The extracted resistor lengths equal the drawn ones
(20.06 um and 2.78 um), and every dummy is shorted, so none is added to the
schematic.

4 Extracted capacitance
=======================

The wiring capacitance of each sensitive node is taken from the netlist of
``signoff extract signoff/csa_degen.toml csa_degen`` (capacitance only).
The drawn core may add about 35 fF to each source node beyond the estimates
of the schematic, and csa_degen is allowed about 10 fF of it on sp and on
sn. The capacitance between the plates of C_P is left out of the table.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Node
     - To vss
     - To other nets
     - Total
     - Budget
   * - sp
     - 4.66
     - sn 0.68
     - 5.35
     - about 10
   * - sn
     - 4.69
     - sp 0.68
     - 5.38
     - about 10
   * - mp
     - 18.08
     - mn 8.40, gate 2.75, ct 1.04
     - 30.3
     - none set
   * - mn
     - 17.74
     - mp 8.40, gate 3.01, ct 0.64
     - 30.0
     - none set
   * - ct
     - 12.25
     - mp 1.04, gate 0.92, mn 0.64
     - 14.9
     - none set
   * - gate
     - 1.61
     - mn 3.01, mp 2.75, rng5_b 1.20, ct 0.92, others 1.46
     - 10.95
     - 10 (former Cw_gate)

Of the 4.66 fF on sp, about 2.5 fF is the fringe of the top plate of C_P.
Of the 18 fF on mp, about 12.9 fF is the bottom plate, which is set by the
size of C_P. ct carries the n-well of MSW. Note that the extraction rules
also count the overlap of the met4 top plate over the met3 bottom plate
inside the MIM, 51.4 fF between sp and mp and between sn and mn, which the
model of the MIM already holds, so the extracted C_P reads about 4.5% high.

5 Resistance ratio
==================

The row of this cell, degen_ratio, is the ratio of the sp-sn resistance in
the 5 V/V range to that in the 20 V/V range, switch included, printed by the
degen bench.
Two copies of the pair's devices on 200 uA tails hold sp and sn at the
pair's operating point, and ibd sinks 10 uA as csa_bias does. The ratio is
5.98 at tt on the schematic and sets the 4:1 ratio of the gains. With
g_m R_deg/2 near 1.5 in the 20 V/V range, the ratio of the gains moves by
0.6 of the ratio's error, so the limits of 5.68 to 6.28 (5% either way)
hold it within 3%, a third of the 10% of the function row. The figures come
from ``signoff run signoff/csa_degen.toml`` on the extracted layout.

.. list-table:: Resistance ratio, extracted
   :header-rows: 1

   * - Corner
     - R at 20 V/V, vcm 0 V / 0.2 V (kOhm)
     - R at 5 V/V (kOhm)
     - Ratio, vcm 0 V / 0.2 V
   * - tt
     - 1.173 / 1.150
     - 6.914
     - 5.895 / 6.014
   * - ss_cold
     - 1.273 / 1.254
     - 7.611
     - 5.978 / 6.069
   * - ss_hot
     - 1.426 / 1.384
     - 8.283
     - 5.808 / 5.986
   * - ff_cold
     - 0.974 / 0.960
     - 5.772
     - 5.926 / 6.010
   * - ff_hot
     - 1.092 / 1.063
     - 6.280
     - 5.752 / 5.906

The ratio falls at vcm 0 V and at high temperature, where the switch has
less gate drive and a lower mobility. The lowest figure, 5.752 at ff_hot,
is 1.3% above the limit.

6 Small-signal response
=======================

The amplifier's ac bench simulates this cell's extracted layout once the
models configuration gives csa_degen its layout key, while every other cell
stays schematic. The runs are ``signoff sim signoff/csa.toml ac --corner
tt`` and ``--corner ss_cold``, and the schematic figures come from the same
commands with ``--schematic``.

.. list-table:: ac figures, schematic against extracted csa_degen
   :header-rows: 1

   * - Corner, vcm
     - bw_20 (MHz)
     - bw_5 (MHz)
     - bw_ratio
     - peak_20 (dB)
     - peak_5 (dB)
   * - tt, 0 V, schematic
     - 198.7
     - 201.8
     - 1.015
     - 0.30
     - 0.33
   * - tt, 0 V, extracted
     - 200.9
     - 216.5
     - 1.077
     - 0.34
     - 0.55
   * - tt, 0.2 V, schematic
     - 199.8
     - 204.4
     - 1.023
     - 0.32
     - 0.36
   * - tt, 0.2 V, extracted
     - 201.9
     - 219.9
     - 1.089
     - 0.35
     - 0.60
   * - ss_cold, 0 V, schematic
     - 167.1
     - 168.9
     - 1.011
     - 0.37
     - 0.37
   * - ss_cold, 0 V, extracted
     - 168.8
     - 180.3
     - 1.068
     - 0.41
     - 0.59
   * - ss_cold, 0.2 V, schematic
     - 169.5
     - 187.0
     - 1.103
     - 0.43
     - 0.72
   * - ss_cold, 0.2 V, extracted
     - 171.2
     - 200.4
     - 1.171
     - 0.46
     - 1.03

The 5 V/V range gains bandwidth and peaking, as the source-node capacitance
predicts, and the 20 V/V range moves little. At ss_cold with vcm 0.2 V,
peak_5 exceeds its 1 dB limit by 0.03 dB and bw_ratio is 0.03 below its
limit of 1.2, with no other cell drawn yet.

7 Open items
============

The budget of section 4 counts sp and sn, but in the 5 V/V range the switch
is off and mp and mn follow the source nodes through R20 and C_P, so their
capacitance acts on sp and sn as well, and the mp-mn part twice. csa_degen
therefore loads each source node with about 45 fF in that range, against
about 6 fF in the 20 V/V range, and most of it (the bottom plates of C_P,
the li stripes of MSW and their fringe to the gate) is set by the device
sizes and not by the drawing. peak_5 at ss_cold, vcm 0.2 V, stays open
until the transimpedance stage is re-tuned for the extracted core, as
finding 10 of the design review foresees for capacitance beyond the budget.
