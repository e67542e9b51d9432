.. ---------------------------------------------------------------------------
.. design_review.rst   Faults found in the plan, with fixes
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan of CSA-100 was reviewed before design by reviewers who had only the
specification and the plan, and again later from the same two documents. Each
row below gives the failing case, its severity, the fix in the design (or the
reason for none) and the run that shows it. Runs named "schematic" simulate
the xschem netlists with estimated wire loads.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The pair's C_gs and the source-node capacitance make the 5 V/V range
       rise, not sag, so bw_ratio and peak_5 fail with C_P at zero or above
     - Serious
     - C_P sits across the two 20 V/V resistors (CPP, CPN in csa_degen), so it
       acts in the 20 V/V range only. C_X of 0.27 pF puts f0 of the
       transimpedance stage near 160 MHz at tt, below both zeros. The dummy
       switches were taken out because their on-state capacitance loaded the
       source nodes in the 5 V/V range.
     - ac with C_P removed, tt, schematic (signoff sim of ac with CPP and
       CPN deleted from the netlist): 172 MHz at 20 V/V and 203 MHz at
       5 V/V, bw_ratio 1.18, so C_P acts at 20 V/V. With C_P the same run
       gives 199 MHz and 203 MHz. Rows bw_ratio, peak_20, peak_5 at every
       corner and vcm of 0 V and 0.2 V
   * - 2
     - The range switch's resistance follows vcm through body effect, so the
       20 V/V gain moves with the input common mode
     - Serious
     - One pfet_01v8_lvt switch between the two 20 V/V resistors, its n-well
       on the centre tap of the 5 V/V resistors, and its on-resistance counted
       in R_deg
     - ac and step print gain_20 and gain_5 at vcm of 0 V and 0.2 V; row
       function at both ends at every corner
   * - 3
     - The offset budget left out R_F, the followers and the scatter of a
       30-sample sigma
     - Serious
     - Tails of 400 um2 and sinks of 256 um2, each over a res_high_po
       source resistor of 185 um2 to 580 um2, followers of 16 um2, R_F 2 um
       wide. The first cut without source resistors gave 8.3 mV at 5 V/V
     - Rows offset_sigma_20 and offset_sigma_5, 30 samples
   * - 4
     - I_RF R_F follows neither V_X nor the bias, so the output common mode
       drifts with temperature and the PMOS load loses headroom at ss_hot
     - Serious
     - csa_cmfb holds the output common mode at vdd/4 by steering the I_RF
       share of the sinks at xp and xn (MQP, MQN in csa_tia)
     - Row cmfb_pm at every corner; step and top at ss_hot and ss_cold
   * - 5
     - A fast switch-gate edge throws channel charge onto the source nodes,
       and a DAC reference scaled by 4 re-settles for microseconds
     - Serious
     - The switch gate is driven by a current-starved inverter with edges near
       20 ns. The DAC applies the factor of 4 at its output. The dummies of
       the plan were removed (see 1)
     - Own row switch_error: bench switch trims two mismatch samples at tt
       (codes searched in the deck) and prints switch_err_mv, the output
       error 30 ns after the range change; top prints it untrimmed at every
       corner
   * - 6
     - The pair nears triode at vcm = 0 V at the hot corners
     - Minor
     - M_A is 160/0.15 nfet_01v8_lvt, and its cascode holds V_DS of M_A at
       its own V_GS
     - Row function at vcm = 0 V at every corner
   * - 7
     - Constant-g_m tracking holds for one device type only
     - Minor
     - The bias's g_m device is a pfet_01v8 at the pair's length and current
       density; every resistor of the path is res_high_po
     - Row function at every corner
   * - 8
     - The planted body-tie fault would not fail the ac rows
     - Minor
     - The fault is declared against function_tt
     - Fault pair_well_vdd
   * - 9
     - The switch charge moves the output common mode at every range change
     - Minor
     - Covered by the fix of 5
     - top prints switch_err_mv
   * - 10
     - The trim sign was undefined, so the DAC, the model and a user's trim
       routine could disagree and double the offset
     - Serious
     - trim[5] = 1 lowers outp - outn: the DAC then sinks from xn. The
       datasheet's port table states it
     - The trim bench's search reads the sign from the transistors. The
       model bench compares the offset shift of codes +8 and -8 between the
       model and the extracted core in both ranges at every corner, and
       fails on a sign difference (tests/test_model.py plants a flipped
       sign)

