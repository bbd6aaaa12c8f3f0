// gain_ctrl reset release test
`timescale 1ns / 1ps

module reset_release_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  LOAD_EDGE = 4;
    localparam int  WATCHED_EDGES = 6;
    localparam logic [2:0] RESET_LEGS = 3'b000;
    localparam logic [2:0] RESET_TRIM = 3'd3;

    // Pin codes held through reset and its release, the reset codes first. They are packed
    // vectors, because Icarus has no unpacked array parameters.
    localparam int  CASES = 6;
    localparam logic [2 * CASES - 1:0] CASE_GAIN = {2'd0, 2'd1, 2'd2, 2'd0, 2'd3, 2'd3};
    localparam logic [3 * CASES - 1:0] CASE_TRIM = {3'd4, 3'd6, 3'd7, 3'd3, 3'd0, 3'd3};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] gain = 2'd3;
    logic [2:0] trim = 3'd3;
    logic [2:0] leg_on;
    logic [2:0] trim_on;

    int failures = 0;
    int checks = 0;

    gain_ctrl dut (.clk(clk), .rst_n(rst_n), .gain(gain), .trim(trim), .leg_on(leg_on), .trim_on(trim_on));

    function automatic logic [2:0] legs_for(input logic [1:0] code);
        case (code)
            2'd3: legs_for = 3'b000;
            2'd2: legs_for = 3'b001;
            2'd1: legs_for = 3'b011;
            default: legs_for = 3'b111;
        endcase
    endfunction

    task automatic clock_edge();
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    endtask

    task automatic expect_outputs(input int number, input int edge_count, input logic [2:0] legs,
                                  input logic [2:0] code);
        checks++;
        if (leg_on !== legs || trim_on !== code) begin
            failures++;
            $display("FAIL: case %0d, edge %0d after release, leg_on=%b trim_on=%b, expected %b and %b", number,
                     edge_count, leg_on, trim_on, legs, code);
        end
    endtask

    initial begin
        $display("reset_release_tb: %0d pin codes, outputs checked for %0d edges after rst_n rises", CASES,
                 WATCHED_EDGES);

        for (int number = 0; number < CASES; number++) begin
            // set the pins, then reset by an edge with the clock running
            gain = CASE_GAIN[2 * number +: 2];
            trim = CASE_TRIM[3 * number +: 3];
            #(PERIOD_NS / 4) rst_n = 1'b0;
            repeat (3) clock_edge();
            expect_outputs(number, 0, RESET_LEGS, RESET_TRIM);

            // Release away from the edges, then hold the reset codes until the fourth edge.
            #(PERIOD_NS / 4) rst_n = 1'b1;
            for (int edge_count = 1; edge_count <= WATCHED_EDGES; edge_count++) begin
                clock_edge();
                if (edge_count < LOAD_EDGE)
                    expect_outputs(number, edge_count, RESET_LEGS, RESET_TRIM);
                else
                    expect_outputs(number, edge_count, legs_for(gain), trim);
            end
            $display("reset_release_tb: gain %0d trim %0d, leg_on %b and trim_on %0d after %0d edges",
                     gain, trim, leg_on, trim_on, WATCHED_EDGES);
        end

        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        else $display("FAIL");
        $finish;
    end

endmodule
