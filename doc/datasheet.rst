.. ---------------------------------------------------------------------------
.. datasheet.rst   CSA-100 current-sense amplifier datasheet
.. ---------------------------------------------------------------------------

==========================================
CSA-100 current-sense amplifier, SKY130
==========================================

1 Description
=============

CSA-100 is a low-side current-sense amplifier for the peak-current-mode loop
of a buck converter on SKY130. It amplifies the voltage across the sense
resistor by 20 V/V at light load or 5 V/V at heavy load, with more than
100 MHz of bandwidth in both ranges, and hands the loop's current comparator
a differential copy with its offset trimmed out. It runs from one supply of
1.62 V to 1.98 V over -40 C to 125 C and draws about 1.3 mA.

The signal path is open loop. A degenerated PMOS pair turns the input
voltage into current, a Cherry-Hooper transimpedance stage turns it back
into voltage, and NMOS source followers drive the comparator. The range
switch changes the source degeneration alone, so both ranges share the
transimpedance stage and its damping. A peaking capacitor C_P across the
switched part of the degeneration adds a zero in the 20 V/V range, which
keeps the two bandwidths within a few percent of each other. A constant-g_m
bias holds g_m*R of the pair over process, supply and temperature, and a
second one, whose g_m device is an nfet_01v8_lvt at the length of the
transimpedance stage's input device, sets that stage's load current, so
that its open-loop gain and damping hold as well. A slow common-mode loop
holds the outputs at 0.45 V, and a 6-bit current DAC trims the offset of
each range. The control logic csa_ctrl changes range only at
the start of a switching cycle.

2 Block diagram
===============

The signal path runs from left to right, and the control logic and the
trim DAC act on it from below.

.. code-block:: text

     inp ──┐ csa_pair          csa_tia                  csa_sf
           ├─ PMOS pair ──xp── Cherry-Hooper stage ──tp── NMOS followers ──┬── outp
     inn ──┘ split tails ─xn─  R_F, R_L, sinks     ──tn──                ──┼── outn
              │ sp sn           ▲ xp xn ◄──────────── csa_cmfb ◄────────────┘
           csa_degen         csa_dac ◄── trim[5:0], rng5
           R_deg, switch,       ▲
           C_P, drivers      csa_bias: constant g_m, start-up, V/R reference
              ▲
     csa_ctrl: range_req, clk, cycle_start, rst_n, trim20, trim5 ──► rng5, rng5_b, trim[5:0], range_act

3 Pins
======

The digital pins are 1.8 V CMOS levels on the analog supply. The pins of the
top cell csa (spice/csa.spice) are listed below.

.. list-table:: Pins
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, ground
   * - inp, inn
     - input
     - Kelvin taps of the sense resistor, 0 V to 0.2 V common mode
   * - outp, outn
     - output
     - differential output to the comparator, common mode 0.45 V, each
       output loaded with up to 70 fF
   * - range_req
     - input
     - 1 asks for 5 V/V, asynchronous
   * - clk
     - input
     - controller clock, 50 MHz
   * - cycle_start
     - input
     - one-cycle pulse at the start of each switching cycle, synchronous to
       clk
   * - rst_n
     - input
     - reset, active low, selects 20 V/V; released on clk
   * - trim20[5:0], trim5[5:0]
     - input
     - static trim code of each range, sign bit [5] and magnitude [4:0]
   * - range_act
     - output
     - range in force, 1 for 5 V/V, for the loop's slope compensation

4 Electrical characteristics
============================

Every row of the specification is listed in the table below with its
conditions, its least, typical and greatest figure over the corners or the
mismatch samples, its unit and its limit. The figures come from the whole
``signoff run signoff/csa.toml`` of ``.ci/run`` on a clean clone at revision
987dbf3, called the CI run below. The corners are tt (1.80 V, 27 C), ss_cold
and ss_hot (ss transistors, 1.62 V, high resistance and capacitance, -40 C
and 125 C), and ff_cold and ff_hot (ff transistors, 1.98 V, low resistance
and capacitance, -40 C and 125 C), with the input common mode vcm at 0.1 V
unless the row names 0 V and 0.2 V. The typical figure is the one at tt, or
the mean of the tt figures where the row sweeps vcm or takes samples.

