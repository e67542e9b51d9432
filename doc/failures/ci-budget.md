# CI past its CPU budget

## Case

`time bash .ci/run` on a clean clone at revision d294818 took 33.8 minutes of wall time and 242 CPU-minutes of user time on a quiet 8-core machine. A machine with 2 cores would need about two hours, and a CI run must end within 120 minutes, with room left for the blanking and power-down rows. The run folders' times put the CPU in five benches, in CPU-minutes of that machine.

| Bench | Runs | CPU-minutes at d294818 |
|---|---|---|
| top | 33 | about 97 |
| offset | 30 samples | about 47 |
| startup | 5 | about 27 |
| trim | 30 samples | about 21 |
| linearity | 10 | about 9 |
| each other bench | | under 8 |

## Cause

Each bench spent most of its time where no figure is read. The top bench ran 1.78 us of the whole circuit at a 0.2 ns step, with input ramps of 500 ns and 320 ns of rest after the range change. The offset bench swept vid over 41 points in each range for each sample, and every point of a dc sweep falls back on gmin stepping in the simulator's compatibility mode. The startup bench ran 20 us past the fast ramp at a 1 ns step and 20 us past the slow ramp at 20 ns, although the bias settles within 2.3 us. The trim search read each code from two operating points.

## Fix

Every row, corner, common-mode end, sample and fault stays. The offset of a sample is one operating point in each range with a servo in the bench (benches/servo_fixture.sp), which drives vid from the differential output through 1 uS into 1 GOhm and a tanh bound of 20 mV, so that the operating point is the one with the output at zero. A plain controlled source of gain 1000 left some samples without an operating point, and the transient operating point that ngspice then tries ran for more than 15 minutes, so both benches skip it and fail instead. The trim search reads each code from one such point. The top bench keeps its holds, both ramps and the range change through the logic in 0.65 us, with ramps of 110 ns and the range change loaded right after the 20 V/V ramp, at a 1 ns step limit. The startup bench runs 12 us past each ramp, enough to read a start-up time up to the 10 us limit, at step limits of 5 ns and 100 ns.

Before the long records went, the old and new benches ran side by side on the mixed netlist (csa_pair, csa_degen and csa_tia extracted, the other cells schematic), the old ones at revision d294818 and the new ones at revisions 7f0c70c (top, startup) and e634da9 (offset, trim).

| Bench, run | Figure | Old | New | Tenth of the margin |
|---|---|---|---|---|
| offset, 30 samples at tt | largest offset difference, 20 V/V | | 0.00015 mV | 0.02 mV allowed |
| offset, 30 samples at tt | largest offset difference, 5 V/V | | 0.00095 mV | 0.02 mV allowed |
| offset, 30 samples at tt | offset_sigma_20, offset_sigma_5 | 1.0140, 1.9659 mV | 1.0140, 1.9655 mV | 0.15, 0.05 mV |
| trim, 30 samples at tt | codes of both ranges | | all equal | |
| trim, 30 samples at tt | largest difference of trim_27, trim_temp | | 0.00007 mV | 0.03 mV |
| top, tt, vcm 0.1 V | gain_err_pct (function_tt) | 2.214 % | 2.227 % | 0.079 % |
| top, ss_hot, vcm 0 V | gain_err_pct | 4.833 % | 4.816 % | 0.52 % |
| top, ss_cold, vcm 0.2 V | gain_err_pct | 5.378 % | 5.340 % | 0.46 % |
| startup, tt | start_us | 1.573 us | 1.579 us | 0.84 us |
| startup, ss_cold | start_us | 2.256 us | 2.263 us | 0.77 us |

The trim bench's offset before trim moved by up to 0.0009 mV, because it is now read at the true zero instead of from a line through two points, and it equals the offset bench's figure. The top bench's gains moved by at most 0.0054 V/V at every corner and common-mode end that was run. Its switch error is now read against the settled output, because the fitted line that it used before carried the output's lag behind the ramp (failure note on the switch error).

CPU time of single benches on this machine, with at most a few other runs beside them, in CPU-seconds (`/usr/bin/time` around `signoff sim`):

| Bench | At d294818 | New |
|---|---|---|
| offset, 30 samples at tt | 1117 | 78 |
| trim, 30 samples at tt | 519 | 360 |
| top, one run at tt | 52 | 13 |
| top, one run at ss_hot | 64 | 12 |
| startup, tt | 81 | 15 |
| startup, ss_cold | 78 | 17 |

`time bash .ci/run` on a clean clone at revision 293beb4 took 4 min 58 s of wall time and 29.1 CPU-minutes of user time here. One offset sample of revision d294818 (`signoff sim signoff/csa.toml offset --corner tt --samples 2`, since signoff refuses a single sample) took 33.1 CPU-seconds a sample on this machine against 55 on the machine of the first figures, so the run is about 48 CPU-minutes of that machine, against the budget of 90. The run folders' times of that run, scaled the same way, are listed below.

| Bench | Runs | CPU-minutes, scaled |
|---|---|---|
| top (amplifier and crossing configurations) | 33 | 9.6 |
| trim | 30 samples | 7.5 |
| step | 32 | 7.3 |
| linearity | 10 | 5.2 |
| ac | 37 | 2.9 |
| model | 5 | 2.7 |
| rejection | 30 samples | 2.4 |
| startup | 5 | 1.8 |
| tia | 16 | 1.8 |
| flow | 1 | 1.6 |
| offset | 30 samples | 1.4 |
| faults of the amplifier | 23 | 1.2 |
| switch | 2 samples | 0.7 |

The linearity bench was not changed. Its figure at 17 points a range stayed within 0.02% of full scale of the 21-point figure at tt and ss_cold, but always read lower and saved about 8 CPU-seconds a corner, and 11 points missed by 0.03% to 0.05%, so it keeps 21 points.
