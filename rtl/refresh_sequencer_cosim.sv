// Vector-port wrapper that lets ngspice's d_cosim run the refresh sequencer.
`timescale 1ns / 100ps
// ngspice's Icarus shim prints a time reversal error when a rejected analog step takes the
// analog time back by more than one tick of this precision. A 1 ps tick caught retreats of 5 ps
// in the 1 ms ramp run; 100 ps still resolves the 62.5 ns half clock exactly.

module refresh_sequencer_cosim (
    input  logic [4:0] digital_in,   // clk, rst_n, pd, bias_ok, clk_lost
    output logic [2:0] digital_out   // refresh, bypass, ready
);

    refresh_sequencer sequencer (
        .clk      (digital_in[4]),
        .rst_n    (digital_in[3]),
        .pd       (digital_in[2]),
        .bias_ok  (digital_in[1]),
        .clk_lost (digital_in[0]),
        .refresh  (digital_out[2]),
        .bypass   (digital_out[1]),
        .ready    (digital_out[0])
    );

endmodule