The source column says which netlist the figure comes from. "Extracted core"
means csa_pair, csa_degen and csa_tia simulated from their drawn layouts
(Magic, capacitance only) and csa_sf, csa_cmfb, csa_bias, csa_dac and the
kit cells of csa_ctrl from their netlists with junction areas and estimated
wire loads. signoff reports such a run as "on the schematic", because four
of the cells are not drawn yet. The offset and trim rows run on the same
netlist, with the fixed seed of the mismatch run. The model rows compare
the real-number model with the extracted core at the same corner, the
logic rows run the RTL of csa_ctrl in Icarus, and the flow rows time the
routed csa_ctrl at its own slow and fast Liberty corners.

.. include:: characteristics.rst

The stretch rows (150 MHz in each range) are printed and gate nothing. The
kit's sky130_fd_sc_hd Liberty stops at 100 C and 1.95 V, so the flow's slow
corner is ss at 1.60 V and 100 C and its fast corner ff at 1.95 V and -40 C.
The logic's timing at 125 C and 1.98 V rests on the transistor-level top
bench, which runs csa_ctrl as kit cells at every corner.

The noise is integrated by .noise with the inputs fed through 100 Ohm and
the outputs loaded by 70 fF. Referred to the input, it is 0.144 mV rms at
20 V/V and 0.559 mV rms at 5 V/V at tt in the CI run, and the spot density
at 1 MHz is 11.3 nV/sqrt(Hz) and 43.4 nV/sqrt(Hz). The rejection is the differential
gain over the gain from the supply or the input common mode to the
differential output, read on mismatch samples because the nominal circuit
is symmetric. In the supply runs the range levels follow the supply, as
csa_ctrl's outputs do. The 10 Hz point of the ac run stands for DC. A
transfer function analysis of sample 1 gave the same 82.4 dB at revision
987dbf3, and it was not run again. Linearity is taken
from a DC sweep of 21 points over 20 mV each way at 20 V/V and 80 mV each
way at 5 V/V, against the least-squares line.

5 Typical curves
================

The curves are drawn by scripts/datasheet.py (``make datasheet``) from the
waveform files that the benches of the CI run at 987dbf3 wrote, on the
extracted core.

.. figure:: figures/curve_ac.png

   Small-signal response of both ranges at tt and at the corners of least
   and greatest bandwidth (bench ac, vcm 0.1 V, 100 Ohm and 50 fF at each
   input, 70 fF at each output).

.. figure:: figures/curve_step.png

   Response to an input step that gives 400 mV at the output, 20 mV at
   20 V/V and 80 mV at 5 V/V (bench step, vcm 0 V).

.. figure:: figures/curve_noise.png

   Output noise density of both ranges at tt, ss_cold and ff_hot (bench
   noise, vcm 0.1 V).

.. figure:: figures/curve_offset.png

   Input-referred offset of the 30 mismatch samples at tt before trim, after
   trim at 27 C, and the worse of -40 C and 125 C with the 27 C code (bench
   trim).

.. figure:: figures/curve_startup.png

   Bias outputs of csa_bias after a supply ramp of 100 ns and of 100 us from
   every node at 0 V, clock stopped, each current over its final value
   (bench startup, tt).

6 Operation
===========

6.1 Gain ranges
---------------

The gain is set by the degeneration R_deg of the input pair against the
feedback resistor R_F of the transimpedance stage. In csa_degen the two
5 V/V resistors R5 join the source nodes through the centre tap ct, and a
branch of the two 20 V/V resistors R20 with the range switch between them
lies across R5. In the 5 V/V range rng5 is high and drives the switch's gate
high, so the switch is off and R_deg is R5 alone. In the 20 V/V range rng5
is low and drives the gate low. The switch is then on and puts the branch of
R20 and C_P across R5, which lowers R_deg. C_P lies across each R20, so its
zero acts in the 20 V/V range only, where it lifts the bandwidth to that of
the 5 V/V range. Every resistor of the path is res_high_po, and the
constant-g_m bias tracks the pair's g_m*R, so the gain holds over the
corners to within the function row's limit.

