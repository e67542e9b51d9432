<!-- ------------------------------------------------------------------------
     README.md   CSA-100 current-sense amplifier on SKY130
     ------------------------------------------------------------------------ -->

# CSA-100

CSA-100 is a low-side current-sense amplifier for the peak-current-mode loop of a buck converter on SKY130. It amplifies the sense-resistor voltage by 20 V/V (light load) or 5 V/V (heavy load) with more than 100 MHz of bandwidth in both ranges, and hands the loop's current comparator a differential copy with its offset trimmed out. It runs from 1.62 V to 1.98 V over -40 C to 125 C.

The signal path is open loop. A degenerated PMOS pair turns the input voltage into current, a Cherry-Hooper transimpedance stage turns it back into voltage, and NMOS source followers drive the comparator. The range switch changes the degeneration alone, so both ranges share the transimpedance stage and its damping. A peaking capacitor C_P across the switched part of the degeneration widens the 20 V/V range to match the 5 V/V range. A constant-g_m bias holds g_m*R of the pair over process, supply and temperature, a slow common-mode loop holds the output at 0.45 V, and a 6-bit current DAC trims the offset of each range.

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

The figures below come from `signoff sim signoff/csa.toml BENCH` of each bench on the schematic of this revision (xschem netlists with junction areas and estimated wire loads, csa_ctrl as synthesised kit cells), and `make test` repeats them in its whole `signoff run`. No layout is drawn yet, so no figure comes from an extracted netlist, and none comes from the model, which is not built yet. The corners are tt, ss_cold, ss_hot, ff_cold and ff_hot, each at vcm of 0 V and 0.2 V where the row sweeps it. Each row gives its worst figure and the range over the corners or samples.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| bw_20 | at least 100 MHz | 152.3 MHz | ss_hot, vcm 0 V | 152.3 to 218.8 MHz |
| bw_5 | at least 100 MHz | 152.3 MHz | ss_hot, vcm 0 V | 152.3 to 223.3 MHz |
| bw_ratio | 0.8 to 1.2 | 1.103 | ss_cold, vcm 0.2 V | 1.000 to 1.103 |
| peak_20 | at most 1 dB | 0.43 dB | ss_cold, vcm 0.2 V | 0 to 0.43 dB |
| peak_5 | at most 1 dB | 0.72 dB | ss_cold, vcm 0.2 V | 0 to 0.72 dB |
| bw150_20, bw150_5 (stretch) | at least 150 MHz | 153.3 MHz, 154.7 MHz | ss_hot | |
| settle_20 | at most 20 ns | 8.0 ns | ss_hot, vcm 0 V | 5.2 to 8.0 ns |
| settle_5 | at most 20 ns | 8.0 ns | ss_hot, vcm 0 V | 5.2 to 8.0 ns |
| offset_sigma_20 | at most 2.5 mV | 1.09 mV | tt, 30 samples | |
| offset_sigma_5 | at most 2.5 mV | 2.29 mV | tt, 30 samples | |
| trim_27_20 | at most 0.5 mV | 0.18 mV | tt, 30 samples | 0.01 to 0.18 mV |
| trim_27_5 | at most 0.5 mV | 0.19 mV | tt, 30 samples | 0.01 to 0.19 mV |
| trim_temp_20 | at most 2 mV | 0.28 mV | tt, 30 samples | 0.01 to 0.28 mV |
| trim_temp_5 | at most 2 mV | 0.47 mV | tt, 30 samples | 0.07 to 0.47 mV |
| idd | at most 2 mA | 1.21 mA | tt | |
| damping_20, damping_5 | 0.55 to 0.75 | 0.726 | ff_hot | 0.620 to 0.726 |
| cmfb_pm | at least 60 deg | 82.0 deg | ss_cold | 82.0 to 88.6 deg |
| startup | at most 10 us | 2.37 us | ss_cold | 0.49 to 2.37 us |
| function_tt | at most 3 % | 1.73 % | tt | |
| function | at most 10 % | 7.44 % | ff_hot, vcm 0 V | 0.14 to 7.44 % |
| switch_error (own row) | at most 4 mV | 0.26 mV | tt, 2 trimmed samples | 0.24 to 0.26 mV |

The startup figure is read from the supply current of the whole amplifier. The trim DAC's reference settles later, 2.5 us to 3.9 us after the 100 ns ramp in scratch ngspice runs of the start-up bench on the schematic at every corner, and the supply current hardly shows it. switch_error compares the output 30 ns after the change with a line fitted on the 5 V/V ramp, which the output follows with about 1 ns of lag (scratch runs of the switch bench on the schematic), so the figure carries up to about 0.5 mV of that lag.

The rows of the control logic's bench and flow and of the model's agreement have no bench yet, and stand on signoff/pending with every part that is still to be built.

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

Every analog block is an xschem leaf cell in xschem/, and spice/csa_core.spice and spice/csa.spice put them together with the control logic.

| Cell | Contents |
|---|---|
| csa_pair | pfet_01v8 pair 300/0.25 um, split tails 200/2 um over 0.5 kOhm |
| csa_degen | R_deg halves of res_high_po, pfet_01v8_lvt range switch with its well on the centre tap, C_P of MIM, slew-limited gate driver |
| csa_tia | cascoded nfet_01v8_lvt M_A, R_F, R_L, C_X, PMOS loads, degenerated sinks at xp and xn |
| csa_sf | nfet_01v8_lvt followers 64/0.25 um with sinks |
| csa_cmfb | output common-mode sense, error amplifier and the steered share of the sinks |
| csa_bias | constant-g_m cell with start-up, and the V/R reference of the DAC |
| csa_dac | 6-bit trim DAC, the factor of 4 between the ranges applied at its output |
| csa_ctrl | rtl/csa_ctrl.sv, synthesised onto sky130_fd_sc_hd by Yosys |

## 5 Use

The flow needs xschem, ngspice, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and the SKY130 PDK under PDK_ROOT (default /opt/pdk). It also needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and holds each figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand on signoff/pending, a clean run ends SIGNOFF OPEN.

The main job builds the netlists and the logic and runs the whole amplifier at tt, printing the gain of both ranges from the top bench and the bandwidth of both ranges from the ac bench:

    make top

The tests build everything from source, run the unit tests of the measurement code, run `signoff run` whole on each configuration in signoff/, and print signoff/pending:

    make test

Continuous integration runs `.ci/run`, which installs the packages that the flow uses and then runs `make test`.

## 6 Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written levels above the leaf cells |
| rtl/, scripts/, mk/ | control logic, its synthesis and its SPICE netlist writer |
| benches/ | ngspice benches, one for each row group |
| measure/ | measurements that the benches' post scripts and the trim search run |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases/ |
| doc/ | design review and failure notes |
