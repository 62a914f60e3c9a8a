.subckt baylof vdd vss pd range1 range0 trim0 trim1 trim2 trim3 clk refresh bypass clk_lost bias_ok iout0 iout1 iout2 iout3

* BLOCKS
Xref vdd vss trim0 trim1 trim2 trim3 pgate ngate pd beta_multiplier
Xstart vdd vss trim0 trim1 trim2 trim3 pgate ngate bias_ok pd startup
Xfilter vdd vss refresh bypass pgate pgate_hold bias_filter
Xcascode vdd vss pgate pgate_hold vbn vcn range0 range1 pd cascode_bias
Xmirrors vdd vss vbn vcn pd iout0 iout1 iout2 iout3 output_mirrors
Xwatch vdd vss clk pgate pd clk_lost clock_watch

* ESTIMATED WIRE LOADS
* Metal2 at about 0.1 fF/um over the routes of a first floorplan. They go once a block is drawn.
Cw_pgate pgate vss 15f
Cw_hold pgate_hold vss 8f
Cw_vbn vbn vss 20f
Cw_vcn vcn vss 20f
Cw_refresh refresh vss 10f
Cw_bypass bypass vss 10f
Cw_clk_lost clk_lost vss 10f

.ends baylof
