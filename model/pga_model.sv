// knitpga real-number model

`timescale 1ns / 1ps

module pga_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    input  logic [2:0] trim,
    input  real        inp,
    output real        out,
    output real        vcm
);

    localparam int  STEP_NS = 10;
    localparam real STEP_S = STEP_NS * 1.0e-9;
    localparam real PI = 3.14159265358979323846;
    localparam int  PARAMETER_COUNT = 21;
    localparam int  REQUIRED_COUNT = 16;
    localparam int  TRIM_CODES = 8;

    logic [2:0] leg_on;
    logic [2:0] trim_on;

    gain_ctrl u_gain_ctrl (.clk, .rst_n, .gain, .trim, .leg_on, .trim_on);

    // chain parameters, ideal unless +pga_params names a file
    real gain_code [4];
    real f_pole_code_hz [4];
    real f_highpass_hz, f_pair_hz, q_pair;
    real noise_v_per_rthz, offset_v, vcm_v, clip_low_v, clip_high_v;
    real trim_share_code [4];
    real trim_share_pair;

    // section coefficients and states
    real highpass_b0, highpass_b1, highpass_a1;
    real pole_b0 [TRIM_CODES][4];
    real pole_b1 [TRIM_CODES][4];
    real pole_a1 [TRIM_CODES][4];
    real pair_b0 [TRIM_CODES];
    real pair_b1 [TRIM_CODES];
    real pair_b2 [TRIM_CODES];
    real pair_a1 [TRIM_CODES];
    real pair_a2 [TRIM_CODES];
    real highpass_x1, highpass_y1;
    real pole_x1, pole_y1;
    real pair_x1, pair_x2, pair_y1, pair_y2;
    real noise_sigma;
    bit  first_step;

    longint unsigned noise_state;

    task automatic set_ideal();
        gain_code[0] = 1.0;
        gain_code[1] = 10.0 ** (6.0 / 20.0);
        gain_code[2] = 10.0 ** (12.0 / 20.0);
        gain_code[3] = 10.0 ** (18.0 / 20.0);
        f_highpass_hz = 18.0e3;
        for (int code = 0; code < 4; code++) begin
            f_pole_code_hz[code] = 470.0e3;
            trim_share_code[code] = 1.0;
        end
        f_pair_hz = 470.0e3;
        trim_share_pair = 1.0;
        q_pair = 1.0;
        noise_v_per_rthz = 0.0;
        offset_v = 0.0;
        vcm_v = 0.65;
        clip_low_v = 0.0;
        clip_high_v = 1.8;
    endtask

    task automatic set_parameter(input string name, input real value);
        case (name)
            "gain_code0": gain_code[0] = value;
            "gain_code1": gain_code[1] = value;
            "gain_code2": gain_code[2] = value;
            "gain_code3": gain_code[3] = value;
            "f_highpass_hz": f_highpass_hz = value;
            "f_pole_code0_hz": f_pole_code_hz[0] = value;
            "f_pole_code1_hz": f_pole_code_hz[1] = value;
            "f_pole_code2_hz": f_pole_code_hz[2] = value;
            "f_pole_code3_hz": f_pole_code_hz[3] = value;
            "f_pair_hz": f_pair_hz = value;
            "q_pair": q_pair = value;
            "noise_v_per_rthz": noise_v_per_rthz = value;
            "offset_v": offset_v = value;
            "vcm_v": vcm_v = value;
            "clip_low_v": clip_low_v = value;
            "clip_high_v": clip_high_v = value;
            "trim_share_code0": trim_share_code[0] = value;
            "trim_share_code1": trim_share_code[1] = value;
            "trim_share_code2": trim_share_code[2] = value;
            "trim_share_code3": trim_share_code[3] = value;
            "trim_share_pair": trim_share_pair = value;
            default: $fatal(1, "pga_model: unknown parameter %s", name);
        endcase
    endtask

    // Split the line by hand, because $sscanf under Verilator gives -1 once the line runs out
    // and so cannot tell a missing or extra field from a good one.
    function automatic int split_line(input string line, output string fields [$]);
        string field = "";
        fields.delete();
        for (int index = 0; index < line.len(); index++) begin
            if (line[index] inside {" ", "\t", "\n", "\r"}) begin
                if (field.len() > 0)
                    fields.push_back(field);
                field = "";
            end else begin
                field = {field, string'(line[index])};
            end
        end
        if (field.len() > 0)
            fields.push_back(field);
        return fields.size();
    endfunction

    function automatic bit is_number(input string text, output real value);
        for (int index = 0; index < text.len(); index++)
            if (!(text[index] inside {["0":"9"], "+", "-", ".", "e", "E"}))
                return 1'b0;
        return $sscanf(text, "%f", value) == 1;
    endfunction

    function automatic bit is_trim_share(input string name);
        return name inside {"trim_share_code0", "trim_share_code1", "trim_share_code2", "trim_share_code3",
                            "trim_share_pair"};
    endfunction

    // Blank lines and lines starting with # are skipped. A file without the trim shares, as
    // written before the trim, keeps the ideal shares of 1.
    task automatic read_parameters(input string path);
        int    file;
        int    line_number = 0;
        string line;
        string fields [$];
        real   value;
        bit    seen [string];
        int    shares = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pga_model: cannot open parameter file %s", path);

        while ($fgets(line, file) != 0) begin
            line_number++;
            if (split_line(line, fields) == 0 || fields[0][0] == "#")
                continue;
            if (fields.size() != 2 || !is_number(fields[1], value))
                $fatal(1, "pga_model: %s line %0d is not 'name value'", path, line_number);
            if (seen.exists(fields[0]))
                $fatal(1, "pga_model: %s sets %s twice", path, fields[0]);
            seen[fields[0]] = 1'b1;
            if (is_trim_share(fields[0]))
                shares++;
            set_parameter(fields[0], value);
        end
        $fclose(file);

        if (seen.num() - shares != REQUIRED_COUNT)
            $fatal(1, "pga_model: %s sets %0d of the %0d required parameters", path, seen.num() - shares,
                   REQUIRED_COUNT);
        if (shares != 0 && shares != PARAMETER_COUNT - REQUIRED_COUNT)
            $fatal(1, "pga_model: %s sets %0d of the %0d trim shares", path, shares, PARAMETER_COUNT - REQUIRED_COUNT);
    endtask

    // capacitance of a trim code against the reset code's
    function automatic real trim_factor(input int code);
        return 0.7 + 0.1 * code;
    endfunction

    // A pole's time constant is a fixed part plus the share that scales with the trim factor.
    function automatic real trimmed(input real frequency_hz, input real share, input int code);
        return frequency_hz / (1.0 - share + share * trim_factor(code));
    endfunction

    task automatic check_parameters();
        for (int code = 0; code < 4; code++) begin
            if (!(gain_code[code] > 0.0))
                $fatal(1, "pga_model: gain of code %0d must be positive", code);
            if (!(trim_share_code[code] >= 0.0 && trim_share_code[code] < 1.0 / 0.3))
                $fatal(1, "pga_model: trim share of code %0d must leave every time constant positive", code);
            for (int trim_code = 0; trim_code < TRIM_CODES; trim_code++)
                if (!(f_pole_code_hz[code] > 0.0
                        && trimmed(f_pole_code_hz[code], trim_share_code[code], trim_code) < 0.1 / STEP_S))
                    $fatal(1, "pga_model: pole of code %0d must lie between 0 and a tenth of the step rate", code);
        end
        if (!(trim_share_pair >= 0.0 && trim_share_pair < 1.0 / 0.3))
            $fatal(1, "pga_model: trim share of the pair must leave its time constant positive");
        if (!(f_highpass_hz > 0.0 && f_pair_hz > 0.0 && q_pair > 0.0))
            $fatal(1, "pga_model: corner frequencies and Q must be positive");
        if (f_highpass_hz >= 0.1 / STEP_S || trimmed(f_pair_hz, trim_share_pair, 0) >= 0.1 / STEP_S)
            $fatal(1, "pga_model: a corner lies above a tenth of the %0d ns step rate", STEP_NS);
        if (noise_v_per_rthz < 0.0)
            $fatal(1, "pga_model: noise density must not be negative");
        if (!(clip_low_v < vcm_v && vcm_v < clip_high_v))
            $fatal(1, "pga_model: vcm must lie between the clip levels");
    endtask

    // bilinear constant, prewarped to the section's corner
    function automatic real prewarp(input real frequency_hz);
        return 2.0 * PI * frequency_hz / $tan(PI * frequency_hz * STEP_S);
    endfunction

    task automatic compute_coefficients();
        real k, w, a0, f;

        // map the high-pass s/(s + wL)
        w = 2.0 * PI * f_highpass_hz;
        k = prewarp(f_highpass_hz);
        a0 = k + w;
        highpass_b0 = k / a0;
        highpass_b1 = -k / a0;
        highpass_a1 = (w - k) / a0;

        for (int trim_code = 0; trim_code < TRIM_CODES; trim_code++) begin
            // map each code's real pole wc/(s + wc)
            for (int code = 0; code < 4; code++) begin
                f = trimmed(f_pole_code_hz[code], trim_share_code[code], trim_code);
                w = 2.0 * PI * f;
                k = prewarp(f);
                a0 = k + w;
                pole_b0[trim_code][code] = w / a0;
                pole_b1[trim_code][code] = w / a0;
                pole_a1[trim_code][code] = (w - k) / a0;
            end

            // map the pair w0^2/(s^2 + s w0/Q + w0^2), Q held
            f = trimmed(f_pair_hz, trim_share_pair, trim_code);
            w = 2.0 * PI * f;
            k = prewarp(f);
            a0 = k * k + k * w / q_pair + w * w;
            pair_b0[trim_code] = w * w / a0;
            pair_b1[trim_code] = 2.0 * w * w / a0;
            pair_b2[trim_code] = w * w / a0;
            pair_a1[trim_code] = 2.0 * (w * w - k * k) / a0;
            pair_a2[trim_code] = (k * k - k * w / q_pair + w * w) / a0;
        end

        // spread the density over the step's Nyquist band
        noise_sigma = noise_v_per_rthz / $sqrt(2.0 * STEP_S);
    endtask

    // Gaussian sample from xorshift64* and Box-Muller
    function automatic real uniform_open();
        longint unsigned word;
        noise_state ^= noise_state >> 12;
        noise_state ^= noise_state << 25;
        noise_state ^= noise_state >> 27;
        word = noise_state * 64'd2685821657736338717;
        return ($itor(word >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform_open()));
        angle = 2.0 * PI * uniform_open();
        return radius * $cos(angle);
    endfunction

    // code selected by the leg enables
    function automatic logic [1:0] legs_code(input logic [2:0] legs);
        case (legs)
            3'b001: return 2'd2;
            3'b011: return 2'd1;
            3'b111: return 2'd0;
            default: return 2'd3;
        endcase
    endfunction

    // Stage 1 gain from the leg enables. A pattern that gain_ctrl never drives takes the
    // conductance ratio of its legs against code 3.
    function automatic real stage1_gain(input logic [2:0] legs);
        if (legs inside {3'b000, 3'b001, 3'b011, 3'b111})
            return gain_code[legs_code(legs)];
        return gain_code[3] / (1.0 + legs[0] + 2.0 * legs[1] + 4.0 * legs[2]);
    endfunction

    function automatic real clip(input real level);
        if (level < clip_low_v)
            return clip_low_v;
        if (level > clip_high_v)
            return clip_high_v;
        return level;
    endfunction

    initial begin
        string path;
        int    seed;

        set_ideal();
        first_step = 1'b1;
        noise_state = 64'd1;
        if ($value$plusargs("pga_params=%s", path))
            read_parameters(path);
        check_parameters();
        compute_coefficients();

        // Mix the seed with a dense constant, because xorshift starts slowly from a sparse state.
        if ($value$plusargs("pga_seed=%d", seed))
            noise_state = 64'(unsigned'(seed)) ^ 64'h9e3779b97f4a7c15;
        if (noise_state == 0)
            noise_state = 64'd1;

        vcm = vcm_v;
        out = vcm_v + offset_v;
    end

    always begin
        real source, highpass, drive, stage1, follower;
        logic [1:0] code;
        logic [2:0] trim_code;

        #(STEP_NS);

        // add input-referred noise
        source = inp;
        if (noise_sigma > 0.0)
            source += noise_sigma * gaussian();

        // start the high-pass settled at the first input level
        if (first_step) begin
            highpass_x1 = source;
            highpass_y1 = 0.0;
            first_step = 1'b0;
        end

        // run the high-pass
        highpass = highpass_b0 * source + highpass_b1 * highpass_x1 - highpass_a1 * highpass_y1;
        highpass_x1 = source;
        highpass_y1 = highpass;

        // apply stage 1 gain, pole and clipping
        code = legs_code(leg_on);
        trim_code = trim_on;
        drive = -stage1_gain(leg_on) * highpass;
        stage1 = pole_b0[trim_code][code] * drive + pole_b1[trim_code][code] * pole_x1
                 - pole_a1[trim_code][code] * pole_y1;
        stage1 = clip(vcm_v + stage1) - vcm_v;
        pole_x1 = drive;
        pole_y1 = stage1;

        // run the Sallen-Key pair
        follower = pair_b0[trim_code] * stage1 + pair_b1[trim_code] * pair_x1 + pair_b2[trim_code] * pair_x2
                   - pair_a1[trim_code] * pair_y1 - pair_a2[trim_code] * pair_y2;
        pair_x2 = pair_x1;
        pair_x1 = stage1;
        pair_y2 = pair_y1;
        pair_y1 = follower;

        out = vcm_v + offset_v + follower;
    end

endmodule
