* The cells of bench reference
* beta_multiplier
.subckt beta_multiplier vdd vss trim0 trim1 trim2 trim3 pgate ngate
.ends
* startup
.subckt startup vdd vss trim0 trim1 trim2 trim3 pgate ngate bias_ok
.ends
