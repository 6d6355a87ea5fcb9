`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 25.0;

    logic       clock = 1'b0;
    logic       enable;
    logic       bias_ok;
    logic [3:0] count;
    wire        mute;
    wire        ready;

    int  unknowns = 0;
    int  samples = 0;
    bit  cleared = 1'b0;

    wake_sequencer dut (
        .CLK(clock), .EN(enable), .BIAS_OK(bias_ok), .COUNT(count), .MUTE(mute), .READY(ready)
    );

    always #(PERIOD / 2) clock = ~clock;

    // sampled every nanosecond once enable has first fallen
    always #1 begin
        if (cleared) begin
            samples++;
            if (!(mute === 1'b0 || mute === 1'b1) || !(ready === 1'b0 || ready === 1'b1)) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("unknown at %0.1f ns: mute %b, ready %b", $realtime, mute, ready);
            end
        end
    end

    initial begin
        // power-up: every input unknown, the clock already running
        #(3.3 * PERIOD);
        enable = 1'b0;
        #1;
        cleared = 1'b1;
        repeat (4) @(posedge clock);
        count = 4'd2;
        bias_ok = 1'b0;
        #7;
        enable = 1'b1;
        #12;
        bias_ok = 1'b1;
        repeat (10) @(posedge clock);
        enable = 1'b0;
        repeat (2) @(posedge clock);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
