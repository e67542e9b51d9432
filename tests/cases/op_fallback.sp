* op_fallback.sp   Operating point forced onto the transient fallback
* ----------------------------------------------------------------------------
* optran with no iteration, no gmin and no source stepping sends op straight
* to ngspice's transient operating point. tests/test_runs.py reads the log
* that `ngspice -b op_fallback.sp > op_fallback.log 2>&1` writes here.

v1   in  0   1
r1   in  mid 1k
r2   mid 0   1k
c2   mid 0   1p

.control
set num_threads=1
optran 0 0 0 10n 1u 0
op
print v(mid)
.endc

.end
