module refresh_sequencer(clk, rst_n, bias_ok, refresh, bypass, ready);
  input clk;
  wire clk;
  output bypass;
  wire bypass;
  wire _3_;
  wire _23_;
  wire _45_;
  wire _46_;
  wire _49_;
  wire _54_;
  sg13g2_dfrbp_1 _108_ (
    .CLK(clk),
    .D(_23_),
    .Q(_49_),
    .Q_N(bypass),
    .RESET_B(_54_)
  );
  sg13g2_nor2_1 _110_ (
    .A(_46_),
    .B(_19_),
    .Y(_45_)
  );
  sg13g2_dfrbp_1 _99_ (
    .CLK(clk),
    .D(_45_),
    .Q(_46_),
    .Q_N(_3_),
    .RESET_B(_54_)
  );
endmodule
