* switch.sp   Range change error of a trimmed mismatch sample
* ----------------------------------------------------------------------------

.include ../spice/csa.spice

.param vdd=1.8 vcm=0.1

* bench levels for the control block
.csparam supply={vdd} common_mode={vcm}

* supply
vsup   vdd 0 {vdd}

* sense ramp through 100 Ohm and 50 fF of routing
vinp   sinp 0 pwl(0 {vcm-5m} 0.2u {vcm-5m} 0.7u {vcm+5m} 1.1u {vcm+5m} 1.6u {vcm-20m} 1.7u {vcm-20m})
vinn   sinn 0 pwl(0 {vcm+5m} 0.2u {vcm+5m} 0.7u {vcm-5m} 1.1u {vcm-5m} 1.6u {vcm+20m} 1.7u {vcm+20m})
rinp   sinp inp 100
rinn   sinn inn 100
cinp   inp 0 50f
cinn   inn 0 50f

* logic inputs through kit buffers: 50 MHz clock, a switching cycle of
* 200 ns, reset released at 40 ns, range_req raised at 0.72 us
vclk   clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
vcyc   cyc_s 0 pulse(0 {vdd} 170n 0.2n 0.2n 19.8n 200n)
vrst   rst_s 0 pwl(0 0 40n 0 40.2n {vdd})
vreq   req_s 0 pwl(0 0 0.72u 0 0.7202u {vdd})
xbclk  clk_s 0 0 vdd vdd clk         sky130_fd_sc_hd__clkbuf_2
xbcyc  cyc_s 0 0 vdd vdd cycle_start sky130_fd_sc_hd__buf_2
xbrst  rst_s 0 0 vdd vdd rst_n       sky130_fd_sc_hd__buf_2
xbreq  req_s 0 0 vdd vdd range_req   sky130_fd_sc_hd__buf_2

* trim codes, set by the search
vtrim20_5 trim20_5 0 0
vtrim20_4 trim20_4 0 0
vtrim20_3 trim20_3 0 0
vtrim20_2 trim20_2 0 0
vtrim20_1 trim20_1 0 0
vtrim20_0 trim20_0 0 0
vtrim5_5  trim5_5  0 0
vtrim5_4  trim5_4  0 0
vtrim5_3  trim5_3  0 0
vtrim5_2  trim5_2  0 0
vtrim5_1  trim5_1  0 0
vtrim5_0  trim5_0  0 0

xdut   vdd 0 inp inn outp outn range_req clk cycle_start rst_n
+ trim20_5 trim20_4 trim20_3 trim20_2 trim20_1 trim20_0
+ trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 range_act  csa

* comparator inputs
cinp_c outp 0 70f
cinn_c outn 0 70f

* fit windows
vfit   fit 0 pwl(0 0 0.25u 0 0.2501u 1 0.68u 1 0.6801u 0 1.15u 0 1.1501u 1 1.58u 1 1.5801u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn range_act

* ============================================================================
* Trim search
* ============================================================================
* A negative code (trim[5] = 1) lowers outp - outn, so a positive offset
* takes a negative code. The search state lives in the constant plot, which
* every analysis plot can read, and destroy all returns to it after each
* reading. Both ends of known are marked as measured, so the search stops at
* the largest magnitude.

let probe   = 1m
let step    = 0.4m
let limit   = 31
let centre  = limit + 1
let reading = vector(2)
let vplus   = common_mode + probe/2
let vminus  = common_mode - probe/2

foreach gain 20 5
  let known   = vector(2*centre + 1)*0
  let offsets = vector(2*centre + 1)*0
  let known[0]        = 1
  let known[2*centre] = 1
  let code  = 0
  let guess = 0
  let best  = 0
  let busy  = 1

  * 5 V/V stimulus
  * The range register loads only on a clock edge and an operating point
  * leaves its state open, so 5 V/V is read from transients. Reset ends at
  * 5 ns with range_req and cycle_start held high, and the fourth and last
  * clock pulse selects 5 V/V at 60 ns. The trim reference recovers from the
  * change with a time constant near 0.25 us, so vid stays 0 until 2 us.
  if $gain eq 5
    alter @vinp[pwl]   = [ 0 $&common_mode 2u $&common_mode 2.0002u $&vplus ]
    alter @vinn[pwl]   = [ 0 $&common_mode 2u $&common_mode 2.0002u $&vminus ]
    alter @vrst[pwl]   = [ 0 0 5n 0 5.2n $&supply ]
    alter @vreq[pwl]   = [ 0 $&supply 1u $&supply ]
    alter @vcyc[pulse] = [ $&supply $&supply 0 0.2n 0.2n 9.8n 20n ]
    alter @vclk[pulse] = [ 0 $&supply 0 0.2n 0.2n 9.8n 20n 4 ]
  end

  while busy
    * code on the range's pins
    foreach bit 0 1 2 3 4
      alter vtrim{$gain}_$bit dc = supply*(floor(abs(code)/2^$bit) % 2)
    end
    alter vtrim{$gain}_5 dc = supply*(code lt 0)

    * outputs at vid = 0 and at the probe
    * Reset is low in the operating point, which selects 20 V/V.
    if $gain eq 20
      alter @vinp[pwl] = [ 0 $&common_mode ]
      alter @vinn[pwl] = [ 0 $&common_mode ]
      op
      let reading[0] = v(outp) - v(outn)
      alter @vinp[pwl] = [ 0 $&vplus ]
      alter @vinn[pwl] = [ 0 $&vminus ]
      op
      let reading[1] = v(outp) - v(outn)
    else
      tran 10n 2.2u
      let vod   = v(outp) - v(outn)
      let early = time le 2u
      let reading[0] = vod[length(vod)*mean(early) - 1]
      let reading[1] = vod[length(vod) - 1]
    end
    destroy all

    * offset and best code
    let offset = reading[0]*probe/(reading[1] - reading[0])
    let offsets[code + centre] = offset
    let known[code + centre]   = 1
    if code eq 0
      let guess = floor(-offset/step + 0.5)
      if guess gt limit
        let guess = limit
      end
      if guess lt -limit
        let guess = -limit
      end
    end
    if abs(offset) lt abs(offsets[best + centre])
      let best = code
    end

    * next code
    if known[guess + centre] eq 0
      let code = guess
    else
      if known[best - 1 + centre] eq 0
        let code = best - 1
      else
        if known[best + 1 + centre] eq 0
          let code = best + 1
        else
          let busy = 0
        end
      end
    end
  end

  * chosen code, offsets in mV
  let code_{$gain} = best
  let untrimmed    = 1e3*offsets[centre]
  let residual     = 1e3*offsets[best + centre]
  echo "code_$gain = $&best"
  echo "offset_$gain = $&untrimmed"
  echo "residual_$gain = $&residual"
end

* ============================================================================
* Range change
* ============================================================================
* Reset restores the bench sources and keeps the mismatch sample. It also
* clears the save list, so the list is given again.

reset
save sinp sinn outp outn range_act fit

* chosen codes
foreach gain 20 5
  let code = code_{$gain}
  foreach bit 0 1 2 3 4
    alter vtrim{$gain}_$bit dc = supply*(floor(abs(code)/2^$bit) % 2)
  end
  alter vtrim{$gain}_5 dc = supply*(code lt 0)
end

tran 0.1n 1.7u 0 0.2n
let vin = v(sinp) - v(sinn)
let vod = v(outp) - v(outn)
let rng = v(range_act)
let fit = v(fit)
wrdata top.txt vin vod rng fit
.endc

.end
