CSA-100 start-up
* ----------------------------------------------------------------------------
* startup.sp   Amplifier start-up from fast and slow supply ramps
* ----------------------------------------------------------------------------

.include ../spice/csa.spice

.param tramp = 100n

* ============================================================================
* Supply
* ============================================================================
* The ammeter feeds the amplifier alone, so that the bench buffers are not
* counted.

vsup    vdd  0        pwl(0 0 {tramp} {vdd})
vsense  vdd  vdd_dut  0

* ============================================================================
* Amplifier
* ============================================================================

* sense-resistor taps at the common mode
* The taps hold it from the start, as the sensed rail may be up before the
* amplifier supply.
vinp    sinp  0     {vcm}
vinn    sinn  0     {vcm}
rinp    sinp  inp   100
rinn    sinn  inn   100
cinp    inp   0     50f
cinn    inn   0     50f

* logic inputs through kit buffers
* The clock is stopped. rst_n stays low, as a power-on reset would hold it
* through the ramp, so that the range register settles in 20 V/V and not
* in whatever state its flop powers up in.
vclk    clk_s  0  0
vcyc    cyc_s  0  0
vrst    rst_s  0  0
vreq    req_s  0  0

* trim codes held at zero
vtrim   trim_zero  0  0

xdut    vdd_dut 0 inp inn outp outn range_req clk cycle_start rst_n
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero range_act  csa

* logic input buffers, after the amplifier so that it keeps its mismatch draw
xbclk   clk_s  0  0  vdd  vdd  clk          sky130_fd_sc_hd__clkbuf_2
xbcyc   cyc_s  0  0  vdd  vdd  cycle_start  sky130_fd_sc_hd__buf_2
xbrst   rst_s  0  0  vdd  vdd  rst_n        sky130_fd_sc_hd__buf_2
xbreq   req_s  0  0  vdd  vdd  range_req    sky130_fd_sc_hd__buf_2

* comparator inputs
cinp_c  outp  0  70f
cinn_c  outn  0  70f

* ============================================================================
* Ramps
* ============================================================================
* uic starts every node at 0 V, the state that the start-up circuit must
* leave. Each run goes on 12 us past the end of its ramp, so that a start-up
* time up to the 10 us limit still leaves the quiet tail that the post needs.
* The step limit samples each ramp at 20 points or more, and the start-up
* itself is resolved by the timestep control.

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* Each bias output is read as the drain current of its output device. reset
* clears the save list, so each ramp gives it again.
foreach run 1 2
  if $run eq 2
    alterparam tramp = 100u
    reset
  end
  save vdd vsense#branch
  foreach out ibp ibd ibt ibl ibs ibc
    save @m.xdut.xcore.xbias.xmcas_{$out}.msky130_fd_pr__nfet_01v8[id]
  end
  save @m.xdut.xcore.xbias.xmdac.msky130_fd_pr__pfet_01v8_lvt[id]

  if $run eq 1
    tran 5n 12.1u uic
    set ramp = fast
  else
    tran 100n 112u uic
    set ramp = slow
  end
  let vsup  = v(vdd)
  let ibias = i(vsense)
  foreach out ibp ibd ibt ibl ibs ibc
    let {$out} = @m.xdut.xcore.xbias.xmcas_{$out}.msky130_fd_pr__nfet_01v8[id]
  end
  let idac = @m.xdut.xcore.xbias.xmdac.msky130_fd_pr__pfet_01v8_lvt[id]
  wrdata startup_{$ramp}.txt vsup ibias ibp ibd ibt ibl ibs ibc idac
end
.endc

.end
