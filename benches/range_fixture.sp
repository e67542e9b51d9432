* ----------------------------------------------------------------------------
* range_fixture.sp   Whole amplifier on a sense ramp with a range change
* ----------------------------------------------------------------------------
* The input ramps through 20 mV in the 20 V/V range and rests, range_req
* then asks for 5 V/V, the logic changes range on the next cycle_start, and
* the input ramps back through 50 mV. The marker fit is high where the
* output has settled and the ramp is fitted, the marker hold where the
* input rests at zero, once in each range, and the marker final over the
* last clock period of the rest after the range change, closed before the
* next ramp starts. The including deck sets vdd, vcm and the trim codes
* code20 and code5.
*
* ngspice deals mismatch in instance order, so the bench's own cells follow
* the amplifier. A seed then gives the amplifier the trim bench's sample.

.include ../spice/csa.spice

* supply
vsup   vdd 0 {vdd}

* sense ramp through 100 Ohm and 50 fF of routing
* The ramps last 110 ns. The amplifier follows them within a few ns, so
* a fitted slope is its gain, while the fitted intercept carries the lag.
vinp   sinp 0 pwl(0 {vcm} 0.14u {vcm} 0.15u {vcm-5m} 0.16u {vcm-5m} 0.27u {vcm+5m} 0.38u {vcm+5m}
+                0.49u {vcm-20m} 0.50u {vcm-20m} 0.51u {vcm} 0.65u {vcm})
vinn   sinn 0 pwl(0 {vcm} 0.14u {vcm} 0.15u {vcm+5m} 0.16u {vcm+5m} 0.27u {vcm-5m} 0.38u {vcm-5m}
+                0.49u {vcm+20m} 0.50u {vcm+20m} 0.51u {vcm} 0.65u {vcm})
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* logic inputs through kit buffers: 50 MHz clock, a switching cycle of
* 200 ns, reset released at 40 ns, range_req raised at 265 ns
* The request falls between clock edges, passes the synchroniser by 300 ns
* and is loaded on the clk edge at 320 ns, inside the cycle_start pulse.
vclk   clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
vcyc   cyc_s 0 pulse(0 {vdd} 110n 0.2n 0.2n 19.8n 200n)
vrst   rst_s 0 pwl(0 0 40n 0 40.2n {vdd})
vreq   req_s 0 pwl(0 0 0.265u 0 0.2652u {vdd})

* trim pins of each range on its signed code
* A negative code sets trim[5], which lowers outp - outn.
.param mag20 = {abs(code20)}
.param mag5  = {abs(code5)}
vt20_5 trim20_5 0 {code20 < 0 ? vdd : 0}
vt20_4 trim20_4 0 {(floor(mag20/16) - 2*floor(mag20/32))*vdd}
vt20_3 trim20_3 0 {(floor(mag20/8) - 2*floor(mag20/16))*vdd}
vt20_2 trim20_2 0 {(floor(mag20/4) - 2*floor(mag20/8))*vdd}
vt20_1 trim20_1 0 {(floor(mag20/2) - 2*floor(mag20/4))*vdd}
vt20_0 trim20_0 0 {(mag20 - 2*floor(mag20/2))*vdd}
vt5_5  trim5_5  0 {code5 < 0 ? vdd : 0}
vt5_4  trim5_4  0 {(floor(mag5/16) - 2*floor(mag5/32))*vdd}
vt5_3  trim5_3  0 {(floor(mag5/8) - 2*floor(mag5/16))*vdd}
vt5_2  trim5_2  0 {(floor(mag5/4) - 2*floor(mag5/8))*vdd}
vt5_1  trim5_1  0 {(floor(mag5/2) - 2*floor(mag5/4))*vdd}
vt5_0  trim5_0  0 {(mag5 - 2*floor(mag5/2))*vdd}

xdut   vdd 0 inp inn outp outn range_req clk cycle_start rst_n
+ trim20_5 trim20_4 trim20_3 trim20_2 trim20_1 trim20_0
+ trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 range_act  csa

* logic input buffers
xbclk  clk_s 0 0 vdd vdd clk         sky130_fd_sc_hd__clkbuf_2
xbcyc  cyc_s 0 0 vdd vdd cycle_start sky130_fd_sc_hd__buf_2
xbrst  rst_s 0 0 vdd vdd rst_n       sky130_fd_sc_hd__buf_2
xbreq  req_s 0 0 vdd vdd range_req   sky130_fd_sc_hd__buf_2

* comparator inputs
cinp_c outp 0 70f
cinn_c outn 0 70f

* fit, hold and final windows
* Each spans whole clock periods, so the clock's feedthrough averages out.
vfit   fit   0 pwl(0 0 0.18u 0 0.1801u 1 0.26u 1 0.2601u 0 0.40u 0 0.4001u 1 0.48u 1 0.4801u 0)
vhold  hold  0 pwl(0 0 0.06u 0 0.0601u 1 0.14u 1 0.1401u 0 0.56u 0 0.5601u 1 0.64u 1 0.6401u 0)
vfinal final 0 pwl(0 0 0.359u 0 0.3591u 1 0.379u 1 0.3791u 0)

* pair headroom replica
* One finger of the pair sees the pair's four node voltages, so it gives the
* pair's V_SD and V_DS,sat whether csa_pair is drawn or not. The sources take
* no current from the amplifier.
bmsrc  msrc  0 v = v(xdut.xcore.sp)
bmgate mgate 0 v = v(inp)
bmdrn  mdrn  0 v = v(xdut.xcore.xp)
bmwell mwell 0 v = v(xdut.xcore.ct)
xmrep  mdrn mgate msrc mwell sky130_fd_pr__pfet_01v8 L=0.25 W=15 nf=1

.control
set wr_singlescale
set wr_vecnames
save sinp sinn outp outn range_act fit hold final
save @m.xmrep.msky130_fd_pr__pfet_01v8[vds] @m.xmrep.msky130_fd_pr__pfet_01v8[vdsat]

* The clock and input edges set their own breakpoints, so the step limit
* only keeps the ramps and the settling after the range change sampled.
tran 0.1n 0.65u 0 1n
let vin = v(sinp) - v(sinn)
let vod = v(outp) - v(outn)
let rng = v(range_act)
let fit = v(fit)
let hold = v(hold)
let final = v(final)
let pair_vsd = abs(@m.xmrep.msky130_fd_pr__pfet_01v8[vds])
let pair_vdsat = abs(@m.xmrep.msky130_fd_pr__pfet_01v8[vdsat])
wrdata top.txt vin vod rng fit hold final pair_vsd pair_vdsat
.endc

