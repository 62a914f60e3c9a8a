Baylof output mismatch at mid trim code, operating point with the sequencer's pins in reset
.include $ROOT/circuits/baylof.spice

* SUPPLY
Vsupply vdd 0 {vdd}

* MID CODE 1000B
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* SEQUENCER PINS IN RESET
* The sequencer's output flops hold refresh and bypass high while it is in reset, so its two output buffers are
* tied high here, and its bias_ok input buffer is the load on bias_ok.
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
* 100 GOhm from every node to ground, as in the range mismatch bench
.options rshunt=1e11
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1

Xdut vdd 0 pd range1 range0 trim0 trim1 trim2 trim3 clk refresh bypass clk_lost bias_ok iout0 iout1 iout2 iout3 baylof

* OUTPUTS AT 0.4 V
Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

* OPERATING POINT
* The settled currents come from an operating point, where a 40 us transient from a supply ramp was
* still 1.7% short at ss_cold. pgate starts near vdd less the mirror's Vsg, and a run counts only
* with bias_ok high, so that the start-up latch did not settle in its off state.
.nodeset v(xdut.pgate)={vdd-0.56} v(xdut.pgate_hold)={vdd-0.56}
* The start-up's running state with both latches set, the comparator and the stacks' inner nodes,
* as in the range mismatch bench. noopiter takes the operating point by gmin stepping from the
* start, because two samples at ss_cold fell back on a transient operating point without it.
.nodeset v(xdut.xstart.k)={vdd-0.1} v(xdut.xstart.kb)=0 v(xdut.xstart.kl)=0 v(xdut.xstart.run)={vdd} v(xdut.xstart.km)=0 v(xdut.xstart.nand)=0 v(xdut.xstart.vok)={vdd}
+ v(xdut.xstart.r)={vdd-0.1} v(xdut.xstart.rl)=0 v(xdut.xstart.kh)=0 v(xdut.xstart.rh)=0
+ v(xdut.xstart.w2)=0 v(xdut.xstart.wq)=0 v(xdut.xstart.na1)=0 v(xdut.xstart.kc)=0 v(xdut.xstart.rc)=0 v(xdut.xstart.kbs)={vdd}
.options itl1=1000 noopiter
.csparam half_vdd={vdd/2}
.control
set num_threads=1
op
let i0 = -i(Vout0)
let i1 = -i(Vout1)
let ok = v(bias_ok)
if (i0 gt 0) & (i1 gt 0) & (ok gt half_vdd)
  let delta_pct = 200*(i0 - i1)/(i0 + i1)
  print delta_pct
else
  echo "error: bias_ok is low or an output current is missing or of the wrong sign"
end
rusage time
.endc
.end
