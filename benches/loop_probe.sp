* ----------------------------------------------------------------------------
* loop_probe.sp   Loop-gain probe for one broken feedback wire
* ----------------------------------------------------------------------------
* Paste the control lines below into the bench's .control block, without the
* leading "*", after the bench's own analyses. The probe instance must be
* named xloop, with a on the driving side of the wire and b on the driven
* side. The ac line may take the bench's own sweep, the same in both runs.
*
* Loop gain follows Tian's method of voltage and current injection (M. Tian,
* V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001). The sources are
* test equipment of the bench and stay silent until the control lines turn
* them on, one run each.
*
* The runs write the following files, each with the scale frequency and two
* complex vectors.
*
*   File        Injection             probe_voltage       probe_current
*   loop_v.txt  1 V in series         driven side (b)     into driving side (a)
*   loop_i.txt  1 A into driven side  driven side (b)     into driving side (a)

* ============================================================================
* Control lines for the bench
* ============================================================================
*   set wr_singlescale
*   set wr_vecnames
*   alterparam loop_vac=1
*   alterparam loop_iac=0
*   reset
*   ac dec 50 1k 10g
*   let probe_voltage = v(xloop.inject)
*   let probe_current = i(v.xloop.vinj)
*   wrdata loop_v.txt probe_voltage probe_current
*   alterparam loop_vac=0
*   alterparam loop_iac=1
*   reset
*   ac dec 50 1k 10g
*   let probe_voltage = v(xloop.inject)
*   let probe_current = i(v.xloop.vinj)
*   wrdata loop_i.txt probe_voltage probe_current
*   alterparam loop_iac=0
*   reset
* ============================================================================

.param loop_vac = 0
.param loop_iac = 0

.subckt loop_probe a b
Vinj   inject  a       dc 0  ac {loop_vac}
Vwire  inject  b       dc 0
Iinj   0       inject  dc 0  ac {loop_iac}
.ends
