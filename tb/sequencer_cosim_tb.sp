Refresh sequencer through d_cosim and kit buffers

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sequencer_cosim.inc

.model sequencer_model d_cosim(simulation="ivlng" sim_args=["./refresh_sequencer_cosim.vvp"]
+ delay=330p)

* The clock runs ten times faster than on chip so that the 512-clock settle ends within a short run.
.param vdd=1.2
.param period=12.5n
.param edge=100p
.csparam vdd_value={vdd}
.csparam period_value={period}
.options temp=27 reltol=1e-4 method=gear

* SUPPLY AND STIMULUS
* Rising clock edges come at 5 ns + k period. rst_n and bias_ok change in the low half of a clock.
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 39n 0 {39n+edge} {vdd})
Rrst rst_source rst_n 1k
Vbias bias_source 0 PWL(0 0 101n 0 {101n+edge} {vdd} 7.6u {vdd} {7.6u+edge} 0)
Rbias bias_source bias_ok 1k
Rpd pd 0 1k
Rclk_lost clk_lost 0 1k

* SEQUENCER
Xsequencer vdd 0 clk rst_n pd bias_ok clk_lost refresh bypass ready sequencer_cosim

* LOADS
* Input inverters and wiring of bias_filter, and a MIM cap on ready.
XMrefresh_n refresh_load refresh 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrefresh_p refresh_load refresh vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbypass_n bypass_load bypass 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbypass_p bypass_load bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cwire_refresh refresh 0 10f
Cwire_bypass bypass 0 10f
XCready ready 0 cap_cmim w=2u l=2u

.control
set num_threads=1
save v(clk) v(bias_ok) v(refresh) v(bypass) v(ready)
tran 100p 7.8u
let level = vdd_value/2

* EDGE TIMES
* Every time starts negative, so that a measurement that finds no edge is caught below.
let t_bias_rise = -1
let t_ready_rise = -1
let t_bypass_fall = -1
let t_refresh_fall = -1
let t_refresh_rise = -1
let t_refresh_next = -1
let t_refresh_end = -1
let t_bias_fall = -1
let t_ready_fall = -1
let t_bypass_rise = -1
meas tran t_bias_rise when v(bias_ok)=$&level rise=1
meas tran t_ready_rise when v(ready)=$&level rise=1
meas tran t_bypass_fall when v(bypass)=$&level fall=1
meas tran t_refresh_fall when v(refresh)=$&level fall=1 td=$&t_ready_rise
meas tran t_refresh_rise when v(refresh)=$&level rise=1 td=$&t_ready_rise
meas tran t_refresh_end when v(refresh)=$&level fall=1 td=$&t_refresh_rise
meas tran t_refresh_next when v(refresh)=$&level rise=2 td=$&t_ready_rise
meas tran t_bias_fall when v(bias_ok)=$&level fall=1
meas tran t_ready_fall when v(ready)=$&level fall=1
meas tran t_bypass_rise when v(bypass)=$&level rise=1 td=$&t_bypass_fall

* CLOCK COUNTS
* bias_ok changes 4 ns ahead of an edge and outputs follow an edge by about 1 ns, so
* floor(interval / period) + 1 counts the edges from the input change to the output change.
let times = -unitvec(10)
let times[0] = t_bias_rise
let times[1] = t_ready_rise
let times[2] = t_bypass_fall
let times[3] = t_refresh_fall
let times[4] = t_refresh_rise
let times[5] = t_refresh_end
let times[6] = t_refresh_next
let times[7] = t_bias_fall
let times[8] = t_ready_fall
let times[9] = t_bypass_rise
if vecmin(times) > 0
  let settle_clocks = floor((t_ready_rise - t_bias_rise)/period_value) + 1
  let bypass_clocks = floor((t_bypass_fall - t_bias_rise)/period_value) + 1
  let first_refresh_clocks = floor((t_refresh_fall - t_ready_rise)/period_value + 0.5)
  let refresh_clocks = floor((t_refresh_end - t_refresh_rise)/period_value + 0.5)
  let refresh_period_clocks = floor((t_refresh_next - t_refresh_rise)/period_value + 0.5)
  let reset_clocks = floor((t_ready_fall - t_bias_fall)/period_value) + 1
  let reset_bypass_clocks = floor((t_bypass_rise - t_bias_fall)/period_value) + 1
  print settle_clocks bypass_clocks first_refresh_clocks refresh_clocks refresh_period_clocks
  print reset_clocks reset_bypass_clocks
  let good = 0
  let good = (settle_clocks = 514) & (bypass_clocks = 514) & (first_refresh_clocks = 1) & (refresh_clocks = 1) & (refresh_period_clocks = 8) & (reset_clocks = 3) & (reset_bypass_clocks = 3)
  if good
    echo "sequencer_cosim: PASS"
  else
    echo "sequencer_cosim: FAIL (expected 514 514 1 1 8 3 3)"
  end
else
  print times
  echo "sequencer_cosim: FAIL (an edge was not found)"
end
rusage time
.endc

.end