6.2 Range change
----------------

csa_ctrl synchronises range_req with two flip-flops on clk and loads the
result into the range register on cycle_start. The gain therefore changes
only at the start of a switching cycle, on the first cycle_start after
range_req has passed both flip-flops. The synchroniser takes two to three
clock periods, and the register then waits for the next cycle_start. Reset
selects the 20 V/V range, the lower current limit. rng5 and rng5_b drive the
range switch through slew-limited drivers in csa_degen, range_act tells the
loop which range is in force, and trim carries trim5 in the 5 V/V range and
trim20 otherwise.

6.3 Trim code
-------------

Each range has its own static code of a sign bit and five magnitude bits.
The DAC sinks the magnitude in steps of about 0.4 mV referred to the input
from xp or xn, so the range is about 12.4 mV on either side. trim[5] = 1
lowers outp - outn, because the DAC then sinks from xn. A part whose output
reads high with the input shorted therefore takes a negative code (trim[5]
= 1). The step is the same in both ranges, because the DAC applies the
factor of 4 between them at its output, and it drifts little with
temperature, because its reference is a voltage over a resistor of the same
type as R_deg. The trim bench chooses each range's code at 27 C and measures
it at -40 C and 125 C.

6.4 Output common mode and bias
-------------------------------

csa_cmfb senses the mean of outp and outn and holds it at vdd/4 (0.45 V at
1.8 V) by steering the share of the sinks at xp and xn that carries R_F's
standing current. The loop is slow against the signal path and has more than
80 degrees of phase margin at every corner (row cmfb_pm). csa_bias is a beta
multiplier with a start-up circuit, whose g_m device is a pfet_01v8 at the
pair's length. It also makes the DAC's reference, a PTAT current and a V/R
current added, and its V/R loop has more than 80 degrees of phase margin
(row ref_pm).

The transimpedance stage's load sources take their current from a second
beta multiplier in csa_bias through the pin ibl. Its g_m device Mtgm is an
nfet_01v8_lvt at the length of the stage's input device M_A (0.18 um) and
near its current density,
its resistor Rtgm is res_high_po of R_L's width, and a pfet_01v8_lvt mirror
of 60/4 um keeps its current off the supply. g_m,A*R_L is then a device
ratio times a resistor ratio. The sinks at xp and xn and the cascode bias
stay on the pfet reference, which also sets the pair's current, so that
csa_cmfb only steers R_F's standing current. The core's positive loop has a
gain of 0.40 to 0.43 over the corners (row track_gain, at most 0.8), and it
has its own start-up circuit. After a fast or a slow supply ramp every bias
output settles within 1% in less than the startup row's figure.

7 Range-change transient
========================

The figure below shows the whole amplifier on the top bench at tt, with the
input held at 10 mV while range_req asks for 5 V/V. The range register loads
on the next cycle_start, range_act rises, and the output moves from the
20 V/V level to the 5 V/V level. The switch gate's charge throws the output
up by about 40 mV for a few nanoseconds before it moves to the new gain.

.. figure:: figures/curve_range.png

   Output and range_act across a range change from 20 V/V to 5 V/V through
   csa_ctrl's kit cells (bench top, tt, vcm 0 V, trim codes zero).

The own row switch_error measures the output error 30 ns after the range
change on two trimmed mismatch samples at tt, against the output's mean
over the last clock period before the input moves again. It is 0.011 mV and
0.165 mV at the output in the CI run, against a limit of 4 mV (1% of a
400 mV output).

8 Layout
========

