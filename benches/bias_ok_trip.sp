Baylof bias_ok supply trip on a slow ramp
.include $ROOT/circuits/baylof.spice
.param ramp=100u
.csparam ramp_time={ramp}
.csparam vdd_value={vdd}

* SUPPLY RAMP
* The ramp reaches 1.2 V in the ramp time at every corner, and the run stops at 1.1 V, above the
* 1.08 V limit, or at the corner's supply if that is lower. At tt the trip reads 0.866 V on this
* 100 us ramp and 0.863 V on a 1 ms one, so the shorter ramp errs by 3 mV on the safe side.
Vsupply vsrc 0 pwl(0 0 {ramp} 1.2 {2*ramp} 1.2)
Rsupply vsrc vdd 1

* MID CODE 1000B
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* REFERENCE AND START-UP, SEQUENCER'S INPUT BUFFER AS LOAD
Rpd pd 0 1k
Xref vdd 0 trim0 trim1 trim2 trim3 pgate ngate pd beta_multiplier
Xstart vdd 0 trim0 trim1 trim2 trim3 pgate ngate bias_ok pd startup
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Cw_pgate pgate 0 15f

.control
set num_threads=1
save v(bias_ok) v(vdd)
let v_stop = 1.1
if vdd_value lt v_stop
  let v_stop = vdd_value
end
let t_stop = ramp_time*v_stop/1.2
tran 20n $&t_stop

* FIRST RISE OF BIAS_OK, WHICH MUST STAY HIGH TO THE END
* A failed meas keeps the value set before it, so a missing rise leaves -1.
let ok_rise = -1
meas tran ok_rise when v(bias_ok)=0.5 rise=1
let ok_low = 0
if ok_rise gt 0
  let t_after = ok_rise + 50n
  meas tran ok_low min v(bias_ok) from=$&t_after to=$&t_stop
end
if ok_low gt 0.5
  meas tran trip_v find v(vdd) at=$&ok_rise
  print trip_v
else
  echo "error: bias_ok did not rise, or fell again, below the end of the ramp"
end
rusage time
.endc
.end