2 Review of the first cut
=========================

The first cut, which met every transistor row on the schematic, was reviewed
by reading its netlists, benches and waveforms and by a few extra runs, before
the core was drawn. The rows below continue the numbering above. Runs named
"extracted" simulate csa_pair, csa_degen and csa_tia from their drawn
layouts (capacitance-only extraction) and the other cells as schematics.

.. list-table:: Review findings of the first cut
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 11
     - The source nodes leave no room for the layout's capacitance: 75 fF
       more on each gave peak_5 of 1.25 dB and bw_ratio of 1.23 at ss_cold,
       vcm 0.2 V, and 50 fF more on xp and xn takes K at ff_hot near 0.75
     - Serious
     - The pair's well moved to ct (row 15), C_P grew to 1.6 pF for the
       drawn degeneration, and the drawn cells keep their stripes on li
       where the nets differ. C_X is re-tuned by what extraction adds at xp
       and xn
     - ac and tia at every corner, extracted, in the whole ``signoff run
       signoff/csa.toml`` of CI at revision 91dc397; own rows pair_source_cap,
       degen_ratio and the cell row of csa_tia in each drawn cell's
       configuration
   * - 12
     - The start-up row read the supply current, which settles before the
       DAC reference does
     - Serious
     - startup reads every output current of csa_bias, idac included, and
       start_us is the latest of them to stay within 1% of its final value,
       for both ramps; start_dac_us is printed too
     - Row startup at every corner
   * - 13
     - The V/R reference loop of csa_bias had no stability figure
     - Serious
     - Bench bias opens the loop at the gate of Mfollow with the loop probe,
       in a copy of the netlist that the run itself writes, with every bias
       output loaded as in csa_core. The loop had 81 to 85 degrees on the
       schematic, so nothing in csa_bias changed
     - Row ref_pm at every corner
   * - 14
     - A circuit fault planted in a drawn cell's schematic is caught only by
       LVS
     - Minor
     - The pair's well fault is planted in the schematic and the layout
       script together, and the C_P fault in csa_degen's layout script
       alone, where the plate side is set
     - Faults pair_well_vdd (function_tt) and cp_units (bw_ratio), both
       caught in the whole ``signoff run signoff/csa.toml`` of CI
       at revision 91dc397
   * - 15
     - The range-change bench repeated the top bench and the trim search in
       the control language, with another tie rule
     - Minor
     - top and switch share benches/range_fixture.sp, and switch is a
       command bench that takes each range's code from measure.trim's search
     - Own row switch_error
   * - 16
     - A pair well on ct costs the 5 V/V range more gain than the 20 V/V
       range, and both ties have a capacitance cost
     - Serious
     - Both ties were run on the schematic with the planned loads (failure
       note on the pair's wells on its own sources). The well on ct halved
       peak_5 at ss_cold, vcm 0.2 V, for about 10% of bandwidth and one
       point of gain error, and was kept. Both ranges were re-centred (R5
       15.55 um, R20 1.85 um); the offset does not grow once they are
     - ac at ss_cold, function_tt and function at every corner
   * - 17
     - Interdigitated groups on one diffusion would merge the pair's nets
     - Serious
     - Every group of the pair, the tails, the sinks and the cascodes has
       its own diffusion; only devices that share a terminal share a stripe
     - LVS of csa_pair and csa_tia
   * - 18
     - Drawn cells deal new samples of the fixed seed, and the 5 V/V sigma
       was 2.33 mV on 100 samples
     - Serious
     - Tail and sink resistors of twice the area, and wider steered sinks
       over 1.5 kOhm, brought the 100-sample sigma to 2.22 mV. The 1.9 mV
       margin was not reached: each further attempt failed a binding row
       through the tails' headroom at ss_cold or the sinks' at ff_hot
       (failure note on the 5 V/V offset margin)
     - make offset100; rows offset_sigma_5 and offset_sigma_20, extracted
   * - 19
     - The body fault's effect depends on the well tie
     - Minor
     - With the well on ct, the fault ties it to vdd, which raises both
       gains by about 7.5% and fails function_tt (9.9% against 3%)
     - Fault pair_well_vdd
   * - 20
     - A label on the well would let the layout fault escape
     - Minor
     - Ports are labelled on metal at the cell's edge, and each well reaches
       its net through its own tap ring and one strap
     - Fault pair_no_tap fails LVS of csa_pair

   * - 21
     - ``make deps`` ran pip on the first python3 on PATH, and Debian's own
       python3 refuses it as externally managed, so .ci/run failed before
       any build
     - Serious
     - The Python packages go into a virtual environment under build/venv,
       made by ``make deps`` from requirements.txt, and every Python step of
       the Makefile and of the configurations runs its interpreter. .ci/run
       installs python3-venv where ensurepip is missing and puts the EDA
       tools' folder on a bare PATH
     - .ci/run on a clean clone with PATH=/usr/bin:/bin and an empty HOME
   * - 22
     - The shared check of ngspice's logs did not name the fallback to a
       transient operating point, so a bias or switch bench could read a
       metastable start
     - Minor
     - One trouble pattern in measure/runs.py, used by the batch runs, the
       trim search and the model bench
     - Unit tests on a log that shows the fallback and on one that does not
       (tests/cases/op_fallback.log, op_direct.log)
   * - 23
     - The cell benches of csa_pair and csa_degen typed in copies of the
       schematic's sizes, which would go stale after a resize (the pair
       copies in the degeneration bench already had old junction areas)
     - Minor
     - scripts/bench_devices.py writes each device of the built netlists as
       a subcircuit that the benches place
     - Rows pair_source_cap and degen_ratio; the tails' resize from 200/2 um
       to 140/2 um reached the pair bench with no edit to it
   * - 24
     - A whole-circuit bench's trimmed sample was another sample, because
       the range fixture placed four kit buffers ahead of the amplifier and
       ngspice deals mismatch in instance order
     - Serious
     - Every whole-circuit fixture places its own cells after the
       amplifier, and the switch bench fails unless the offset that it reads
       with the input held at zero is the trim bench's residual within
       0.05 mV
     - Row switch_error; unit tests of the held-offset check and of the
       instance order of eight benches
   * - 25
     - The datasheet gave the range switch's states the wrong way round
     - Minor
     - The section on the gain ranges follows csa_degen: the switch is on in
       the 20 V/V range, where it puts R20 and C_P across R5
     - Reading the datasheet against the schematic
   * - 26
     - The amplifier's noise and rejection were not characterised, and a
       threefold overdrive takes up to 22 ns to recover
     - Serious
     - Own rows noise_out_20 and noise_out_5 from .noise at every corner,
       psrr, cmrr_dc and cmrr_10m on 30 mismatch samples at tt, and
       linearity at every corner and both ends of the common-mode range.
       The recovery is left to the blanking of switching edges, which is
       not built yet
     - Benches noise, rejection and linearity in the CI run

