// Refresh sequencer that times the bias filter switches.
module refresh_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic bias_ok,
    output logic refresh,
    output logic bypass,
    output logic ready
);

    localparam int SettleClocks = 256;
    localparam int RefreshPeriod = 8;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n_local;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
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
    // ready doubles as the state bit, so every output stays a flop.
    logic [$clog2(SettleClocks)-1:0]  count;
    logic [$clog2(RefreshPeriod)-1:0] phase;

    assign phase = count[$clog2(RefreshPeriod)-1:0];

    always_ff @(posedge clk or negedge reset_n_local) begin
        if (!reset_n_local) begin
            count   <= '0;
            refresh <= 1'b1;
            bypass  <= 1'b1;
            ready   <= 1'b0;
        end else if (!bias_ok_local) begin
            count   <= '0;
            refresh <= 1'b1;
            bypass  <= 1'b1;
            ready   <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            if (count == SettleClocks - 1) begin
                bypass <= 1'b0;
                ready  <= 1'b1;
            end
        end else begin
            count[$clog2(RefreshPeriod)-1:0] <= phase + 1'b1;
            refresh <= (phase == RefreshPeriod - 1);
        end
    end

endmodule
