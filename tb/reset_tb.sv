// gain_ctrl reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  HELD_EDGES = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [1:0] gain = 2'bxx;
    logic [2:0] trim = 3'bxxx;
    logic [2:0] leg_on;
    logic [2:0] trim_on;

    int unknown_outputs = 0;

    gain_ctrl dut (.clk(clk), .rst_n(rst_n), .gain(gain), .trim(trim), .leg_on(leg_on), .trim_on(trim_on));

    // count unknown output bits
    task automatic check_outputs(input string when);
        int unknown = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if ($isunknown(leg_on[bit_index]))
                unknown++;
            if ($isunknown(trim_on[bit_index]))
                unknown++;
        end
        unknown_outputs += unknown;
        $display("reset_tb: %s, leg_on reads %b, trim_on %b, %0d unknown bits", when, leg_on, trim_on, unknown);
    endtask

    initial begin
        $display("reset_tb: gain and trim pins unknown, rst_n asserted at 1 ns");

        // Assert reset by an edge, as at power-up, because a variable that starts at 0 gives
        // the RTL's negedge rst_n no event.
        #1 rst_n = 1'b0;

        // The reset is asynchronous, so both outputs must be known before clk ever rises.
        #(PERIOD_NS / 10);
        check_outputs("before the first clock edge");

        // run the clock with reset held
        repeat (HELD_EDGES) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 10);
            check_outputs("after a rising edge in reset");
            #(PERIOD_NS / 2 - PERIOD_NS / 10) clk = 1'b0;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
