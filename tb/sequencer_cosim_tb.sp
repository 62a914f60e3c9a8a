Refresh sequencer through d_cosim and kit buffers

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sequencer_cosim.inc

.model sequencer_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/refresh_sequencer_cosim.vvp"])

* The clock runs ten times faster than on chip so that the 256-clock settle ends within a short run.
.param vdd=1.2
.param period=12.5n
.param edge=100p
.options temp=27

* SUPPLY AND STIMULUS
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 30n 0 {30n+edge} {vdd})
Rrst rst_source rst_n 1k
Vbias bias_source 0 PWL(0 0 101n 0 {101n+edge} {vdd} 4.4u {vdd} {4.4u+edge} 0)
Rbias bias_source bias_ok 1k

* SEQUENCER
Xsequencer vdd 0 clk rst_n bias_ok refresh bypass ready sequencer_cosim

* LOADS
* Small inverters as at the bias_filter inputs, and a MIM cap on ready.
XMrefresh_n refresh_load refresh 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrefresh_p refresh_load refresh vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbypass_n bypass_load bypass 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbypass_p bypass_load bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCready ready 0 cap_cmim w=2u l=2u

.save v(clk) v(bias_ok) v(refresh) v(bypass) v(ready)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 4.6u
wrdata sequencer_cosim.txt v(clk) v(bias_ok) v(refresh) v(bypass) v(ready)
.endc

.end
