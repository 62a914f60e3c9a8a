.subckt clock_watch vdd vss clk pgate clk_lost

* PLACEHOLDER
* Holds clk_lost low until the timers are drawn in.
XMTIE clk_lost vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends clock_watch
