* supply.sp   Supply current of the whole amplifier in both ranges
* ----------------------------------------------------------------------------
* The clock runs, the input rests at zero, and range_req selects the range
* through the logic before the current is taken.

.include ../spice/csa.spice

.param vdd=1.8 vcm=0.1 req=0

* supply
vsup   vdd 0 {vdd}

* sense-resistor taps at rest
vinp   sinp 0 {vcm}
vinn   sinn 0 {vcm}
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* logic inputs through kit buffers
vclk   clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
vcyc   cyc_s 0 pulse(0 {vdd} 30n 0.2n 0.2n 19.8n 40n)
vrst   rst_s 0 pwl(0 0 20n 0 20.2n {vdd})
vreq   req_s 0 {req*vdd}

vtrim  trim_zero 0 0

* the amplifier alone on its own supply, so that the buffers are not counted
vdut   vdd vdd_dut 0
xdut   vdd_dut 0 inp inn outp outn range_req clk cycle_start rst_n
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero range_act  csa

* logic input buffers, after the amplifier so that it keeps its mismatch draw
xbclk  clk_s 0 0 vdd vdd clk         sky130_fd_sc_hd__clkbuf_2
xbcyc  cyc_s 0 0 vdd vdd cycle_start sky130_fd_sc_hd__buf_2
xbrst  rst_s 0 0 vdd vdd rst_n       sky130_fd_sc_hd__buf_2
xbreq  req_s 0 0 vdd vdd range_req   sky130_fd_sc_hd__buf_2

* comparator inputs
cinp_c outp 0 70f
cinn_c outn 0 70f

.control
set wr_singlescale
set wr_vecnames
save vdut#branch range_act

* 20 V/V range
tran 0.1n 400n 0 0.5n
let isup = i(vdut)
wrdata supply_20.txt isup

* 5 V/V range, loaded by cycle_start after the synchroniser
alterparam req=1
reset
tran 0.1n 400n 0 0.5n
let isup = i(vdut)
meas tran rng_end find v(range_act) at=390n
wrdata supply_5.txt isup
.endc

.end