csa_pair, csa_degen and csa_tia are drawn, each by one Magic script in
layout/, common-centroid with dummies. Each passes Magic's full DRC and
KLayout's DRC with no error and matches its schematic in LVS, in its own
configuration of kind analog (signoff/csa_pair.toml and the like), and its
extracted layout stands in for its schematic in every bench above.
doc/layout/ describes each cell. csa_ctrl is placed and routed by the stock
OpenROAD flow on sky130_fd_sc_hd. csa_sf, csa_cmfb, csa_bias and csa_dac
are not drawn.

The areas of the drawn blocks are given below.

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Source
   * - csa_pair
     - 84.4 x 100.2
     - 8457
     - ``signoff run signoff/csa_pair.toml``
   * - csa_degen
     - 74.1 x 58.1
     - 4308
     - ``signoff run signoff/csa_degen.toml``
   * - csa_tia
     - 97.4 x 127.35
     - 12404
     - ``signoff run signoff/csa_tia.toml``
   * - csa_ctrl
     - 60 x 60 (die)
     - 3600
     - flow/config.mk, 42 cells besides taps and fill

.. figure:: figures/csa_pair.png

   csa_pair: the input pair in four common-centroid groups in their own
   n-well on ct, with the split tails beside them.

.. figure:: figures/csa_degen.png

   csa_degen: R5 and R20 in two interleaved rows, the range switch and its
   driver above them, and the two C_P plates at the sides.

.. figure:: figures/csa_tia.png

   csa_tia: M_A and the sinks common-centroid, R_F and R_L as snakes, and
   C_X.

.. figure:: figures/csa_ctrl.png

   csa_ctrl as routed by the stock OpenROAD flow, 60 um by 60 um, with its
   cells, taps and fill.

9 Model
=======

9.1 Description
---------------

model/csa_model.sv is a real-number SystemVerilog model of the amplifier
for chip simulation. For each range it holds the gain A, the natural
frequency f0 and damping zeta of a two-pole response, the input-referred
offset and the trim step. With the signed code c (negative when trim[5] =
1), the differential output x = outp - outn follows

    x'' = (2 pi f0)^2 (A (inp - inn + offset + c step) - x) - 2 zeta (2 pi f0) x'

and outp and outn sit at VOCM +/- x/2. rng5 selects the range's parameters.
The model integrates the response in steps of DT (2 ps by default), which
keeps its bandwidth error from the integration under 0.1%.

The ports and parameters of the model are given below. The defaults are the
fit at tt.

.. list-table:: Model ports and parameters
   :header-rows: 1

   * - Name
     - Kind
     - Default
     - Description
   * - inp, inn
     - input real
     -
     - input voltages (V)
   * - rng5
     - input logic
     -
     - 1 selects the 5 V/V range, from csa_ctrl
   * - trim[5:0]
     - input logic
     -
     - trim code in force, from csa_ctrl
   * - outp, outn
     - output real
     -
     - output voltages (V)
   * - GAIN_20, GAIN_5
     - parameter
     - 20.46, 5.071
     - gain (V/V)
   * - F0_20, F0_5
     - parameter
     - 151.4e6, 154.2e6
     - natural frequency (Hz)
   * - ZETA_20, ZETA_5
     - parameter
     - 0.649, 0.638
     - damping
   * - OFFSET_20, OFFSET_5
     - parameter
     - 0
     - input-referred offset (V)
   * - STEP_20, STEP_5
     - parameter
     - 0.389e-3, 0.407e-3
     - trim step (V a code)
   * - VOCM
     - parameter
     - 0.45
     - output common mode (V)
   * - DT
     - parameter
     - 0.002
     - integration step (ns)

9.2 Agreement with the transistors
----------------------------------

The model bench (bench model, ``python3 -m measure.model``) runs at every
corner. It simulates the ac response of both ranges and the offset at codes
0, +8 and -8 of the extracted core, fits each range's gain, f0 and zeta by
least squares on ``(A/|H|)^2 - 1`` from a tenth of the -3 dB frequency up to
it, and takes the offset and the step from the operating points. It then
runs the model in Icarus with those parameters, reads the model's bandwidth
from a sine sweep of 40 points a decade, and prints the error against the
transistors. It fails when the model's trim shift and the transistors'
differ in sign for either code in either range. The figures of the CI
run at 987dbf3 are given below.

