Baylof output current against output voltage at mid trim code, reset held
.include $ROOT/circuits/baylof.spice

* SUPPLY, 10 US RAMP
Vsupply vsrc 0 pwl(0 0 10u {vdd})
Rsupply vsrc vdd 1

* MID CODE 1000B
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* SEQUENCER PINS IN RESET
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

* OUTPUTS
* iout0 sweeps 0 to 1.3 V over 130 us once the circuit has settled. At 10 mV/us the charging
* current of the output node stays near 1 nA, 0.01% of the output.
Vout0 iout0 0 pwl(0 0 60u 0 190u 1.3)
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

.control
set num_threads=1
save v(iout0) i(Vout0)
tran 20n 190u 58u
wrdata iv.dat v(iout0) i(Vout0)
meas tran i04 find i(Vout0) when v(iout0)=0.4
meas tran i10 find i(Vout0) when v(iout0)=1.0
if (i04 lt 0) & (i10 lt 0)
  let iout_04_ua = -i04*1e6
  print iout_04_ua
  let iout_10_ua = -i10*1e6
  print iout_10_ua
else
  echo "error: the output current is missing or of the wrong sign"
end
rusage time
.endc
.end
