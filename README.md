<!-- ------------------------------------------------------------------------
     README.md   CSA-100 current-sense amplifier on SKY130
     ------------------------------------------------------------------------ -->

# CSA-100

CSA-100 is a low-side current-sense amplifier for the peak-current-mode loop of a buck converter on SKY130. It amplifies the sense-resistor voltage by 20 V/V (light load) or 5 V/V (heavy load) with more than 100 MHz of bandwidth in both ranges, and hands the loop's current comparator a differential copy with its offset trimmed out. It runs from 1.62 V to 1.98 V over -40 C to 125 C.

The signal path is open loop. A degenerated PMOS pair turns the input voltage into current, a Cherry-Hooper transimpedance stage turns it back into voltage, and NMOS source followers drive the comparator. The range switch changes the degeneration alone, so both ranges share the transimpedance stage and its damping. A peaking capacitor C_P across the switched part of the degeneration widens the 20 V/V range to match the 5 V/V range. A constant-g_m bias holds g_m*R of the pair over process, supply and temperature, and a second one with an nfet_01v8_lvt g_m device sets the transimpedance stage's load current, so that its open-loop gain g_m*R_L and its damping hold as well. A slow common-mode loop holds the output at 0.45 V, and a 6-bit current DAC trims the offset of each range.

## 1 Block diagram

```
  inp ──┐ csa_pair          csa_tia                  csa_sf
        ├─ PMOS pair ──xp── Cherry-Hooper stage ──tp── NMOS followers ──┬── outp
  inn ──┘ split tails ─xn─  R_F, R_L, sinks     ──tn──                ──┼── outn
           │ sp sn           ▲ xp xn ◄──────────── csa_cmfb ◄────────────┘
        csa_degen         csa_dac ◄── trim[5:0], rng5
        R_deg, switch,       ▲
        C_P, drivers      csa_bias: constant g_m, start-up, V/R reference
           ▲
  csa_ctrl: range_req, clk, cycle_start, rst_n, trim20, trim5 ──► rng5, rng5_b, trim[5:0], range_act
```

## 2 Results

doc/datasheet.rst is the datasheet of CSA-100. It gives every row with its conditions, its least, typical and greatest figure and its source, the typical curves, the operation, the layout, the model and what stays open.

