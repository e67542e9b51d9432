CSA-100 bias start-up
* ----------------------------------------------------------------------------
* startup.sp   Bias start-up from a fast and a slow supply ramp
* ----------------------------------------------------------------------------

.param tramp = 100n

* ============================================================================
* Supply and bias cell
* ============================================================================

vsup   vdd 0 pwl(0 0 {tramp} {vdd})
xbias  vdd 0 ibp ibd ibt ibs ibc idac csa_bias

* ============================================================================
* Loads
* ============================================================================
* Each 10 uA output ends in a diode-connected PMOS, as in the receiving
* blocks, and idac in an NMOS diode like the DAC reference.

vsense     ibt_load ibt 0
xload_ibp  ibp      ibp      vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_ibd  ibd      ibd      vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_ibt  ibt_load ibt_load vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_ibs  ibs      ibs      vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_ibc  ibc      ibc      vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_dac  idac     idac     0   0   sky130_fd_pr__nfet_01v8 L=7.5 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 mult=1 m=1

cload_ibp  ibp      0 50f
cload_ibd  ibd      0 50f
cload_ibt  ibt_load 0 50f
cload_ibs  ibs      0 50f
cload_ibc  ibc      0 50f
cload_dac  idac     0 50f

* ============================================================================
* Ramps
* ============================================================================
* uic starts every node at 0 V, the state that the start-up circuit must
* leave. Each run goes on 20 us past the end of its ramp.

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

tran 1n 20.1u uic
let vsup  = v(vdd)
let ibias = i(vsense)
wrdata startup_fast.txt vsup ibias

alterparam tramp = 100u
reset
tran 20n 120u uic
let vsup  = v(vdd)
let ibias = i(vsense)
wrdata startup_slow.txt vsup ibias
.endc

.end
