// Stimulus-file testbench for pga_model

`timescale 1ns / 1ps

module wave_tb;

    localparam real CLOCK_HALF_NS = 500.0;
    localparam real RESET_RELEASE_NS = 2000.0;

    logic       clk;
    logic       rst_n;
    logic [1:0] gain;
    logic [2:0] trim;
    real        inp;
    real        out;
    real        vcm;

    pga_model dut (.clk, .rst_n, .gain, .trim, .inp, .out, .vcm);

    initial begin
        clk = 1'b0;
        forever #(CLOCK_HALF_NS) clk = ~clk;
    end

    initial begin
        rst_n = 1'b0;
        #(RESET_RELEASE_NS) rst_n = 1'b1;
    end

    // The trim code is static, from +trim=N, and the reset code 3 without it.
    initial begin
        int trim_code;
        trim = 3'd3;
        if ($value$plusargs("trim=%d", trim_code)) begin
            if (trim_code < 0 || trim_code > 7)
                $fatal(1, "wave_tb: +trim=%0d is not a code from 0 to 7", trim_code);
            trim = 3'(trim_code);
        end
    end

    // Each stimulus line is 'time_ns code inp', with the time rising from above zero. The
    // response gets 'time_ns inp out' at each of those times before the new values apply.
    initial begin
        string stimulus_path;
        string response_path;
        string line;
        int    stimulus;
        int    response;
        int    fields;
        int    code;
        int    line_number;
        int    rows;
        real   time_ns;
        real   value;

        line_number = 0;
        rows = 0;
        gain = 2'd3;
        inp = 0.0;
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
            $fatal(1, "wave_tb: give +stimulus=FILE and +response=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "wave_tb: cannot open %s", stimulus_path);
        response = $fopen(response_path, "w");
        if (response == 0)
            $fatal(1, "wave_tb: cannot write %s", response_path);

        while ($fgets(line, stimulus) != 0) begin
            line_number++;
            fields = $sscanf(line, "%f %d %f", time_ns, code, value);
            if (fields != 3 || time_ns <= $realtime || code < 0 || code > 3)
                $fatal(1, "wave_tb: %s line %0d is not a later 'time_ns code inp'", stimulus_path, line_number);
            #(time_ns - $realtime);
            $fwrite(response, "%.3f %.9e %.9e\n", $realtime, inp, out);
            gain = 2'(code);
            inp = value;
            rows++;
        end
        $fclose(stimulus);
        $fclose(response);

        if (rows == 0)
            $fatal(1, "wave_tb: %s holds no stimulus", stimulus_path);
        $display("wave_tb: %0d steps, vcm %.4f V", rows, vcm);
        $finish;
    end

endmodule
