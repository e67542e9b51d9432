.. ---------------------------------------------------------------------------
.. crossings.rst   Runs at the corners that cross the locked ones
.. ---------------------------------------------------------------------------

=========
Crossings
=========

1 Runs
======

The locked corners pair slow transistors with a low supply and high
resistance and capacitance, and fast ones with a high supply and low
resistance and capacitance. Before the corners count as closed, each block's
shortest bench ran once at the crossings that the specification's ranges
allow. The corners are defined in signoff/crossings/crossings.toml, which
adds them to the amplifier's configuration, and ``make crossings`` runs
``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER`` for
each bench and corner, one run at a time, and keeps each run's lines in
build/crossings. CI does not run them.

Every run below simulates csa_pair, csa_degen and csa_tia from their drawn
layouts (capacitance-only extraction) and csa_sf, csa_cmfb, csa_bias,
csa_dac and csa_ctrl's kit cells from their netlists, as the amplifier's
configuration does on this revision.

The crossing corners are listed below. Rows that sweep vcm ran at 0 V and
0.2 V, the others at 0.1 V.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_rclow_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_rclow_hot
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_rchigh_cold
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_rchigh_hot
     - ff
     - 1.98 V
     - 125 C
     - high
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - sf_hot
     - sf
     - 1.98 V
     - 125 C
     - typical
   * - fs_cold
     - fs
     - 1.62 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.98 V
     - 125 C
     - typical

