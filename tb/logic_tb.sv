// Gain-control bench around pga_model
`timescale 1ns / 1ps

module logic_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real CLOCK_HALF_NS = 500.0;
    localparam real TONE_HZ = 100.0e3;
    localparam real TONE_V = 0.020;
    localparam real SAMPLE_NS = 10.0;
    localparam int  SAMPLES_PER_PERIOD = 1000;
    localparam int  MEASURE_PERIODS = 4;
    localparam real SETTLE_NS = 10000.0;
    localparam real STARTUP_NS = 100000.0;
    localparam real GAIN_TOLERANCE_DB = 0.5;
    localparam int  LOAD_EDGE = 4;
    localparam int  ROUNDS = 4;
    localparam int  SEED = 2741;

    // Every ordered pair of gain codes once, starting and ending at the reset code 3, each
    // with a new trim code that also ends at the reset code.
    localparam int  WALK_LENGTH = 12;
    localparam logic [1:0] WALK [WALK_LENGTH] = '{2'd2, 2'd1, 2'd0, 2'd3, 2'd1, 2'd2, 2'd0, 2'd1, 2'd3,
                                                  2'd0, 2'd2, 2'd3};
    localparam logic [2:0] TRIM_WALK [WALK_LENGTH] = '{3'd7, 3'd0, 3'd5, 3'd2, 3'd6, 3'd1, 3'd4, 3'd7, 3'd0,
                                                       3'd6, 3'd1, 3'd3};
    localparam int  PINS = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] gain = 2'd3;
    logic [2:0] trim = 3'd3;
    real        inp = 0.0;
    real        out;
    real        vcm;

    pga_model dut (.clk, .rst_n, .gain, .trim, .inp, .out, .vcm);

    // expected codes while a change is under way
    logic [1:0] old_code = 2'd3;
    logic [1:0] new_code = 2'd3;
    logic [2:0] old_trim = 3'd3;
    logic [2:0] new_trim = 3'd3;
    bit         changing = 1'b0;
    bit         loaded = 1'b0;
    int         edges_since_change = 0;
    int         changes = 0;
    int         straddles = 0;
    int         failures = 0;

    // lock-in state
    int  samples_left = 0;
    real sum_in_sin, sum_in_cos, sum_out_sin, sum_out_cos;

    always #(CLOCK_HALF_NS) clk = ~clk;

    function automatic logic [2:0] legs_for(input logic [1:0] code);
        case (code)
            2'd3: return 3'b000;
            2'd2: return 3'b001;
            2'd1: return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    function automatic real nominal_db(input logic [1:0] code);
        return 6.0 * code;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("logic_tb: FAIL at %0.3f ns, %s", $realtime, message);
    endtask

    // Drive the tone and sample the output halfway between the model's 10 ns steps.
    initial begin
        #(SAMPLE_NS / 2);
        forever begin
            real phase;
            phase = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
            if (samples_left > 0) begin
                sum_in_sin += inp * $sin(phase);
                sum_in_cos += inp * $cos(phase);
                sum_out_sin += out * $sin(phase);
                sum_out_cos += out * $cos(phase);
                samples_left--;
            end
            inp = TONE_V * $sin(phase);
            #(SAMPLE_NS);
        end
    end

    // count rising edges since the last pin change
    always @(posedge clk) edges_since_change++;

    // Set one pin (gain 0 and 1, then trim 0 to 2), restarting the count if it changes.
    task automatic set_pin(input int index, input logic value);
        if (index < 2 && gain[index] != value) begin
            gain[index] = value;
            edges_since_change = 0;
        end
        if (index >= 2 && trim[index - 2] != value) begin
            trim[index - 2] = value;
            edges_since_change = 0;
        end
    endtask

    // leg_on and trim_on show only the old or the new code
    always @(dut.leg_on) begin
        if (rst_n && dut.leg_on != legs_for(old_code) && dut.leg_on != legs_for(new_code))
            fail($sformatf("leg_on shows %b while changing from code %0d to %0d", dut.leg_on, old_code, new_code));
    end

    always @(dut.trim_on) begin
        if (rst_n && dut.trim_on != old_trim && dut.trim_on != new_trim)
            fail($sformatf("trim_on shows %0d while changing from trim %0d to %0d", dut.trim_on, old_trim,
                           new_trim));
    end

    // Both new codes load together on the fourth rising edge after the last pin change, and not before.
    always @(posedge clk) begin
        #0.5;
        if (changing && !loaded) begin
            if (edges_since_change < LOAD_EDGE && new_code != old_code && dut.leg_on == legs_for(new_code))
                fail($sformatf("code %0d reached leg_on on edge %0d", new_code, edges_since_change));
            if (edges_since_change < LOAD_EDGE && new_trim != old_trim && dut.trim_on == new_trim)
                fail($sformatf("trim %0d reached trim_on on edge %0d", new_trim, edges_since_change));
            if (edges_since_change == LOAD_EDGE) begin
                if (dut.leg_on != legs_for(new_code) || dut.trim_on != new_trim)
                    fail($sformatf("code %0d trim %0d missing on edge %0d, leg_on reads %b, trim_on %0d", new_code,
                                   new_trim, LOAD_EDGE, dut.leg_on, dut.trim_on));
                loaded = 1'b1;
            end
        end
    end

    // Set the five pins one at a time in a random order, the last one the skew after the
    // first. A straddling change sets its first pin just before a rising edge and its last
    // pin just after.
    task automatic change_code(input logic [1:0] code, input logic [2:0] trim_code, input bit straddle);
        real        lead_ns, skew_ns, moment_ns [PINS], elapsed_ns;
        int         order [PINS];
        int         pick, spare;
        logic [4:0] pins;
        string      note;

        // shuffle the pins and place each within the skew
        pins = {trim_code, code};
        for (int index = 0; index < PINS; index++)
            order[index] = index;
        for (int index = PINS - 1; index > 0; index--) begin
            pick = int'($urandom % (index + 1));
            spare = order[index];
            order[index] = order[pick];
            order[pick] = spare;
        end
        skew_ns = 1.0 + ($urandom % 4000) / 1000.0;
        @(negedge clk);
        if (straddle) begin
            lead_ns = 0.5 + ($urandom % 4000) / 1000.0;
            #(CLOCK_HALF_NS - lead_ns);
            skew_ns += lead_ns;
        end else begin
            #(50.0 + ($urandom % 350000) / 1000.0);
        end
        moment_ns[0] = 0.0;
        moment_ns[PINS - 1] = skew_ns;
        for (int index = 1; index < PINS - 1; index++)
            moment_ns[index] = moment_ns[index - 1] + (skew_ns - moment_ns[index - 1]) * ($urandom % 1000) / 2000.0;

        note = $sformatf("logic_tb: code %0d to %0d, trim %0d to %0d, pin %0d first, %0.3f ns apart", old_code, code,
                         old_trim, trim_code, order[0], skew_ns);
        if (straddle)
            note = {note, ", across a rising edge"};
        $display("%s", note);

        new_code = code;
        new_trim = trim_code;
        loaded = 1'b0;
        changing = 1'b1;
        elapsed_ns = 0.0;
        for (int index = 0; index < PINS; index++) begin
            if (moment_ns[index] > elapsed_ns) begin
                #(moment_ns[index] - elapsed_ns);
                elapsed_ns = moment_ns[index];
            end
            set_pin(order[index], pins[order[index]]);
        end
    endtask

    // gain and polarity of the settled code, by lock-in over whole periods
    task automatic check_gain(input logic [1:0] code);
        real in_amplitude, out_amplitude, gain_db;

        sum_in_sin = 0.0;
        sum_in_cos = 0.0;
        sum_out_sin = 0.0;
        sum_out_cos = 0.0;
        samples_left = MEASURE_PERIODS * SAMPLES_PER_PERIOD;
        wait (samples_left == 0);

        in_amplitude = $sqrt(sum_in_sin ** 2 + sum_in_cos ** 2);
        out_amplitude = $sqrt(sum_out_sin ** 2 + sum_out_cos ** 2);
        if (!(in_amplitude > 0.0) || !(out_amplitude > 0.0)) begin
            fail($sformatf("no tone at code %0d", code));
            return;
        end
        gain_db = 20.0 * $log10(out_amplitude / in_amplitude);
        $display("logic_tb: code %0d gives %0.3f dB against %0.1f dB", code, gain_db, nominal_db(code));
        if (gain_db > nominal_db(code) + GAIN_TOLERANCE_DB || gain_db < nominal_db(code) - GAIN_TOLERANCE_DB)
            fail($sformatf("code %0d gives %0.3f dB", code, gain_db));

        // The chain inverts, so the output's in-phase part opposes the input's.
        if (sum_out_sin * sum_in_sin + sum_out_cos * sum_in_cos >= 0.0)
            fail($sformatf("code %0d does not invert", code));
    endtask

    initial begin
        void'($urandom(SEED));
        $display("logic_tb: %0d gain and trim code changes from seed %0d", ROUNDS * WALK_LENGTH, SEED);

        // reset, then let the high-pass settle on the tone
        #(3 * 2 * CLOCK_HALF_NS + 100.0);
        rst_n = 1'b1;
        #(STARTUP_NS);
        check_gain(2'd3);

        // walk every pair, away from the clock edge and across it
        for (int round = 0; round < ROUNDS; round++) begin
            for (int step = 0; step < WALK_LENGTH; step++) begin
                bit straddle;
                straddle = round >= ROUNDS / 2;
                change_code(WALK[step], TRIM_WALK[step], straddle);
                repeat (LOAD_EDGE + 1) @(posedge clk);
                #2;
                if (!loaded)
                    fail($sformatf("no check of code %0d on edge %0d", new_code, LOAD_EDGE));
                #(SETTLE_NS);
                check_gain(new_code);
                changing = 1'b0;
                old_code = new_code;
                old_trim = new_trim;
                changes++;
                if (straddle)
                    straddles++;
            end
        end

        $display("logic_tb: %0d code changes, %0d of them across a clock edge", changes, straddles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
