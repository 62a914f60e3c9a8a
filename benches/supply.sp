Baylof supply current in the refresh state, sequencer as the kit's standard cells
.include $ROOT/circuits/baylof.spice
.include $ROOT/build/rtl/refresh_sequencer_cells.spice
.csparam vdd_value={vdd}

* SUPPLY RAMP, THEN THE SEQUENCER'S OWN SETTLE PHASE
* The run state is reached the way the chip reaches it: 10 us of ramp, bias_ok, the synchronisers and
* 256 clocks of settle. The mean is taken over the eight refresh periods from 60 us.
Vsupply vsrc 0 pwl(0 0 10u {vdd})
Rsupply vsrc vdd 1
Rrst rst_n vdd 1k

* 8 MHZ CLOCK THROUGH 1 KOHM AND THE INPUT BUFFER
Vclock csrc 0 pulse(0 {vdd} 0 100p 100p 62.4n 125n)
Rclock csrc clk_pad 1k
Xbuf_clock clk clk_pad vdd 0 sg13g2_buf_1

* MID CODE 1000B
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

Xseq vdd 0 clk rst_n bias_ok refresh_q bypass_q ready refresh_sequencer_cells
Xbuf_refresh refresh refresh_q vdd 0 sg13g2_buf_2
Xbuf_bypass bypass bypass_q vdd 0 sg13g2_buf_2
Cready ready 0 5f
Xdut vdd 0 trim0 trim1 trim2 trim3 refresh bypass bias_ok iout0 iout1 iout2 iout3 baylof

Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

.control
set num_threads=1
save i(Vsupply) i(Vout0) i(Vout1) i(Vout2) i(Vout3) v(refresh) v(ready) v(bypass)
tran 5n 68u
meas tran supply avg i(Vsupply) from=60u to=68u
meas tran o0 avg i(Vout0) from=60u to=68u
meas tran o1 avg i(Vout1) from=60u to=68u
meas tran o2 avg i(Vout2) from=60u to=68u
meas tran o3 avg i(Vout3) from=60u to=68u
meas tran ready_end find v(ready) at=68u
meas tran bypass_end find v(bypass) at=68u
meas tran duty avg v(refresh) from=60u to=68u
let threshold = vdd_value/2
let refreshing = (ready_end gt threshold) & (bypass_end lt threshold) & (abs(duty/vdd_value - 0.125) lt 0.02)
if refreshing
* delivered output currents flow into the output sources, not out of vdd
  let idd_ua = -supply*1e6
  print idd_ua
  let delivered_ua = -(o0 + o1 + o2 + o3)*1e6
  print delivered_ua
else
  echo "error: the sequencer is not in its refresh state during the measurement"
end
rusage time
.endc
.end
