// Refresh sequencer that times the bias filter switches.
module refresh_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic bias_ok,
    input  logic clk_lost,
    output logic refresh,
    output logic bypass,
    output logic ready
);

    localparam int SettleClocks = 512;
    localparam int RefreshPeriod = 8;

    // RESET SYNCHRONISER
    // pd resets as rst_n does, because bias_ok reaches the sequencer only through a clocked
    // synchroniser and the clock may already be stopped. Both releases are synchronised.
    logic [1:0] reset_sync;
    logic       reset_n_local;
    logic       reset_n_pin;

    assign reset_n_pin = rst_n & ~pd;

    always_ff @(posedge clk or negedge reset_n_pin) begin
        if (!reset_n_pin) reset_sync <= 2'b00;
        else              reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n_local = reset_sync[1];

    // BIAS_OK SYNCHRONISER
    logic [1:0] bias_sync;
    logic       bias_ok_local;

    always_ff @(posedge clk or negedge reset_n_local) begin
        if (!reset_n_local) bias_sync <= 2'b00;
        else                bias_sync <= {bias_sync[0], bias_ok};
    end

    assign bias_ok_local = bias_sync[1];

    // SETTLE AND REFRESH
    // ready doubles as the state bit.
    logic [$clog2(SettleClocks)-1:0]  count;
    logic                             refresh_q;
    logic [$clog2(RefreshPeriod)-1:0] phase;

    assign phase = count[$clog2(RefreshPeriod)-1:0];

    always_ff @(posedge clk or negedge reset_n_local) begin
        if (!reset_n_local) begin
            count     <= '0;
            refresh_q <= 1'b1;
            bypass    <= 1'b1;
            ready     <= 1'b0;
        end else if (!bias_ok_local) begin
            count     <= '0;
            refresh_q <= 1'b1;
            bypass    <= 1'b1;
            ready     <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            if (count == SettleClocks - 1) begin
                bypass <= 1'b0;
                ready  <= 1'b1;
            end
        end else begin
            count[$clog2(RefreshPeriod)-1:0] <= phase + 1'b1;
            refresh_q <= (phase == RefreshPeriod - 1);
        end
    end

    // CLOCK-LOSS HOLD
    // refresh is the one output that is not straight from a flop. While the clock is lost it holds
    // the filter closed as a continuous RC, and the count resumes where it stood.
    assign refresh = refresh_q | clk_lost;

endmodule
