Baylof reference loop gain by two current injections
.include $ROOT/circuits/baylof.spice

* SUPPLY
* The reference draws its supply through Vsense, so the bench can see that the loop is running.
Vsupply vdd 0 {vdd} ac 0
Vsense vdd vdd_ref 0

* MID CODE 1000B
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* SEQUENCER PINS IN RESET
* The sequencer's flops hold refresh and bypass high in reset. Its bias_ok input buffer loads the start-up.
Rhigh hi vdd 1k
Xbuf_refresh refresh hi vdd 0 sg13g2_buf_2
Xbuf_bypass bypass hi vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1

* POWERED, RANGE 10B
Rpd pd 0 1k
Rrange1 range1 vdd 1k
Rrange0 range0 0 1k

* BLOCKS, WIRED AS IN THE TOP LEVEL
Xref vdd_ref 0 trim0 trim1 trim2 trim3 pgate ngate pd beta_multiplier
Xstart vdd 0 trim0 trim1 trim2 trim3 pgate ngate bias_ok pd startup
Xfilter vdd 0 refresh bypass pgate pgate_hold bias_filter
Xcascode vdd 0 pgate pgate_hold vbn vcn range0 range1 pd cascode_bias
Xmirrors vdd 0 vbn vcn pd iout0 iout1 iout2 iout3 output_mirrors
Cw_pgate pgate 0 15f
Cw_hold pgate_hold 0 8f
Cw_vbn vbn 0 20f
Cw_vcn vcn 0 20f
Cw_refresh refresh 0 10f
Cw_bypass bypass 0 10f

* OUTPUTS AT 0.4 V
Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

* PROBES
Iprobe_n 0 ngate dc 0 ac 1
Iprobe_p 0 pgate dc 0 ac 0

* The running state is seeded so that the operating point does not settle in the zero-current state.
* The start-up's latches are seeded as well, as in the mismatch decks, because without them the
* operating point at ss, 1.32 V and -20 C with the slow passives went unsolved.
.nodeset v(ngate)=0.25 v(pgate)={vdd-0.55} v(pgate_hold)={vdd-0.55}
.nodeset v(xstart.k)={vdd-0.1} v(xstart.kb)=0 v(xstart.kl)=0 v(xstart.run)={vdd} v(xstart.km)=0 v(xstart.nand)=0 v(xstart.vok)={vdd}
+ v(xstart.r)={vdd-0.1} v(xstart.rl)=0 v(xstart.kh)=0 v(xstart.rh)=0 v(xstart.w2)=0 v(xstart.wq)=0
+ v(xstart.na1)=0 v(xstart.kc)=0 v(xstart.rc)=0 v(xstart.kbs)={vdd}

.control
set num_threads=1
op
let ibranch = i(Vsense)/2
print ibranch

if ibranch > 1e-6
  ac dec 20 1 1g
  let z11 = v(ngate)
  let z21 = v(pgate)
  alter @Iprobe_n[acmag] = 0
  alter @Iprobe_p[acmag] = 1
  ac dec 20 1 1g
  let z12 = v(ngate)
  let z22 = v(pgate)
  let loop = ac1.z21*z12/(ac1.z11*z22)
  let loop_db = db(loop)
  let loop_gain_db = maximum(loop_db)
  print loop_gain_db
else
  echo "error: the reference carries no current at the operating point"
end
rusage time
.endc
.end
