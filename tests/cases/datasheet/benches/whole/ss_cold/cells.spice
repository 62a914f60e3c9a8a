* The cells of bench whole
* bias_filter, extracted by Magic
.subckt bias_filter vdd vss refresh bypass vin vout
.ends
* output_mirrors, extracted by Magic
.subckt output_mirrors vss vbn vcn iout0 iout1 iout2 iout3
.ends
* beta_multiplier
.subckt beta_multiplier vdd vss trim0 trim1 trim2 trim3 pgate ngate
.ends
