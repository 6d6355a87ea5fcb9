module wake_sequencer (
    input  logic       CLK,
    input  logic       EN,
    input  logic       BIAS_OK,
    input  logic [3:0] COUNT,
    output logic       MUTE,
    output logic       READY
);

    logic [1:0] enable_sync;
    logic [1:0] bias_sync;
    logic [4:0] elapsed;
    logic       seen;
    logic [4:0] next_elapsed;

    assign seen = enable_sync[1] & bias_sync[1];
    // stops at 31, past the largest count, so that MUTE and READY hold while EN stays high
    assign next_elapsed = elapsed == 5'd31 ? elapsed : elapsed + 5'd1;

    // EN low clears every flop at once, and its rising edge leaves through the synchroniser
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            enable_sync <= 2'b00;
            bias_sync <= 2'b00;
            elapsed <= 5'd0;
            MUTE <= 1'b1;
            READY <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};
            bias_sync <= {bias_sync[0], BIAS_OK};

            if (!seen) begin
                elapsed <= 5'd0;
                MUTE <= 1'b1;
                READY <= 1'b0;
            end else begin
                elapsed <= next_elapsed;
                MUTE <= next_elapsed < {1'b0, COUNT} + 5'd1;
                READY <= next_elapsed >= {1'b0, COUNT} + 5'd2;
            end
        end
    end

endmodule