Every figure below comes from one run: the whole `signoff run` of signoff/csa.toml and signoff/csa_crossings.toml in `.ci/run` on a clean clone at revision 987dbf3. signoff/csa.toml ended SIGNOFF OPEN, with 35 of its 36 rows met and its three planted faults caught, and only offset_sigma_5 missed, which signoff/pending lists. signoff/csa_crossings.toml ended SIGNOFF PASS. csa_pair, csa_degen and csa_tia are simulated from their drawn layouts (Magic's capacitance-only extraction, the extracted core), csa_sf, csa_cmfb, csa_bias and csa_dac from their xschem netlists with junction areas and estimated wire loads, and csa_ctrl as synthesised kit cells. signoff names such a mixed run "on the schematic" because some cells are not drawn. The model rows compare the real-number model with that netlist, the logic rows run the RTL in Icarus, and the flow rows time the routed csa_ctrl. The corners are tt, ss_cold, ss_hot, ff_cold and ff_hot, each at vcm of 0 V and 0.2 V where the row sweeps it. Each row gives its worst figure and the range over the corners or samples.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| bw_20 | at least 100 MHz | 122.1 MHz | ss_cold, vcm 0 V | 122.1 to 184.1 MHz |
| bw_5 | at least 100 MHz | 120.6 MHz | ss_cold, vcm 0 V | 120.6 to 186.8 MHz |
| bw_ratio | 0.8 to 1.2 | 1.053 | ss_cold, vcm 0.2 V | 0.987 to 1.053 |
| peak_20 | at most 1 dB | 0.07 dB | tt, vcm 0.2 V | 0.01 to 0.07 dB |
| peak_5 | at most 1 dB | 0.09 dB | tt, vcm 0.2 V | 0.01 to 0.09 dB |
| bw150_20, bw150_5 (stretch, not met) | at least 150 MHz | 122.8 MHz, 122.9 MHz | ss_cold | |
| settle_20 | at most 20 ns | 9.3 ns | ss_hot, vcm 0 V | 6.2 to 9.3 ns |
| settle_5 | at most 20 ns | 9.2 ns | ss_hot, vcm 0 V | 6.2 to 9.2 ns |
| offset_sigma_20 | at most 2.5 mV | 1.08 mV | tt, 30 samples | |
| offset_sigma_5 (missed, on signoff/pending) | at most 2.5 mV | 2.61 mV | tt, 30 samples | |
| trim_27_20 | at most 0.5 mV | 0.19 mV | tt, 30 samples | 0.02 to 0.19 mV |
| trim_27_5 | at most 0.5 mV | 0.19 mV | tt, 30 samples | 0.00 to 0.19 mV |
| trim_temp_20 | at most 2 mV | 0.22 mV | tt, 30 samples | 0.04 to 0.22 mV |
| trim_temp_5 | at most 2 mV | 0.39 mV | tt, 30 samples | 0.02 to 0.39 mV |
| idd | at most 2 mA | 1.31 mA | tt | |
| damping_20, damping_5 | 0.55 to 0.75 | 0.642 | ss_cold | 0.622 to 0.642 |
| cmfb_pm | at least 60 deg | 82.4 deg | ss_cold | 82.4 to 87.5 deg |
| ref_pm | at least 60 deg | 81.4 deg | ff_hot | 81.4 to 84.8 deg |
| startup | at most 10 us | 2.25 us | ss_cold | 0.94 to 2.25 us |
| function_tt | at most 3 % | 1.49 % | tt | |
| function | at most 10 % | 5.20 % | ff_hot, vcm 0 V | 0.57 to 5.20 % |
| model_bw_20 | at most 10 % | 0.99 % | ss_hot | 0.60 to 0.99 % |
| model_bw_5 | at most 10 % | 1.14 % | ss_hot | 0.77 to 1.14 % |
| logic_bench | at most 0 | 0 failed checks | RTL in Icarus | |
| logic_reset | at most 0 | 0 unknown outputs | RTL in Icarus | |
| flow_violations | at most 0 | 0 | routed csa_ctrl | |
| flow_slack_slow | at least 0 ns | 0.527 ns (hold) | ss Liberty, 1.60 V, 100 C | |
| flow_slack_fast | at least 0 ns | 0.305 ns (hold) | ff Liberty, 1.95 V, -40 C | |
| switch_error (own row) | at most 4 mV | 0.180 mV | tt, 2 trimmed samples | 0.161 to 0.180 mV |
| noise_out_20 (own row) | at most 4 mV rms | 3.57 mV | ff_hot | 2.32 to 3.57 mV |
| noise_out_5 (own row) | at most 4 mV rms | 3.46 mV | ff_hot | 2.23 to 3.46 mV |
| psrr (own row) | at least 40 dB | 57.3 dB | tt, sample 21 | 57.3 to 63.4 dB |
| cmrr_dc (own row) | at least 50 dB | 75.1 dB | tt, sample 30 | 75.1 to 110.0 dB |
| cmrr_10m (own row) | at least 30 dB | 60.9 dB | tt, sample 22 | 60.9 to 78.2 dB |
| linearity (own row) | at most 1 % | 0.50 % | ss_cold, vcm 0.2 V | 0.14 to 0.50 % |
| track_gain (own row) | at most 0.8 | 0.427 | ss_cold | 0.398 to 0.427 |

switch_error is read against the output's settled value at the same input, since the fitted line that earlier runs used carried the output's lag behind the ramp (failure note on the switch error). Referred to the input, the output noise at tt is 0.144 mV rms at 20 V/V and 0.559 mV at 5 V/V, and the spot density at 1 MHz is 11.3 nV/sqrt(Hz) and 43.4 nV/sqrt(Hz). The poly resistors give 1.80 mV of the 2.93 mV at the output at 20 V/V, and the noise bench fails if they give none.

The crossing configuration holds the ac, step, tia and top rows at tt and at the ten corners that cross the locked ones. In the same run it met every row: the least bandwidth was 123.2 MHz (bw_5 at ff_rchigh_cold, vcm 0 V), bw_ratio stayed within 0.941 to 1.176, peaking under 0.33 dB, the damping factor within 0.609 to 0.650, and the worst gain error was 9.17 % (fs_hot, vcm 0 V). doc/crossings.rst gives every row's figures.

The planted faults and the rows that caught them in the same run are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| pair_well_vdd | the pair's n-well on vdd instead of ct, schematic and layout script | function_tt, 9.90 % |
| cp_units | C_P's plate side typed as 2.8 um instead of 28 um in csa_degen's layout script | bw_ratio, 1.224 at ss_cold, vcm 0.2 V |
| range_load | the range register loaded on every clock instead of on cycle_start | logic_bench, 1650 failed checks |
| pair_no_tap | the pair well's tap ring and strap deleted (signoff/csa_pair.toml) | LVS of csa_pair |

`make offset100` runs the offset bench with 100 samples outside CI. Its last runs, made before revision f3a989d and not repeated since, gave on the extracted core 0.95 mV at 20 V/V and 1.95 mV at 5 V/V, and on the schematic 1.01 mV and 2.22 mV. A failure note records the attempts to bring the 5 V/V figure under the 1.9 mV that makes the 30-sample row safe against a new deal of the fixed seed. `make crossings` runs each block's shortest bench at the corners that cross the locked ones, one at a time, outside CI.

## 3 Ports

The digital pins are 1.8 V CMOS levels on the analog supply.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, ground |
| inp, inn | input | Kelvin taps of the sense resistor, 0 V to 0.2 V common mode |
| outp, outn | output | differential output to the comparator, common mode 0.45 V |
| range_req | input | 1 asks for 5 V/V, asynchronous |
| clk | input | controller clock, 50 MHz |
| cycle_start | input | one-cycle pulse at the start of each switching cycle, synchronous to clk |
| rst_n | input | asynchronous reset, active low, selects 20 V/V |
| trim20[5:0], trim5[5:0] | input | static trim code of each range, sign and five magnitude bits |
| range_act | output | range in force, 1 for 5 V/V |

The trim code is a correction. trim[5] = 1 lowers outp - outn, because the DAC then sinks from xn, and the magnitude trim[4:0] sets the step count at about 0.4 mV of input each. A part whose output reads high with the input shorted therefore takes trim[5] = 1. The range changes on the first cycle_start after range_req has passed the two-flop synchroniser, so the gain never changes inside a switching cycle.

## 4 Blocks

Every analog block is an xschem leaf cell in xschem/, and spice/csa_core.spice and spice/csa.spice put them together with the control logic. csa_pair, csa_degen and csa_tia are also drawn, each by one Magic script in layout/, and each has its own configuration of kind analog (signoff/csa_pair.toml and the like) that holds it to zero DRC errors, an LVS match and one row of its own. doc/layout/ describes each drawn cell, and doc/figures/ holds a picture of each, made by `make views` (scripts/layout_png.py) from the built GDS.

| Cell | Contents |
|---|---|
| csa_pair | pfet_01v8 pair 300/0.25 um in one n-well on ct, split tails 140/2 um over 0.5 kOhm; drawn |
| csa_degen | R_deg halves of res_high_po, pfet_01v8_lvt range switch with its well on the centre tap ct, C_P of MIM, slew-limited gate driver; drawn |
| csa_tia | cascoded nfet_01v8_lvt M_A, R_F, R_L, C_X, PMOS loads, degenerated sinks at xp and xn; drawn |
| csa_sf | nfet_01v8_lvt followers 64/0.25 um with sinks |
| csa_cmfb | output common-mode sense, error amplifier and the steered share of the sinks |
| csa_bias | pfet constant-g_m cell with start-up for the pair and the sinks, nfet_01v8_lvt constant-g_m cell with start-up for the transimpedance stage's loads (ibl), and the V/R reference of the DAC |
| csa_dac | 6-bit trim DAC, the factor of 4 between the ranges applied at its output |
| csa_ctrl | rtl/csa_ctrl.sv, synthesised onto sky130_fd_sc_hd by Yosys |

## 5 Use

The flow needs xschem, ngspice, Magic, Yosys, Icarus Verilog, OpenROAD, KLayout, Python 3 with its venv module (python3-venv on Debian), the SKY130 PDK under PDK_ROOT (default /opt/pdk) and the stock OpenROAD flow under FLOW_HOME (default /opt/orfs/flow), into which nothing is written. `make deps` installs NumPy, pytest and Matplotlib (requirements.txt) into a virtual environment in build/venv, and every Python step, those of the sign-off configurations included, runs on its interpreter, so run it before a bare `signoff` command. `make clean` keeps it. `make views` adds KLayout's Python module to it (requirements-views.txt). The flow also needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and holds each figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. While a row of a configuration (a key such as csa:spec:ROW) stands on signoff/pending, a clean run ends SIGNOFF OPEN. The project's own items there, the crossings and the stretch rows, are printed and gate nothing. `make datasheet RUN='...'` redraws the typical curves and the characteristics table of the datasheet from the last whole run of signoff/csa.toml in build/, naming the run as given.

The main job builds the netlists and the logic and runs the whole amplifier at tt, printing the gain of both ranges from the top bench and the bandwidth of both ranges from the ac bench:

    make top

The tests build everything from source (netlists, logic and layouts), run the unit tests of the measurement code, run `signoff run` whole on each configuration in signoff/ (the amplifier and each drawn cell), and print signoff/pending:

    make test

Continuous integration runs `.ci/run`, which installs the packages that the flow uses and then runs `make test`.

## 6 Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells |
| layout/ | Magic scripts of the drawn cells |
| spice/ | hand-written levels above the leaf cells |
| rtl/, scripts/, mk/ | control logic, its synthesis and its SPICE netlist writer; the layout picture and datasheet scripts |
| flow/ | settings, constraints and timing script of the OpenROAD flow of csa_ctrl |
| benches/ | ngspice benches, one for each row group, and the SystemVerilog bench of the control logic |
| model/ | real-number model and its Icarus testbench |
| measure/ | measurements that the benches' post scripts and the trim search run |
| signoff/ | sign-off configurations, the locked limits and the pending list; signoff/crossings/ holds the crossing corners, which CI does not run |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| requirements.txt, requirements-views.txt | Python packages of the virtual environment in build/venv |
| doc/ | datasheet, design review, failure notes, crossings, layout notes, curves and pictures |
