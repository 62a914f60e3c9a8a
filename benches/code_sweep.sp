Baylof output current at one trim code, reset held
.include $ROOT/circuits/baylof.spice

* SUPPLY, 10 US RAMP
Vsupply vsrc 0 pwl(0 0 10u {vdd})
Rsupply vsrc vdd 1

* TRIM CODE
* Each pin reaches vdd or ground through 1 kOhm, as in the dc bench. The other side sees 1 TOhm,
* so the code comes from the param alone and the pins still follow the supply ramp.
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}
Rup3 trim3 vdd {1k + (1 - bit3)*1e12}
Rdown3 trim3 0 {1k + bit3*1e12}
Rup2 trim2 vdd {1k + (1 - bit2)*1e12}
Rdown2 trim2 0 {1k + bit2*1e12}
Rup1 trim1 vdd {1k + (1 - bit1)*1e12}
Rdown1 trim1 0 {1k + bit1*1e12}
Rup0 trim0 vdd {1k + (1 - bit0)*1e12}
Rdown0 trim0 0 {1k + bit0*1e12}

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

* OUTPUTS AT 0.4 V
Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

.control
set num_threads=1
save i(Vout0) i(Vout1) i(Vout2) i(Vout3) v(trim3) v(trim0)
tran 20n 60u
meas tran i0 avg i(Vout0) from=55u to=60u
meas tran i1 avg i(Vout1) from=55u to=60u
meas tran i2 avg i(Vout2) from=55u to=60u
meas tran i3 avg i(Vout3) from=55u to=60u
meas tran pin3 avg v(trim3) from=55u to=60u
meas tran pin0 avg v(trim0) from=55u to=60u
let trim3_v = pin3
let trim0_v = pin0
print trim3_v trim0_v
if (i0 lt 0) & (i1 lt 0) & (i2 lt 0) & (i3 lt 0)
  let iout_ua = -i0*1e6
  print iout_ua
  let iout_ua = -i1*1e6
  print iout_ua
  let iout_ua = -i2*1e6
  print iout_ua
  let iout_ua = -i3*1e6
  print iout_ua
else
  echo "error: an output current is missing or of the wrong sign"
end
rusage time
.endc
.end
