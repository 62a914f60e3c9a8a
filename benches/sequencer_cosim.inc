.subckt sequencer_cosim vdd vss clk rst_n pd bias_ok clk_lost refresh bypass ready

* INPUT BUFFERS
Xclk_buffer      clk_buffered      clk      vdd vss sg13g2_buf_1
Xrst_n_buffer    rst_n_buffered    rst_n    vdd vss sg13g2_buf_1
Xpd_buffer       pd_buffered       pd       vdd vss sg13g2_buf_1
Xbias_ok_buffer  bias_ok_buffered  bias_ok  vdd vss sg13g2_buf_1
Xclk_lost_buffer clk_lost_buffered clk_lost vdd vss sg13g2_buf_1

* BRIDGES AND RTL
* sequencer_model is defined by the including deck, which holds the path to the compiled wrapper.
* Its delay must be set to 330p, because d_cosim holds every output change for 1 ns by default.
* With 330p the pins follow the clock pin by 0.5 ns, as in the synthesised cells at tt, where the
* clock buffer drives all 15 flops.
* Node lists run from the highest bit of the wrapper's vectors down.
Ainputs [clk_buffered rst_n_buffered pd_buffered bias_ok_buffered clk_lost_buffered]
+ [clk_digital rst_n_digital pd_digital bias_ok_digital clk_lost_digital] input_bridge
Asequencer [clk_digital rst_n_digital pd_digital bias_ok_digital clk_lost_digital]
+ [refresh_digital bypass_digital ready_digital] sequencer_model
Aoutputs [refresh_digital bypass_digital ready_digital]
+ [refresh_driver bypass_driver ready_driver] output_bridge

* Both thresholds sit at vdd/2 to avoid an unknown band, because Icarus takes 0 to x as a clock edge.
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* The bridge is an ideal source, so its high level follows the deck's vdd parameter.
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=60p t_fall=60p)

* OUTPUT BUFFERS
Xrefresh_buffer refresh refresh_driver vdd vss sg13g2_buf_2
Xbypass_buffer  bypass  bypass_driver  vdd vss sg13g2_buf_2
Xready_buffer   ready   ready_driver   vdd vss sg13g2_buf_2

.ends
