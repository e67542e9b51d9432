* op_direct.sp   Operating point found directly
* ----------------------------------------------------------------------------
* The same divider as op_fallback.sp, solved by op itself. tests/test_runs.py
* reads the log that `ngspice -b op_direct.sp > op_direct.log 2>&1` writes here.

v1   in  0   1
r1   in  mid 1k
r2   mid 0   1k
c2   mid 0   1p

.control
set num_threads=1
optran 1 0 0 10n 1u 0
op
print v(mid)
.endc

.end
