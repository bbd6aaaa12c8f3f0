// Gain and trim pin skew testbench
`timescale 1ns / 1ps

module gain_ctrl_skew_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  LOAD_EDGE = 4;
    localparam int  ROUNDS = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] gain = 2'd3;
    logic [2:0] trim = 3'd3;
    logic [2:0] leg_on;
    logic [2:0] trim_on;

    logic [1:0] old_gain = 2'd3;
    logic [1:0] new_gain = 2'd3;
    logic [2:0] old_trim = 3'd3;
    logic [2:0] new_trim = 3'd3;
    int         edges_since_change = 0;
    int         changes = 0;
    int         failures = 0;
    int         seed = 7;

    gain_ctrl dut (.clk(clk), .rst_n(rst_n), .gain(gain), .trim(trim), .leg_on(leg_on), .trim_on(trim_on));

    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic logic [2:0] legs_for(input logic [1:0] code);
        case (code)
            2'd3: legs_for = 3'b000;
            2'd2: legs_for = 3'b001;
            2'd1: legs_for = 3'b011;
            default: legs_for = 3'b111;
        endcase
    endfunction

    // count rising edges since the last pin change
    always @(posedge clk) edges_since_change++;

    // check each output on every change
    always @(leg_on) begin
        if (rst_n && leg_on !== legs_for(old_gain) && leg_on !== legs_for(new_gain)) begin
            failures++;
            $display("FAIL at %0t ps: leg_on=%b while changing gain %0d -> %0d", $time, leg_on, old_gain, new_gain);
        end
    end

    always @(trim_on) begin
        if (rst_n && trim_on !== old_trim && trim_on !== new_trim) begin
            failures++;
            $display("FAIL at %0t ps: trim_on=%0d while changing trim %0d -> %0d", $time, trim_on, old_trim, new_trim);
        end
    end

    // Both codes hold the old value before the fourth edge after the last pin change and
    // the new one from it, checked well after each edge so that the mapped cells' delays pass.
    always @(posedge clk) begin
        #(PERIOD_NS / 100);
        if (rst_n && edges_since_change >= 1 && edges_since_change <= LOAD_EDGE) begin
            if (edges_since_change < LOAD_EDGE
                    && (leg_on !== legs_for(old_gain) || trim_on !== old_trim)) begin
                failures++;
                $display("FAIL at %0t ps: edge %0d after the change, leg_on=%b trim_on=%0d, expected gain %0d trim %0d",
                         $time, edges_since_change, leg_on, trim_on, old_gain, old_trim);
            end
            if (edges_since_change == LOAD_EDGE
                    && (leg_on !== legs_for(new_gain) || trim_on !== new_trim)) begin
                failures++;
                $display("FAIL at %0t ps: edge %0d after the change, leg_on=%b trim_on=%0d, expected gain %0d trim %0d",
                         $time, LOAD_EDGE, leg_on, trim_on, new_gain, new_trim);
            end
        end
    end

    // Move a pin change that falls exactly on a clock edge by 1 ps, because the sampled value
    // and the edge count would then race.
    task automatic set_pin(input int index, input logic value);
        real phase;
        phase = $realtime - PERIOD_NS / 2 * $floor($realtime / (PERIOD_NS / 2));
        if (phase < 0.0005)
            #0.001;
        if (index < 2)
            gain[index] = value;
        else
            trim[index - 2] = value;
        edges_since_change = 0;
    endtask

    // Drive the five pins one at a time in a random order, spread over up to 5 ns that end
    // between 9 ns before and 5 ns after a rising edge.
    task automatic change_codes(input logic [1:0] gain_code, input logic [2:0] trim_code);
        logic [4:0] pins;
        int order [5];
        int skew_ps, lead_ps, pick, spare;

        pins = {trim_code, gain_code};
        for (int index = 0; index < 5; index++)
            order[index] = index;
        for (int index = 4; index > 0; index--) begin
            pick = $urandom(seed) % (index + 1);
            seed++;
            spare = order[index];
            order[index] = order[pick];
            order[pick] = spare;
        end
        skew_ps = $urandom % 5000;
        lead_ps = $urandom % 6000;

        @(negedge clk);
        #(PERIOD_NS / 2 - 3.0 - lead_ps / 1000.0);
        new_gain = gain_code;
        new_trim = trim_code;
        for (int index = 0; index < 5; index++) begin
            if (index > 0)
                #(($urandom % (skew_ps / 4 + 1)) / 1000.0);
            if (order[index] < 2 ? gain[order[index]] !== pins[order[index]]
                                 : trim[order[index] - 2] !== pins[order[index]])
                set_pin(order[index], pins[order[index]]);
        end
    endtask

    task automatic settle_check();
        repeat (LOAD_EDGE + 1) @(posedge clk);
        #1;
        if (leg_on !== legs_for(new_gain) || trim_on !== new_trim) begin
            failures++;
            $display("FAIL: gain %0d trim %0d did not settle, leg_on=%b trim_on=%0d", new_gain, new_trim, leg_on,
                     trim_on);
        end
        old_gain = new_gain;
        old_trim = new_trim;
    endtask

    initial begin
        logic [2:0] from_trim, to_trim;

        $display("gain_ctrl skew test: every pair of gain codes with a new trim code, 5 ns skew around clk");
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // A pair with the same gain code changes the trim pins alone.
        for (int round = 0; round < ROUNDS; round++) begin
            for (int from = 0; from < 4; from++) begin
                for (int to = 0; to < 4; to++) begin
                    from_trim = $urandom % 8;
                    to_trim = from_trim + 1 + $urandom % 7;
                    change_codes(from[1:0], from_trim);
                    settle_check();
                    change_codes(to[1:0], to_trim);
                    settle_check();
                    changes++;
                end
            end
        end

        $display("%0d code changes, %0d failures", changes, failures);
        if (failures == 0) $display("PASS");
        else $display("FAIL");
        $finish;
    end

endmodule