.. list-table:: Model fit and agreement, CI run at 987dbf3
   :header-rows: 1

   * - Corner
     - Range
     - Gain (V/V)
     - f0 (MHz)
     - zeta
     - Step (mV)
     - Transistors bw (MHz)
     - Model bw (MHz)
     - Error (%)
   * - tt
     - 20
     - 20.31
     - 147.1
     - 0.677
     - 0.389
     - 154.5
     - 153.3
     - 0.78
   * - tt
     - 5
     - 5.048
     - 146.6
     - 0.674
     - 0.407
     - 154.9
     - 153.4
     - 0.92
   * - ss_cold
     - 20
     - 20.48
     - 121.2
     - 0.702
     - 0.388
     - 122.8
     - 121.9
     - 0.72
   * - ss_cold
     - 5
     - 5.101
     - 121.0
     - 0.701
     - 0.402
     - 122.9
     - 121.9
     - 0.82
   * - ss_hot
     - 20
     - 19.53
     - 119.9
     - 0.685
     - 0.398
     - 124.8
     - 123.6
     - 0.99
   * - ss_hot
     - 5
     - 4.897
     - 119.6
     - 0.684
     - 0.412
     - 124.9
     - 123.4
     - 1.14
   * - ff_cold
     - 20
     - 20.39
     - 179.2
     - 0.694
     - 0.384
     - 183.5
     - 182.3
     - 0.63
   * - ff_cold
     - 5
     - 5.137
     - 178.1
     - 0.689
     - 0.399
     - 184.0
     - 182.6
     - 0.77
   * - ff_hot
     - 20
     - 19.38
     - 176.8
     - 0.690
     - 0.408
     - 182.0
     - 180.9
     - 0.60
   * - ff_hot
     - 5
     - 4.911
     - 176.4
     - 0.680
     - 0.423
     - 184.9
     - 183.1
     - 0.99

The model's gain equals the transistors' to four digits at every corner, and
the offset of the nominal netlist is under 1.1 uV. The error of about 1%
comes from the two-pole fit, not from the integration: at tt the fitted
curve itself fell 3 dB at 163.8 MHz in an earlier run (revision 91dc397,
not repeated), and the Icarus sweep met its own analytic bandwidth to
within 0.07%.

9.3 Use
-------

The model takes its parameters from the model bench's output at the corner
of interest. An instance at tt with the defaults reads as follows.

.. code-block:: systemverilog

   csa_model #(.OFFSET_20(0.0), .OFFSET_5(0.0)) amplifier (
       .inp(sense_p), .inn(sense_n),
       .rng5(rng5), .trim(trim),
       .outp(csa_outp), .outn(csa_outn));

The model holds no range-change kick, no supply or common-mode dependence
and no noise, and its offset is the nominal netlist's, a few microvolts. A
part's offset is set through OFFSET_20 and OFFSET_5, for example from the
trim bench's figures of a mismatch sample. benches/logic_tb.sv runs the
model with csa_ctrl in Icarus.

10 Control logic
================

csa_ctrl (rtl/csa_ctrl.sv) holds the range synchroniser, the range register
and the trim multiplexer. Its registers are listed below.

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Clock
     - Reset
     - Loads
   * - range_sync[1:0]
     - clk
     - 0
     - range_req, every clock
   * - rng5
     - clk
     - 0 (20 V/V)
     - range_sync[1], when cycle_start is 1

The self-checking testbench benches/logic_tb.sv (bench logic) drives csa_ctrl
and the model with asynchronous range requests and resets against a
reference model of the sequence, and checks that the range changes only on
a qualifying cycle_start, that reset selects 20 V/V, that trim and range_act
follow the range, and that the model's gain follows range_act. In the CI
run it made 6172 checks with no failure, and no output was x or z after
reset. A copy of the RTL without the range register's reset gives four
unknown outputs, and the range_load fault gives 1650 failures, which the
unit tests and the fault check show.

