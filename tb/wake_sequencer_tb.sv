`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam real PERIOD = 25.0;
    localparam real SETTLE = 2.0;
    // an input that moves this close to a clock edge may be taken at that edge or the next
    localparam real APERTURE = 1.0;
    localparam int BRANCHES = 4;

    logic       clock = 1'b0;
    logic       enable = 1'b0;
    logic       bias_ok = 1'b0;
    logic [3:0] count = 4'd0;
    wire        mute;
    wire        ready;

    wake_sequencer dut (
        .CLK(clock), .EN(enable), .BIAS_OK(bias_ok), .COUNT(count), .MUTE(mute), .READY(ready)
    );

    always #(PERIOD / 2) clock = ~clock;

    // reference model: the history of what the synchronisers have taken, one copy for each
    // way an input near an edge may have been taken
    int  enable_history [BRANCHES];
    int  bias_history [BRANCHES];
    int  run [BRANCHES];
    bit  alive [BRANCHES];

    int  failures = 0;
    int  checks = 0;
    real enable_rise = 0.0;
    real enable_change = -1.0e9;
    real bias_change = -1.0e9;
    bit  ready_seen = 1'b0;
    real ready_time = 0.0;
    string scenario = "";

    function automatic bit expected_mute(int branch);
        return run[branch] < count + 1;
    endfunction

    function automatic bit expected_ready(int branch);
        return run[branch] >= count + 2;
    endfunction

    task automatic clear_model();
        for (int branch = 0; branch < BRANCHES; branch++) begin
            enable_history[branch] = 0;
            bias_history[branch] = 0;
            run[branch] = 0;
            alive[branch] = branch == 0;
        end
    endtask

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("fail at %0.3f ns, %s: %s (mute %b, ready %b)", $realtime, scenario, what, mute, ready);
    endtask

    // one clock edge of every live branch, forking where an input sat inside the aperture
    task automatic step_model(bit enable_now, bit bias_now);
        bit enable_unsure;
        bit bias_unsure;
        int next_enable [BRANCHES];
        int next_bias [BRANCHES];
        int next_run [BRANCHES];
        bit next_alive [BRANCHES];
        int slot;

        enable_unsure = ($realtime - enable_change) < APERTURE;
        bias_unsure = ($realtime - bias_change) < APERTURE;
        slot = 0;
        for (int branch = 0; branch < BRANCHES; branch++)
            next_alive[branch] = 1'b0;

        for (int branch = 0; branch < BRANCHES; branch++) begin
            if (!alive[branch])
                continue;
            for (int enable_way = 0; enable_way < 2; enable_way++) begin
                for (int bias_way = 0; bias_way < 2; bias_way++) begin
                    bit enable_taken;
                    bit bias_taken;
                    bit seen;
                    if (enable_way == 1 && !enable_unsure)
                        continue;
                    if (bias_way == 1 && !bias_unsure)
                        continue;
                    enable_taken = enable_way ? !enable_now : enable_now;
                    bias_taken = bias_way ? !bias_now : bias_now;
                    if (slot == BRANCHES)
                        $fatal(1, "model needs more than %0d branches", BRANCHES);

                    // both synchronised copies were high before this edge
                    seen = enable_history[branch] >= 2 && bias_history[branch] / 2 % 2 == 1;
                    next_run[slot] = seen ? run[branch] + 1 : 0;
                    next_enable[slot] = enable_taken ? (enable_history[branch] >= 2 ? 2 : enable_history[branch] + 1) : 0;
                    next_bias[slot] = (bias_history[branch] * 2 + bias_taken) % 4;
                    next_alive[slot] = 1'b1;
                    slot++;
                end
            end
        end

        for (int branch = 0; branch < BRANCHES; branch++) begin
            alive[branch] = next_alive[branch];
            enable_history[branch] = next_enable[branch];
            bias_history[branch] = next_bias[branch];
            run[branch] = next_run[branch];
        end
    endtask

    // keep the branches that agree with the outputs; none left is a failure
    task automatic check_outputs();
        bit any;
        checks++;
        if (!(mute === 1'b0 || mute === 1'b1) || !(ready === 1'b0 || ready === 1'b1)) begin
            fail("unknown output");
            return;
        end
        any = 1'b0;
        for (int branch = 0; branch < BRANCHES; branch++)
            if (alive[branch] && expected_mute(branch) == mute && expected_ready(branch) == ready)
                any = 1'b1;
        if (!any) begin
            fail("outputs match no reading of the inputs");
            return;
        end
        for (int branch = 0; branch < BRANCHES; branch++)
            if (alive[branch] && (expected_mute(branch) != mute || expected_ready(branch) != ready))
                alive[branch] = 1'b0;
    endtask

    always @(posedge clock) begin
        if (enable === 1'b1)
            step_model(enable, bias_ok);
        #(SETTLE);
        if (enable === 1'b1) begin
            check_outputs();
            if (ready && !ready_seen) begin
                ready_seen = 1'b1;
                ready_time = $realtime;
                if (ready_time - enable_rise < 50.0)
                    fail($sformatf("ready %0.3f ns after enable, at least 50 ns", ready_time - enable_rise));
            end
        end
    end

    // enable low clears at once
    always @(negedge enable) begin
        clear_model();
        #(SETTLE / 2);
        checks++;
        if (mute !== 1'b1 || ready !== 1'b0)
            fail("enable low does not clear");
    end

    task automatic set_enable(bit value);
        enable = value;
        enable_change = $realtime;
        if (value) begin
            enable_rise = $realtime;
            ready_seen = 1'b0;
        end
    endtask

    task automatic set_bias(bit value);
        bias_ok = value;
        bias_change = $realtime;
    endtask

    task automatic wait_to_phase(real phase);
        @(posedge clock);
        #(phase * PERIOD);
    endtask

    task automatic power_down();
        set_enable(1'b0);
        set_bias(1'b0);
        repeat (3) @(posedge clock);
        #(PERIOD / 3);
    endtask

    // bias delay below zero means bias_ok already high before enable, and a huge one never
    task automatic wake(real phase, real bias_delay, int cycles);
        power_down();
        if (bias_delay < 0)
            set_bias(1'b1);
        wait_to_phase(phase);
        set_enable(1'b1);
        if (bias_delay >= 0 && bias_delay < 1.0e6) begin
            #(bias_delay);
            set_bias(1'b1);
        end
        repeat (cycles) @(posedge clock);
        #(PERIOD / 2);
    endtask

    task automatic expect_ready(bit value);
        checks++;
        if (ready !== value)
            fail($sformatf("ready %b at the end, %b expected", ready, value));
    endtask

    real bias_delays [8] = '{-1.0, 0.5, 9.0, 21.0, 24.4, 25.6, 37.5, 2.0e6};

    initial begin
        clear_model();

        // every phase of enable, every count, bias early, late and never
        for (int phase = 0; phase < 10; phase++) begin
            for (int value = 0; value < 16; value++) begin
                count = value;
                foreach (bias_delays[index]) begin
                    scenario = $sformatf("phase %0d/10, count %0d, bias delay %0.1f ns", phase, value, bias_delays[index]);
                    wake(phase / 10.0, bias_delays[index], value + 8);
                    expect_ready(bias_delays[index] < 1.0e6);
                end
            end
        end

        // enable dropped in the middle of the count, then raised again
        for (int value = 0; value < 16; value++) begin
            count = value;
            for (int cut = 1; cut <= value + 3; cut++) begin
                scenario = $sformatf("count %0d, enable dropped after %0d cycles", value, cut);
                power_down();
                set_bias(1'b1);
                wait_to_phase(0.3);
                set_enable(1'b1);
                repeat (cut) @(posedge clock);
                #(PERIOD * 0.45);
                set_enable(1'b0);
                #(PERIOD * 0.2);
                set_enable(1'b1);
                repeat (value + 8) @(posedge clock);
                #(PERIOD / 2);
                expect_ready(1'b1);
            end
        end

        // bias lost after ready, and found again
        for (int value = 0; value < 16; value += 5) begin
            count = value;
            scenario = $sformatf("count %0d, bias_ok lost after ready", value);
            wake(0.5, 9.0, value + 8);
            set_bias(1'b0);
            repeat (3) @(posedge clock);
            #(PERIOD / 2);
            expect_ready(1'b0);
            set_bias(1'b1);
            repeat (value + 6) @(posedge clock);
            #(PERIOD / 2);
            expect_ready(1'b1);
        end

        // enable held for 5 us after ready, far past the 5-bit count's range
        for (int value = 0; value < 16; value += 5) begin
            count = value;
            scenario = $sformatf("count %0d, enable held 5 us after ready", value);
            wake(0.12, 30.0, value + 8);
            expect_ready(1'b1);
            #5000;
            expect_ready(1'b1);
        end

        // slow supply ramp: bias_ok stays low for microseconds
        count = 0;
        scenario = "bias_ok low for 5 us";
        power_down();
        wait_to_phase(0.7);
        set_enable(1'b1);
        #5000;
        expect_ready(1'b0);
        set_bias(1'b1);
        repeat (6) @(posedge clock);
        #(PERIOD / 2);
        expect_ready(1'b1);

        power_down();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
