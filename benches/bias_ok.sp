Baylof bias_ok rise after a supply ramp, reset held
.include $ROOT/circuits/baylof.spice
.param code=8
.param ramp=10u
.csparam ramp_time={ramp}
.csparam vdd_value={vdd}

* SUPPLY, 10 US RAMP
Vsupply vsrc 0 pwl(0 0 {ramp} {vdd})
Rsupply vsrc vdd 1

* TRIM PINS BY THE CODE'S BITS
* Each pin sees vdd or ground through 1 kOhm. The controlled sources copy vdd, ramp included, or give 0 V.
Etrim0 t0 0 vdd 0 {code - 2*floor(code/2)}
Etrim1 t1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Etrim2 t2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Etrim3 t3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Rtrim0 t0 trim0 1k
Rtrim1 t1 trim1 1k
Rtrim2 t2 trim2 1k
Rtrim3 t3 trim3 1k

* SEQUENCER PINS IN RESET
* The sequencer's flops hold refresh and bypass high in reset. Its bias_ok input buffer loads the start-up.
Rhigh hi vdd 1k
Xbuf_refresh refresh hi vdd 0 sg13g2_buf_2
Xbuf_bypass bypass hi vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1

* MODES: POWERED, RANGE 10B, CLOCK PIN LOW
Rpd pd 0 1k
Rrange1 range1 vdd 1k
Rrange0 range0 0 1k
Rclk clk 0 1k
* the clock watch rests tripped with the clock low, a latch on nA nodes
.nodeset v(xdut.xwatch.high_timer)=0 v(xdut.xwatch.low_quiet)=0 v(xdut.xwatch.ok)=0 v(xdut.xwatch.low_timer)={vdd} v(xdut.xwatch.high_quiet)={vdd} v(xdut.xwatch.lost)={vdd} v(xdut.xwatch.clk_n)={vdd} v(clk_lost)={vdd} v(xdut.xwatch.nbias)=0.25 v(xdut.xwatch.nand_mid)={vdd-0.18} v(xdut.xwatch.low_foot)=0 v(xdut.xwatch.high_foot)=0
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1

Xdut vdd 0 pd range1 range0 trim0 trim1 trim2 trim3 clk refresh bypass clk_lost bias_ok iout0 iout1 iout2 iout3 baylof

* OUTPUTS AT 0.4 V
Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

.control
set num_threads=1
save v(bias_ok) v(vdd)
let t_stop = ramp_time + 30u
let threshold = vdd_value/2
tran 10n $&t_stop

* LAST RISE OF BIAS_OK, WHICH MUST STAY HIGH TO THE END
* A rise before the ramp's end counts as zero delay.
* A failed meas keeps the value set before it, so a missing rise leaves -1.
let ok_rise = -1
meas tran ok_end find v(bias_ok) at=$&t_stop
meas tran ok_rise when v(bias_ok)=$&threshold rise=last
if (ok_end gt threshold) & (ok_rise gt 0)
  let bias_ok_delay_us = 1e6*(ok_rise - ramp_time)
  if bias_ok_delay_us lt 0
    let bias_ok_delay_us = 0
  end
  print bias_ok_delay_us
else
  echo "error: bias_ok is not high at the end of the run"
end
rusage time
.endc
.end
