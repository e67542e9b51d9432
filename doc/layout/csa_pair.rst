.. ---------------------------------------------------------------------------
.. csa_pair.rst   Drawn input pair, split tails and tail reference
.. ---------------------------------------------------------------------------

==================
csa_pair layout
==================

1 Floorplan and matching
========================

csa_pair holds the PMOS input pair MP and MN, the split tails MTP and MTN
with their source resistors RTP and RTN, and the tail reference MBIAS over
RB. The cell is drawn by one Magic script from the kit's device generators,
and every figure below comes from that drawing after extraction unless it is
marked otherwise.

The pair sits at the top of the cell in one n-well on ct. Each device is
split into two groups of ten 15 um fingers, placed MP MN MN MP, with a
two-finger dummy at each end of the row. Every group has its own diffusion,
so sp, sn, xp and xn never share a stripe. The drains take the outer stripes
of each group, which leaves ten source stripes on each source node, one
fewer than the schematic first assumed. The stripes stay on li and are
collected by met1 bars, drain and source in turn, and each group has a met2
spine for its drain, gate and source. The drain and gate buses run on met3
above the row and the source buses on met3 below it. The dummies have gate,
source and drain on the well's tap ring and are dropped by LVS as shorted
devices.

The tails sit below the pair in their own n-well on vdd, as two rows of two
groups of ten 7 um fingers, MTP MTN over MTN MTP, so that both tails share
one centroid. The upper row is turned upside down, which puts the gate pads
of both rows in one channel under a single met1 plate on ibp. A two-finger
dummy on vdd closes each row, and MBIAS sits beyond the right end of the
lower row. The tails' stripes are also left on li. Their drains rise to the
source buses on met4 and their sources fall to the resistors on met3.

RTP and RTN are drawn as four res_high_po strips each, 7.075 um wide and
41 um long, in the order D P N N P P N N P D with a dummy on vdd at each
end. LVS merges the parallel strips back into one 28.3 um resistor, and the
a plain ngspice run of the kit's model at tt gave 484.98 Ohm for the four
strips against 485.13 Ohm for one 28.3 um strip.
RB is a 1 um strip beside the array. A p+ tap ring on vss surrounds the
cell.

Each n-well has its own ring of n+ taps, and one met2 strap joins it to its
net. A ring is needed because a single row of taps leaves the top of the
15 um fingers more than 15 um from a tap (see the failure notes). The pair's
ring and its strap to ct are one block of the script.

The ports are labelled on metal at the edge of the cell as follows.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - xp, inp, xn, inn
     - met2
     - top
   * - sp, ct, ibp
     - met3 (sp), met2
     - left
   * - sn, vdd
     - met3 (sn), met2
     - right
   * - vss
     - met2
     - bottom

2 Area
======

The cell measures 84.4 um by 100.2 um, or 8457 um2, the area figure of
``signoff run signoff/csa_pair.toml``. The resistor array takes about 40%
of it.

3 Schematic
===========