The benches are ac (csa_pair, csa_degen, csa_tia and csa_sf in the signal
path), tia (csa_tia's damping and csa_cmfb's loop), bias (csa_bias's
reference loop), startup (csa_bias's start-up and the DAC reference) and top
(the whole circuit with csa_ctrl and csa_dac). csa_dac has no bench of its
own at these corners, because its code is chosen at 27 C by the trim bench,
which runs at tt and holds the code at -40 C and 125 C.

2 Results
=========

The small-signal figures below give, at each corner, the worst of the two
ends of the common-mode range. Figures that miss a locked row are marked
with an asterisk.

.. list-table:: ac at the crossings
   :header-rows: 1

   * - Corner
     - bw_20 (MHz)
     - bw_5 (MHz)
     - bw_ratio
     - peak_20 (dB)
     - peak_5 (dB)
     - gain_20
   * - ss_cold_hv
     - 143.1
     - 143.7
     - 1.005 to 1.011
     - 0.26
     - 0.28
     - 21.05 to 21.34
   * - ff_hot_lv
     - 144.8
     - 148.2
     - 1.024 to 1.048
     - 0
     - 0
     - 18.02 to 18.65
   * - ss_rclow_cold
     - 208.7
     - 227.9
     - 1.092 to 1.241 *
     - 0.38
     - 1.22 *
     - 20.25 to 20.64
   * - ss_rclow_hot
     - 185.3
     - 200.3
     - 1.081 to 1.119
     - 0.18
     - 0.47
     - 18.51 to 19.46
   * - ff_rchigh_cold
     - 118.3
     - 113.2
     - 0.957 to 0.963
     - 0
     - 0
     - 20.36 to 20.58
   * - ff_rchigh_hot
     - 100.4
     - 95.8 *
     - 0.954 to 0.965
     - 0
     - 0
     - 18.84 to 19.41
   * - sf_cold
     - 167.3
     - 178.6
     - 1.067 to 1.243 *
     - 0.19
     - 0.86
     - 20.38 to 20.70
   * - sf_hot
     - 145.9
     - 153.5
     - 1.053 to 1.061
     - 0.03
     - 0.09
     - 19.26 to 19.93
   * - fs_cold
     - 151.5
     - 151.8
     - 1.003 to 1.034
     - 0.07
     - 0.13
     - 20.25 to 20.53
   * - fs_hot
     - 140.2
     - 130.8
     - 0.933 to 1.007
     - 0.06
     - 0.08
     - 17.31 to 19.82

The loops, start-up and the whole circuit gave the following figures.

.. list-table:: tia, bias, startup and top at the crossings
   :header-rows: 1

   * - Corner
     - damping
     - f0 (MHz)
     - cmfb_pm (deg)
     - ref_pm (deg)
     - start_us
     - gain_err_pct, worst
   * - ss_cold_hv
     - 0.614
     - 119.1
     - 80.7
     - 84.7
     - 2.10
     - 6.64
   * - ff_hot_lv
     - 0.739
     - 152.6
     - 88.2
     - 81.5
     - 1.05
     - 9.96
   * - ss_rclow_cold
     - 0.583
     - 174.7
     - 81.6
     - 83.1
     - 1.50
     - 6.18
   * - ss_rclow_hot
     - 0.605
     - 163.0
     - 83.4
     - 82.4
     - 1.19
     - 7.52
   * - ff_rchigh_cold
     - 0.718
     - 113.9
     - 80.1
     - 84.0
     - 1.99
     - 2.83
   * - ff_rchigh_hot
     - 0.763 *
     - 104.6
     - 83.1
     - 83.4
     - 1.51
     - 5.86
   * - sf_cold
     - 0.627
     - 144.1
     - 80.9
     - 83.9
     - 1.88
     - 6.37
   * - sf_hot
     - 0.663
     - 133.1
     - 80.2
     - 83.0
     - 1.33
     - 3.76
   * - fs_cold
     - 0.638
     - 133.7
     - 83.1
     - 83.5
     - 1.76
     - 2.53
   * - fs_hot
     - 0.640
     - 128.5
     - 88.1
     - 82.9
     - 1.25
     - 13.51 *

Every block works at every crossing: the bias starts within 2.1 us, both
loops keep more than 80 degrees, and the range changes through the logic
at every corner with an output error under 0.9 mV.

3 Misses
========

Six figures miss a locked row at four crossings. They were not mended in
this revision: the analysis below finds the two groups pulling C_X and f0
of the transimpedance stage in opposite directions, and no re-tune was run
at these corners. Each crossing stands on signoff/pending with its
figures.

ss_rclow_cold and sf_cold, vcm 0.2 V (bw_ratio 1.241 and 1.243, peak_5
1.22 dB at ss_rclow_cold). The 5 V/V range lifts through the zero of the
source-node capacitance, which comes from the transistors (the tails' drain
and gate overlap, which grows as the tails near the edge of saturation with
vcm at 0.2 V and cold), while the natural frequency of the transimpedance
stage, which masks the zero, is set by R_F, C_X and R_L and rises at the
low-resistance, low-capacitance corner. sf_cold does the same with fast
PMOS devices, whose larger g_m R_deg/2 raises the 5 V/V pole. A smaller
C_X or lower f0 that mends these corners moves ff_rchigh_hot the other way.

ff_rchigh_hot (bw_5 95.8 MHz at vcm 0 V, damping 0.763). High resistance and
capacitance lower f0 of the transimpedance stage to 105 MHz, and fast
devices at 125 C lower its open-loop gain, which raises K. The two misses
of this corner and the two above pull C_X and f0 in opposite directions: K
spans 0.583 to 0.763 over the crossings, a ratio of 1.31 against the 1.36
that the window of 0.55 to 0.75 allows, which leaves no room for the
layout's spread.

fs_hot, vcm 0 V (function 13.5%, gain_20 17.3). With slow PMOS and fast NMOS
at 125 C and 1.98 V, the pair's source sits only 0.69 V above its gate, and
xp, set by V_GS of M_A, is 0.54 V, so the pair keeps 0.15 V of V_SD
against a V_DS,sat of 0.12 V (an operating point of the dc fixture on the
same netlists) and its output resistance falls. ff_hot_lv, vcm 0 V, reads
9.96% for the same reason.

4 Crossing rows in CI
=====================

The crossing corners became rows of their own in signoff/csa_crossings.toml,
which CI runs whole beside signoff/csa.toml. It holds the ac, step, tia and
top figures at tt and at the ten crossings to the limits of the locked rows
of the same names. The tails of csa_pair were then narrowed to 140/2 um
(failure note on the tails' headroom when cold), which brought bw_ratio and
peak_5 at ss_rclow_cold and sf_cold within their limits.

The run of ``.ci/run`` on a clean clone at revision 987dbf3, on the extracted
core with the tracking reference of section 5, ended SIGNOFF PASS on this
configuration. Every row's figures in that run are listed in the table
below, over tt and the ten crossings and, where the row sweeps it, both ends
of the common-mode range. Before the tracking reference, the run at 293beb4
missed bw_5 (94.0 MHz) and the damping rows (0.763) at ff_rchigh_hot and
function at fs_hot (13.5 %), with vcm 0 V where the row sweeps it.

.. list-table:: Crossing rows in the CI run at 987dbf3
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Range
     - Status
   * - bw_20
     - at least 100 MHz
     - 130.5 MHz
     - ff_rchigh_cold, vcm 0 V
     - 130.5 to 175.9 MHz
     - met
   * - bw_5
     - at least 100 MHz
     - 123.2 MHz
     - ff_rchigh_cold, vcm 0 V
     - 123.2 to 206.9 MHz
     - met
   * - bw_ratio
     - 0.8 to 1.2
     - 1.176
     - ss_rclow_cold, vcm 0.2 V
     - 0.940 to 1.176
     - met
   * - peak_20
     - at most 1 dB
     - 0.13 dB
     - fs_hot, vcm 0.2 V
     - 0.00 to 0.13 dB
     - met
   * - peak_5
     - at most 1 dB
     - 0.33 dB
     - ss_rclow_cold, vcm 0.2 V
     - 0.00 to 0.33 dB
     - met
   * - settle_20
     - at most 20 ns
     - 8.80 ns
     - ss_cold_hv, vcm 0 V
     - 6.48 to 8.80 ns
     - met
   * - settle_5
     - at most 20 ns
     - 8.84 ns
     - ff_rchigh_hot, vcm 0 V
     - 6.28 to 8.84 ns
     - met
   * - damping_20
     - 0.55 to 0.75
     - 0.609
     - fs_hot
     - 0.609 to 0.650
     - met
   * - damping_5
     - 0.55 to 0.75
     - 0.609
     - fs_hot
     - 0.609 to 0.650
     - met
   * - function
     - at most 10 %
     - 9.17 %
     - fs_hot, vcm 0 V
     - 0.57 to 9.17 %
     - met

The tables of section 2 were not run again with ``make crossings`` on this
revision.

5 Tracking reference
====================

The transimpedance stage's open-loop gain a = g_m,A*R_L followed the pfet
reference, so it fell at the fast, hot corner while the passives were slow,
and K rose to 0.763 at ff_rchigh_hot. The stage's load sources now take
their current from a second constant-g_m core in csa_bias (pin ibl), whose
g_m device is an nfet_01v8_lvt at M_A's length and whose resistor is
res_high_po of R_L's width. The sinks at xp and xn and the cascode bias
stay on the pfet reference, because the sinks must follow the pair's
current (failure note on the tracking sinks).

The tracking reference alone left K at 0.586 to 0.740 on the edited
netlist. The rest of the spread came from the stage's drain resistance at
the fast corners, where M_A and its cascodes at 0.15 um kept about half
the g_m/g_ds of the slow corners. M_A is therefore 320/0.18 um a side, at
the same current and twice its former width, and the cascodes 160/0.3 um.
R_L (33 um a side), C_X (8.7 um square) and the load current (7/6 of the
core's) then centred K (failure note on the damping spread). The wider M_A
lowers V_xp and gives the pair back part of its V_SD at the bottom of the
common-mode range (failure note on the wider input device).

The table below gives the stage's K and natural frequency, the least margin
of the pair's V_SD over its V_DS,sat on the top bench's record with vcm
0 V, and the worse range's gain error of the top bench at each crossing.
The pair's margin is read from a replica finger in the bench that sees the
pair's four node voltages.

.. list-table:: Stage and pair at each corner, CI run at 987dbf3
   :header-rows: 1

   * - Corner
     - K
     - f0 (MHz)
     - Pair V_SD over V_DS,sat, vcm 0 V (mV)
     - Gain error, worst (%)
   * - tt
     - 0.622
     - 131.7
     - 278
     - 2.31
   * - ss_cold_hv
     - 0.627
     - 111.3
     - 376
     - 5.39
   * - ff_hot_lv
     - 0.650
     - 153.0
     - 119
     - 8.26
   * - ss_rclow_cold
     - 0.619
     - 152.0
     - 374
     - 6.78
   * - ss_rclow_hot
     - 0.623
     - 151.4
     - 127
     - 8.46
   * - ff_rchigh_cold
     - 0.649
     - 112.3
     - 371
     - 3.82
   * - ff_rchigh_hot
     - 0.645
     - 112.7
     - 121
     - 2.75
   * - sf_cold
     - 0.650
     - 127.8
     - 485
     - 7.20
   * - sf_hot
     - 0.649
     - 131.1
     - 234
     - 3.55
   * - fs_cold
     - 0.637
     - 122.7
     - 269
     - 1.86
   * - fs_hot
     - 0.609
     - 129.3
     - 23
     - 9.17

At the locked corners K spans 0.622 (tt) to 0.642 (ss_cold) and f0 106.9
MHz (ss_cold) to 159.3 MHz (ff_cold), so K lies between 0.609 and 0.650 at
every corner of both configurations. f0 at ss_rclow_cold (152.0 MHz) and
sf_cold (127.8 MHz) stays under the 175 MHz and 144 MHz that held the cold
rows before. Every crossing row keeps a tenth of its limit as margin: the
least bandwidth is 123.2 MHz against 110 MHz, the largest peaking 0.33 dB
against 0.9 dB, and bw_ratio stays within 0.940 to 1.176 against 0.82 to
1.18. The gain error at fs_hot with vcm 0 V, 9.17 %, meets its limit with less
than a tenth of it to spare. There the pair keeps 44 mV of V_SD over
V_DS,sat at the operating point, against 26 mV before, and 23 mV at the
least on the record, and the loss is the pair's output resistance against
the stage's input resistance.

The stretch rows' 150 MHz is not reached: bw_20 reads 122.8 MHz at ss_cold,
and a MIM capacitor across R5, tried once, lifts the 5 V/V range alone
(failure note on the 5 V/V zero across R5).

