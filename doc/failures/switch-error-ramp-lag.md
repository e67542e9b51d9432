# Switch error read against a line that carries the ramp's lag

## Case

The top bench was shortened from a 1.78 us record with ramps of 500 ns to a 0.65 us record with ramps of 110 ns. The gains stayed, but switch_err_mv at tt and vcm 0 V rose from 0.51 mV to 2.81 mV, and to 3.59 mV at ss_hot, although the output 30 ns after the range change moved by no more than 0.012 mV at tt and ss_hot and 0.067 mV at ss_cold between the two records.

## Cause

The error was taken against the line fitted to the 5 V/V ramp. The output follows a ramp a few nanoseconds late, so the line's intercept holds the ramp's slope times that lag. The fitted line therefore stood about 0.4 mV above the settled output with the 500 ns ramp and about 2.7 mV above it with the 110 ns ramp, and switch_err_mv read that lag rather than the range change. About 0.4 mV of the 0.51 mV reported before was lag.

## Fix

The range fixture holds the input still after the range change and marks the last clock period of that rest with a marker final, and measure/waves.py takes the error 30 ns after the change against the output's mean over that window. It fails if the input moves between the two instants or if no window follows the change. The table gives both readings of the old and new records, from `signoff sim signoff/csa.toml top --corner C` on the mixed netlist (csa_pair, csa_degen and csa_tia extracted, the other cells schematic) at revision d294818 (old) and 7f0c70c (new). The old record's settled output is taken over 1.079 us to 1.099 us, 300 ns after the change, where it has drifted a further 0.04 mV.

| Corner | vcm | Line, old | Line, new | Settled, old | Settled, new |
|---|---|---|---|---|---|
| tt | 0.1 V | 0.500 mV | 2.764 mV | 0.096 mV | 0.055 mV |
| tt | 0 V | 0.515 mV | 2.809 mV | 0.088 mV | 0.041 mV |
| tt | 0.2 V | 0.476 mV | 2.706 mV | 0.114 mV | 0.080 mV |
| ss_hot | 0 V | 0.658 mV | 3.588 mV | 0.102 mV | 0.056 mV |
| ss_hot | 0.2 V | 0.615 mV | 3.432 mV | 0.119 mV | 0.067 mV |
| ss_cold | 0 V | 0.351 mV | 3.021 mV | 0.347 mV | 0.349 mV |
| ss_cold | 0.2 V | 0.356 mV | 2.901 mV | 0.280 mV | 0.142 mV |

The switch_error row keeps its 4 mV limit and now reads the range change alone.
