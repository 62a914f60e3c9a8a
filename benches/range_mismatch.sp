Baylof output mismatch at mid trim code at one output range, operating point
.include $ROOT/circuits/baylof.spice

* SUPPLY
Vsupply vdd 0 {vdd}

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

* MODES: POWERED, RANGE FROM THE ROW, CLOCK PIN LOW
.param range_bit1={floor(range/2)}
.param range_bit0={range-2*floor(range/2)}
Rpd pd 0 1k
Vrange1 range1_src 0 {vdd*range_bit1}
Rrange1 range1 range1_src 1k
Vrange0 range0_src 0 {vdd*range_bit0}
Rrange0 range0 range0_src 1k
Rclk clk 0 1k
* the clock watch rests tripped with the clock low, a latch on nA nodes
.nodeset v(xdut.xwatch.high_timer)=0 v(xdut.xwatch.low_quiet)=0 v(xdut.xwatch.ok)=0 v(xdut.xwatch.low_timer)={vdd} v(xdut.xwatch.high_quiet)={vdd} v(xdut.xwatch.lost)={vdd} v(xdut.xwatch.clk_n)={vdd} v(clk_lost)={vdd} v(xdut.xwatch.nbias)=0.25 v(xdut.xwatch.nand_mid)={vdd-0.18} v(xdut.xwatch.low_foot)=0 v(xdut.xwatch.high_foot)=0
* 100 GOhm from every node to ground, at most about 13 pA, where 1 TOhm with the first guesses below
* still left 2 of 450 samples of this bench and the mismatch bench to the transient fallback
.options rshunt=1e11
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1

Xdut vdd 0 pd range1 range0 trim0 trim1 trim2 trim3 clk refresh bypass clk_lost bias_ok iout0 iout1 iout2 iout3 baylof

* OUTPUTS AT 0.4 V
Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

* OPERATING POINT
* An operating point in place of a transient keeps 100 samples a corner within budget. Without a first guess for pgate, 4 of 50 samples at ss_cold found no operating
* point, so pgate starts near vdd less the mirror's Vsg. A run counts only with bias_ok high, so
* that the start-up latch did not settle in its off state.
.nodeset v(xdut.pgate)={vdd-0.56} v(xdut.pgate_hold)={vdd-0.56}
* The start-up's latches and the kick's inner node, between two off NMOS, rest on leakage. Without
* their running state as a first guess, 3 of 300 samples solved only by ngspice's transient
* fallback, which left the latch's node k 11 mV and pgate 9 mV off their operating point. With
* separate kick and run latches the guess takes both latches, the comparator and the stacks' inner
* nodes, and one sample at ff_hot still falls back.
.nodeset v(xdut.xstart.k)={vdd-0.1} v(xdut.xstart.kb)=0 v(xdut.xstart.kl)=0 v(xdut.xstart.run)={vdd} v(xdut.xstart.km)=0 v(xdut.xstart.nand)=0 v(xdut.xstart.vok)={vdd}
+ v(xdut.xstart.r)={vdd-0.1} v(xdut.xstart.rl)=0 v(xdut.xstart.kh)=0 v(xdut.xstart.rh)=0 v(xdut.xstart.w2)=0 v(xdut.xstart.wq)=0
+ v(xdut.xstart.na1)=0 v(xdut.xstart.kc)=0 v(xdut.xstart.rc)=0 v(xdut.xstart.kbs)={vdd}
.options itl1=1000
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