flow/config.mk and flow/csa_ctrl.sdc take csa_ctrl through the stock
OpenROAD flow on sky130hd at 50 MHz, with a 5% derate, and measure.flow
times the routed block at each Liberty corner alone with its extracted
parasitics. The results of the CI run are given below.

.. list-table:: Routed csa_ctrl, CI run at 987dbf3
   :header-rows: 1

   * - Corner
     - Liberty
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - 9.49
     - 0.527
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 9.69
     - 0.305

The router, the antenna check and the flow's KLayout deck found no
violation. That deck checks the metal layers and the grid but not the front
end. range_req is bounded by a 10 ns maximum delay into the synchroniser,
the trim codes are static and not timed, and rst_n is timed as released on
clk, because csa_ctrl has no reset synchroniser.

11 Planned faults
=================

Four slips are planted as patches in tests/faults/, each applied to a copy
by signoff's fault check, which must see the named row fail.

.. list-table:: Planted faults
   :header-rows: 1

   * - Patch
     - Slip
     - Row that fails
   * - pair_well_vdd.patch
     - the pair's n-well tied to vdd instead of ct, in the schematic and
       the layout script
     - function_tt
   * - pair_no_tap.patch
     - the pair well's tap ring and strap deleted from the layout script
     - LVS of csa_pair
   * - cp_units.patch
     - C_P's plate side typed as 2.8 um instead of 28 um
     - bw_ratio
   * - range_load.patch
     - the range register loaded on every clock instead of on cycle_start
     - logic_bench

A plate side of 280 um, the same slip the other way, was tried on a copy
and gives no larger C_P, because the kit's MIM generator stops at 30 um and
the moved wiring then leaves the plates unconnected. With cp_units applied,
the CI run's fault check saw bw_ratio of 1.27 at ss_cold and vcm 0.2 V.
``signoff sim signoff/csa.toml model --corner tt`` on a copy with the patch
applied gave a transistor bandwidth of 142.8 MHz at 20 V/V and a model
bandwidth of 142.8 MHz, against 165.5 MHz and 163.7 MHz without it, so the
model's 20 V/V bandwidth follows the slip.

12 Open items
=============

Every row of the specification but the 5 V/V offset row is met in the CI
run. The items below stay open, and the first two stand on signoff/pending
with their figures.

.. list-table:: Open items
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Offset at 5 V/V
     - offset_sigma_5 read 2.61 mV on its 30 samples (at most 2.5 mV).
       The redrawn transimpedance stage deals the fixed seeds' mismatch
       again, and on 240 samples outside those seeds the 5 V/V sigma is
       2.14 mV, against 2.27 mV for the stage before. ``make offset100``
       gave 2.33 mV. The split tails dominate through R5, and the attempts
       are in the failure note on the 5 V/V offset deal
   * - Stretch rows, 150 MHz in each range
     - 122.8 MHz at 20 V/V and 122.9 MHz at 5 V/V at ss_cold in the CI run.
       Printed, and gating nothing. 150 MHz at 20 V/V would put f0 above
       the 175 MHz that keeps the cold crossing rows met (failure note on
       the 5 V/V zero across R5)
   * - Blocks not drawn
     - csa_sf, csa_cmfb, csa_bias and csa_dac are simulated from their
       schematics with estimated wire loads, and no layout puts the blocks
       and csa_ctrl together
   * - Logic timing at 125 C and 1.98 V
     - beyond the kit's hd Liberty, and shown only by the transistor-level
       top bench
   * - C_P in extraction
     - the extraction counts 69 fF of met4 over met3 inside each C_P, which
       the MIM model already holds, so C_P simulates about 4% high
       (doc/layout/csa_degen.rst)
   * - Model
     - holds no range-change kick, no supply or common-mode dependence and
       no noise
   * - Blanking of switching edges
     - for a later version