3 Review of the crossing rows and characteristics
=================================================

The crossing configuration, the characteristics rows and the narrower tails
were read and run on a clean clone. The rows below continue the numbering
above. Rows 30 to 32 come from the plan's review of the tracking reference
and from building it.

.. list-table:: Review findings of the crossing rows and characteristics
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 27
     - CI outgrew its time: ``time bash .ci/run`` on a clean clone at
       d294818 took 33.8 minutes of wall time and 242 CPU-minutes, so a
       2-core machine would need about two hours, past the 120 minutes in
       which a run must end. The CPU went to the top bench (33 runs of
       1.78 us at a 0.2 ns step), the offset sweeps (41 points in each
       range for each of 30 samples, every point on gmin stepping), the
       startup runs (20 us at 1 ns and 120 us at 20 ns) and the trim
       search
     - Serious
     - The offset of a sample is one operating point in each range with a
       servo in the bench that sets vid from the output, and the trim
       search reads each code from one such point. The top bench keeps
       its ramps, holds and range change in 0.65 us at a 1 ns step limit,
       and the startup bench runs 12 us past each ramp at step limits of
       5 ns and 100 ns. Every row, corner, common-mode end, sample and
       fault stays
     - ``time bash .ci/run`` on a clean clone at 293beb4: 4 min 58 s of
       wall time and 29.1 CPU-minutes of user time on an 8-core machine on
       which one offset sample of revision d294818 took 33.1 CPU-seconds,
       so about 48 CPU-minutes of the machine that measured 55 s. Offset
       and trim on 30 samples and top and startup at tt and the slowest
       corners against the benches of d294818 (failure note on the CI
       budget)
   * - 28
     - The results tables mixed three runs: README's table came from the
       CI run at 91dc397, before the tails were narrowed, the datasheet's
       from the run at 7efd327, and the characteristics from single-bench
       runs at 9709321
     - Minor
     - README's results table, the datasheet's tables and curves and the
       crossing rows in doc/crossings.rst come from one whole clean-clone
       CI run, named by its revision
     - README, the datasheet and doc/crossings.rst name the CI run at
       293beb4, read against that run's tables
   * - 29
     - A CI budget of 120 CPU-minutes reached before the blanking and
       power-down rows exist leaves no room for them: wake, idd_off and
       blank_recovery add about 3.3 CPU-minutes a corner, and their faults
       rerun the rows
     - Serious
     - At most 90 CPU-minutes of the reference machine before those rows
       come, and their benches cheap by construction: idd_off read from
       the clamped off state, wake appended to each corner's startup run,
       and the blanking rows on csa_core without csa_ctrl's cells where
       the window can be driven directly. Those benches are not built yet
     - ``time bash .ci/run`` on a clean clone, scaled by one offset sample
       as CSA-100: Architecture, section 9, says: 48 CPU-minutes at
       293beb4
   * - 30
     - A tracking reference for nfet_01v8_lvt works against the 20 V/V gain
       at fs_hot with vcm 0 V: its current rises faster with temperature
       than the pfet reference's, which raises V_xp and leaves the pair
       less V_SD, and the range switch sees only V_ct as its V_SG
     - Serious
     - The stage's load sources take their current from the tracking
       reference through their own pin ibl, while the sinks and the
       cascode bias stay on the pfet law. M_A is twice as wide (320/0.18
       um a side) at the same current, which lowers V_xp, and C_X's MIM
       share is reduced by its added C_gs. The switch stays at 100/0.35
       um, whose spread is about 1% of the gain (failure notes on the
       switch's share, the wider input device and the tracking sinks)
     - Rows function of signoff/csa.toml and signoff/csa_crossings.toml,
       at fs_hot and ff_hot_lv with vcm 0 V, in the CI run at 987dbf3
   * - 31
     - Centring the stage for 150 MHz at the high-corner passives fails
       the cold crossing rows, because f0 follows the passives while the
       5 V/V range's source-node zero follows junction capacitance
     - Serious
     - The restored open-loop gain lifts the fast, high-passive corner
       instead: the cascoded M_A at 0.18 um and cascodes at 160/0.3 um
       keep the drain resistance at the fast corners, so K spans
       0.609 to 0.650 over tt, the locked corners and the crossings, and f0 at
       ss_rclow_cold and sf_cold stays below 175 MHz and 144 MHz. One try
       of a MIM across R5 lifted the 5 V/V range alone, so the stretch
       rows stay open (failure notes on the damping spread and on the
       5 V/V zero across R5)
     - Rows bw_ratio, peak_5, bw_5, damping_20 and damping_5 of
       signoff/csa_crossings.toml in the CI run at 987dbf3
   * - 32
     - The 5 V/V offset row rests on the deal of its 30 samples. With
       about 15% of margin on its population, a redraw that deals the
       stage's sinks again moved the figure from under the limit to
       2.61 mV against 2.5 mV
     - Serious
     - None in this revision. The row stands on signoff/pending with its
       figure. On 240 samples outside the rows' seeds the stage's 5 V/V
       sigma is 2.14 mV, and the attempts in the failure note on the
       5 V/V offset deal reach 1.82 mV at a cost to headroom, gain or
       damping. The split tails dominate through R5
     - ``make offset100`` at 6bfb857, and the failure note's runs