The estimated wire loads Cw_sp, Cw_sn, Cw_xp, Cw_xn and Cw_ct are gone from
the schematic, because the extracted layout now supplies them. Every dummy
is shorted, so none is added. The tails were later narrowed from 200/2 um to
140/2 um, with fingers of 7 um in place of 10 um in the same floorplan, to
take capacitance off the source nodes at the top of the common-mode range
(failure note on the tails' headroom when cold). The junction
areas of the pair and the tails now follow the drawn stripes, as the next
table shows for one device of each kind.

.. list-table:: Junction areas (um2) and perimeters (um), drawn against the first schematic
   :header-rows: 1

   * - Device
     - AS
     - AD
     - PS
     - PD
   * - MP, MN drawn
     - 43.5
     - 52.2
     - 305.8
     - 366.96
   * - MP, MN first schematic
     - 47.85
     - 43.5
     - 336.4
     - 305.8
   * - MTP, MTN drawn
     - 24.36
     - 20.3
     - 174.96
     - 145.8
   * - MTP, MTN first schematic
     - 31.9
     - 29.0
     - 226.38
     - 205.8

The extracted netlist gives the same totals, split over one device per
finger.

4 Extracted capacitance
=======================

The capacitance of each sensitive node is taken from the netlist of
``signoff extract signoff/csa_pair.toml csa_pair`` (capacitance only). The
schematic had estimated 10 fF on each of sp, sn, xp and xn and 72 fF on ct.

.. list-table:: Extracted capacitance (fF)
   :header-rows: 1

   * - Node
     - To vss
     - To other nets
     - Total
   * - sp
     - 3.24
     - xp 22.61, ibp 12.46, inp 8.70, stp 7.11, vdd 4.07, ct 2.46, sn 2.00
     - 63.2
   * - sn
     - 2.99
     - xn 22.90, ibp 12.05, inn 8.84, stn 7.09, vdd 3.31, ct 2.35, sp 2.00
     - 62.1
   * - xp
     - 0.76
     - sp 22.61, inp 9.36, ct 4.34, xn 1.99, inn 0.91
     - 40.3
   * - xn
     - 0.05
     - sn 22.90, inn 9.00, ct 2.71, xp 1.99
     - 37.1
   * - ct
     - 75.86
     - inp 4.45, xp 4.34, inn 4.06, xn 2.71, sp 2.46, sn 2.35
     - 97.2

Most of the capacitance on the source nodes comes with the generated
devices. The pair's li stripes run beside each other along 300 um of finger
edge, which gives the coupling from sp to xp and inp, and the tails' drain
stripes face their 2 um gates along 140 um, which gives the coupling to ibp
and stp. The routing adds the rest, about 13 fF on sp.

Only the part to AC ground lifts the 5 V/V range. With the tail as a current
source and R' the half degeneration, the pair's transconductance is ::

    G_m(s) = g_m G (1 + s C_g/G - s^2 C_sx C_gs/(g_m G)) / (g_m + G + s (C_g + C_sx + C_gs))

where G = 1/R', C_g is the capacitance from the source node to AC ground
and C_sx the coupling to the device's own drain. C_sx and the coupling to
the gate add to the pole with C_gs and reach the numerator only in a small
second-order term, so they flatten the response rather than lift it. ibp, stp, vdd, ct and vss are AC grounds
at 100 MHz, and sn moves against sp, so C_g is about 33 fF of extracted
capacitance on each source node.

The row of this cell, pair_source_cap, measures that part directly. The
pair bench drives sp and sn in antiphase at 100 MHz with each node's gate
and drain following it, holds ct as the degeneration does, and subtracts the
same reading on bare copies of the schematic's devices. The figures below
come from ``signoff run signoff/csa_pair.toml`` on the extracted layout.

.. list-table:: Capacitance to AC ground at the worse source node beyond the schematic's devices (fF)
   :header-rows: 1

   * - Corner
     - vcm 0 V
     - vcm 0.2 V
   * - tt
     - 42.57
     - 42.44
   * - ss_cold
     - 43.22
     - 44.73
   * - ss_hot
     - 41.96
     - 41.91
   * - ff_cold
     - 43.35
     - 43.19
   * - ff_hot
     - 41.98
     - 42.13

About 4.7 fF of this figure is not drawn capacitance. It is the difference
between one device of 20 fingers and the 20 single-finger devices that
Magic writes, with the same junction areas. The 15 fF that was aimed at for
the pair's wiring on each source node is not met. The tails' drain stripes
alone give 16 fF to ibp, which comes with the device and not with the
routing.

The limit of 60 fF follows from the amplifier. On a scratch copy with the
drawn pair, more capacitance was added to sp and sn in csa_core and ac was
run at ss_cold. The table gives the figures at vcm 0.2 V.

.. list-table:: ac at ss_cold, vcm 0.2 V, drawn pair with capacitance added on each source node
   :header-rows: 1

   * - Added (fF)
     - bw_ratio
     - peak_5 (dB)
   * - 0
     - 1.119
     - 0.54
   * - 25
     - 1.154
     - 0.65
   * - 50
     - 1.192
     - 0.78
   * - 75
     - 1.230
     - 0.92

bw_ratio reaches its limit of 1.2 with about 55 fF added, so about 100 fF
in all on the row's scale. The row holds the cell to 60 fF and keeps 40 fF
for the routing between blocks.

The drain nodes carry about 40 fF each, 22.6 fF of it to their own source.
The damping rows did not move: ``signoff sim signoff/csa.toml tia --corner
ff_hot`` gave 0.7455 in both ranges with the drawn pair and on the schematic
before, against a limit of 0.75.

5 Small-signal response and gain
================================

The amplifier's benches simulate this cell's extracted layout once the
models configuration gives csa_pair its layout key. csa_degen is extracted
as well and every other cell stays schematic. The runs are ``signoff sim
signoff/csa.toml ac --corner ss_cold`` and ``--corner tt``. The figures
marked schematic come from the same commands on the previous revision, with
csa_pair simulated from its schematic and its estimated wire loads.

.. list-table:: ac figures, schematic csa_pair against extracted csa_pair
   :header-rows: 1

   * - Corner, vcm
     - bw_20 (MHz)
     - bw_5 (MHz)
     - bw_ratio
     - peak_20 (dB)
     - peak_5 (dB)
   * - ss_cold, 0 V, schematic
     - 160.3
     - 162.4
     - 1.013
     - 0.25
     - 0.27
   * - ss_cold, 0 V, extracted
     - 155.9
     - 160.4
     - 1.029
     - 0.20
     - 0.25
   * - ss_cold, 0.2 V, schematic
     - 163.2
     - 179.8
     - 1.102
     - 0.30
     - 0.57
   * - ss_cold, 0.2 V, extracted
     - 158.8
     - 177.7
     - 1.119
     - 0.25
     - 0.54
   * - tt, 0 V, schematic
     - 189.6
     - 194.0
     - 1.024
     - 0.18
     - 0.24
   * - tt, 0 V, extracted
     - 184.2
     - 191.5
     - 1.040
     - 0.14
     - 0.21
   * - tt, 0.2 V, schematic
     - 191.7
     - 198.8
     - 1.037
     - 0.21
     - 0.29
   * - tt, 0.2 V, extracted
     - 186.3
     - 196.2
     - 1.053
     - 0.17
     - 0.26

The 20 V/V range loses 4 MHz to 5 MHz and the 5 V/V range 2 MHz to 3 MHz,
so bw_ratio rises by about 0.016, and peaking falls slightly in both
ranges. Every row holds with margin, the tightest being
bw_ratio at ss_cold with vcm 0.2 V, 0.081 below its limit of 1.2.

The gain of the whole circuit at tt comes from ``signoff sim
signoff/csa.toml top --corner tt``.

.. list-table:: top at tt, vcm 0.1 V
   :header-rows: 1

   * - csa_pair
     - gain_20
     - gain_5
     - gain_err_pct
   * - schematic
     - 20.467
     - 5.069
     - 2.34
   * - extracted
     - 20.451
     - 5.068
     - 2.26

The function_tt row allows 3%.

6 Planted faults
================

Two faults of this cell are planted as patches. Each is applied to a copy of
the project and rebuilt by signoff.

.. list-table:: Planted faults
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/pair_no_tap.patch
     - the pair well's tap ring and its strap to ct deleted from the layout
       script
     - lvs, in ``signoff run signoff/csa_pair.toml``
   * - tests/faults/pair_well_vdd.patch
     - the pair's well tied to vdd in the schematic (bodies of MP and MN) and
       in the layout script (the strap), as one slip made in both
     - function_tt, in ``signoff run signoff/csa.toml``

With the tap ring deleted, LVS finds the well of MP and MN as a net of its
own that the ct port lacks, and Magic's full DRC reports nwell.4 (a well
with no connected tap) and LU.3 on the same copy. With the well on vdd, the
patched copy passes DRC and LVS, and ``signoff sim signoff/csa.toml top
--corner tt`` on it gave gain_20 of 21.99 and gain_5 of 5.46, a gain error
of 9.93% against the 3% of function_tt. With the well about 0.8 V above the
sources the body factor is smaller, which raises G_m,eff, and the two gains
rise by 7.5% and 7.8%.

7 Open items
============

The 15 fF aimed at for the pair's wiring on each source node is not met, as
section 4 explains. The stripes' coupling comes with the kit's generated
devices, and the rows of the amplifier hold with it.
