Baylof cold start with the sequencer, from a supply ramp
.include $ROOT/circuits/baylof.spice
.include $ROOT/benches/sequencer_cosim.inc
.model sequencer_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/refresh_sequencer_cosim.vvp"] delay=330p)
.param ramp=10u
.csparam ramp_time={ramp}
.csparam vdd_value={vdd}

* The row judges 10%, so a looser reltol serves, and it halves the 1 ms ramp's run time.
.options reltol=1e-3

* SUPPLY FROM 0 V, RST_N RELEASED AT THE RAMP'S START
Vsupply vsrc 0 pwl(0 0 {ramp} {vdd})
Rsupply vsrc vdd 1
Rrst rst_n vdd 1k

* 8 MHZ CLOCK THROUGH 1 KOHM
Vclock csrc 0 pulse(0 {vdd} 0 100p 100p 62.4n 125n)
Rclock csrc clk 1k

* MID CODE 1000B
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

Xseq vdd 0 clk rst_n bias_ok refresh bypass ready sequencer_cosim
Cready ready 0 5f
Xdut vdd 0 trim0 trim1 trim2 trim3 refresh bypass bias_ok iout0 iout1 iout2 iout3 baylof

Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

.control
set num_threads=1
save i(Vout0) i(Vout1) i(Vout2) i(Vout3) v(refresh) v(ready)
let t_early = ramp_time + 20u
let t_early_end = t_early + 1u
let t_late = ramp_time + 120u
let t_late_start = t_late - 1u
let t_window = t_late - 10u
let threshold = vdd_value/2
tran 5n $&t_late

* OUTPUTS 20 US AFTER THE RAMP, AGAINST 120 US AFTER IT
* The later value stands in for the final one: the settle bench shows the outputs within 1% of the
* refresh steady state by then.
meas tran e0 avg i(Vout0) from=$&t_early to=$&t_early_end
meas tran e1 avg i(Vout1) from=$&t_early to=$&t_early_end
meas tran e2 avg i(Vout2) from=$&t_early to=$&t_early_end
meas tran e3 avg i(Vout3) from=$&t_early to=$&t_early_end
meas tran f0 avg i(Vout0) from=$&t_late_start to=$&t_late
meas tran f1 avg i(Vout1) from=$&t_late_start to=$&t_late
meas tran f2 avg i(Vout2) from=$&t_late_start to=$&t_late
meas tran f3 avg i(Vout3) from=$&t_late_start to=$&t_late

* THE SEQUENCER MUST BE REFRESHING ONE CLOCK IN EIGHT
meas tran ready_end find v(ready) at=$&t_late
meas tran duty avg v(refresh) from=$&t_window to=$&t_late
meas tran rise1 when v(refresh)=$&threshold rise=1 from=$&t_window
meas tran rise2 when v(refresh)=$&threshold rise=2 from=$&t_window
let refreshing = (ready_end gt threshold) & (abs(duty/vdd_value - 0.125) lt 0.02) & (abs(rise2 - rise1 - 1u) lt 10n)
if refreshing
  let settled_pct = 100*e0/f0
  print settled_pct
  let settled_pct = 100*e1/f1
  print settled_pct
  let settled_pct = 100*e2/f2
  print settled_pct
  let settled_pct = 100*e3/f3
  print settled_pct
else
  echo "error: the sequencer is not refreshing one clock in eight at the end of the run"
end
rusage time
.endc
.end
