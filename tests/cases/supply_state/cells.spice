.subckt refresh_sequencer_cells vdd vss clk rst_n bias_ok refresh bypass ready
X1 _46_ _3_ clk _45_ _54_ vdd vss sg13g2_dfrbp_1
X2 _49_ bypass clk _23_ _54_ vdd vss sg13g2_dfrbp_1
X3 _45_ _46_ _19_ vdd vss sg13g2_nor2_1
.ends
