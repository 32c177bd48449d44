`timescale 1ns / 1ps

module logic_tb #(
    parameter int CAL_LOG2 = 7,
    parameter int CAL_WAIT = 16
);

    localparam real PERIOD_NS = 40.0;
    localparam real PI = 3.141592653589793;
    localparam real VREF = 0.4;
    localparam real LSB = 2.0 * VREF / 256.0;
    localparam int FLUSH = 6;
    localparam int SAMPLES = 1 << CAL_LOG2;
    localparam int LEVEL_CYCLES = FLUSH + SAMPLES;
    // two rises of synchronous release and one that stores w1 come on top of the sequence
    localparam int CAL_CYCLES = 2 + CAL_WAIT + 4 * LEVEL_CYCLES + FLUSH + 1;
    localparam int LATENCY = 5;
    localparam int MAX_SAMPLES = 32768;
    localparam int MAX_CYCLES = 30000;
    // input noise moves a repeated calibration's weight by up to a quarter with 2^7 samples a
    // level, and by up to a back-end lsb with two
    localparam int W1_REPEAT_QUARTERS = (CAL_LOG2 >= 2) ? 1 : 4;
    // under the flops' minimum reset pulse at the slow corner (0.28 ns), and over the datasheet's
    // minimum low time of rst_n and en (2 ns)
    localparam real GLITCH_SHORT_NS = 0.2;
    localparam real GLITCH_LONG_NS = 2.5;
    localparam real SINE_AMPLITUDE = 0.891 * VREF;
    localparam real SINE_CYCLES_PER_SAMPLE = 0.0371;
    // the main row's 1.5 LSB; a two-sample calibration resolves w1 only to about one back-end lsb
    localparam real FIT_LIMIT_LSB = (CAL_LOG2 >= 2) ? 1.5 : 2.5;

    logic clk, rst_n, en;
    real vin;
    logic [6:1] dh, dl;
    logic [3:1] flash;
    logic [7:0] code;
    logic cal_done, cal_short, force_en, force_sel, force_pol;
    logic [1:0] cal_dither;

    adc_model model (
        .clk(clk), .en(en), .vin(vin),
        .cal_short(cal_short), .force_en(force_en), .force_sel(force_sel), .force_pol(force_pol),
        .cal_dither(cal_dither),
        .dh(dh), .dl(dl), .flash(flash)
    );

    adc_logic #(.CAL_LOG2(CAL_LOG2), .CAL_WAIT(CAL_WAIT)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .dh(dh), .dl(dl), .flash(flash),
        .code(code), .cal_done(cal_done), .cal_short(cal_short), .force_en(force_en),
        .force_sel(force_sel), .force_pol(force_pol), .cal_dither(cal_dither)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // cases
    localparam int CASE_CYCLES = 0;
    localparam int CASE_LEVELS = 1;
    localparam int CASE_FIRST = 2;
    localparam int CASE_WEIGHT = 3;
    localparam int CASE_DITHER = 4;
    localparam int CASE_EN_PULSE = 5;
    localparam int CASE_EN_DROP = 6;
    localparam int CASE_RESET_DROP = 7;
    localparam int CASE_OVERRANGE = 8;
    localparam int CASE_FORCED = 9;
    localparam int CASE_CORRECTION = 10;
    localparam int CASE_LINEARITY = 11;
    localparam int CASE_TRACKING = 12;
    localparam int CASE_EN_GLITCH = 13;
    localparam int CASE_RESET_GLITCH = 14;
    localparam int CASE_COUNT = 15;

    string case_names [CASE_COUNT];
    int case_checks [CASE_COUNT];
    int case_failures [CASE_COUNT];

    initial begin
        case_names[CASE_CYCLES] = "cal_cycles";
        case_names[CASE_LEVELS] = "level_codes";
        case_names[CASE_FIRST] = "first_sample";
        case_names[CASE_WEIGHT] = "stored_w1";
        case_names[CASE_DITHER] = "dither_shares";
        case_names[CASE_EN_PULSE] = "en_pulse";
        case_names[CASE_EN_DROP] = "en_drop";
        case_names[CASE_RESET_DROP] = "reset_drop";
        case_names[CASE_OVERRANGE] = "overrange";
        case_names[CASE_FORCED] = "no_forced_code";
        case_names[CASE_CORRECTION] = "correction";
        case_names[CASE_LINEARITY] = "linearity";
        case_names[CASE_TRACKING] = "tracking";
        case_names[CASE_EN_GLITCH] = "en_glitch";
        case_names[CASE_RESET_GLITCH] = "reset_glitch";
        foreach (case_checks[i]) begin
            case_checks[i] = 0;
            case_failures[i] = 0;
        end
    end

    function automatic int failures_of(input int first, input int last);
        int total;
        total = 0;
        for (int i = first; i <= last; i++) total += case_failures[i];
        return total;
    endfunction

    task automatic check(input int which, input bit ok, input string detail);
        case_checks[which]++;
        if (!ok) begin
            case_failures[which]++;
            $display("FAIL %s at %0t ns: %s", case_names[which], $time, detail);
        end
    endtask

    // input: a sine, or a ramp while one is asked for
    bit ramp_active;
    real ramp_from, ramp_to;
    int ramp_length, ramp_index, sine_index;

    initial begin
        vin = 0.0;
        ramp_active = 1'b0;
        sine_index = 0;
    end

    always @(posedge clk) begin
        #1;
        if (ramp_active) begin
            vin = ramp_from + (ramp_to - ramp_from) * ramp_index / (ramp_length - 1);
            ramp_index++;
            if (ramp_index == ramp_length) ramp_active = 1'b0;
        end else begin
            vin = SINE_AMPLITUDE * $sin(2.0 * PI * SINE_CYCLES_PER_SAMPLE * sine_index);
        end
        sine_index++;
    end

    // every sample taken by the model, recorded at its fall
    bit taken_forced [MAX_SAMPLES];
    bit taken_short [MAX_SAMPLES];
    bit taken_ramp [MAX_SAMPLES];
    int taken_level [MAX_SAMPLES];
    real taken_vin [MAX_SAMPLES];
    int backend_of [MAX_SAMPLES];
    int offset_of [MAX_SAMPLES];
    int d1_of [MAX_SAMPLES];
    int taken;

    initial begin
        taken = 0;
        foreach (backend_of[i]) begin
            backend_of[i] = -1;
            offset_of[i] = -1;
            d1_of[i] = 2;
        end
    end

    always @(negedge clk) if (en) begin
        if (taken < MAX_SAMPLES) begin
            taken_forced[taken] = force_en;
            taken_short[taken] = cal_short;
            taken_level[taken] = {force_sel, ~force_pol};
            taken_vin[taken] = vin;
            taken_ramp[taken] = ramp_active;
        end
        taken++;
    end

    // state of one calibration, from the release of en and rst_n to cal_done
    int attempt_case;
    int attempt_extra;
    int power_up_w1_q;
    int attempt_cycles;
    int attempt_summed;
    int attempt_failures;
    longint expected_sum;
    int level_low [4];
    int level_high [4];
    int offset_count [4][4];

    task automatic clear_attempt();
        attempt_cycles = 0;
        attempt_summed = 0;
        expected_sum = 0;
        attempt_failures = failures_of(CASE_CYCLES, CASE_DITHER);
        foreach (level_low[i]) begin
            level_low[i] = 1000;
            level_high[i] = -1000;
        end
        foreach (offset_count[i, j]) offset_count[i][j] = 0;
    endtask

    initial begin
        attempt_case = -1;
        attempt_extra = 0;
        power_up_w1_q = -1;
        clear_attempt();
    end

    always @(negedge en or negedge rst_n) clear_attempt();

    task automatic accumulate(input int serial, input int delta);
        int level, sign, expected;
        bit ok;
        level = attempt_summed / SAMPLES;
        if (level > 3) begin
            check(CASE_LEVELS, 1'b0, $sformatf("sample %0d summed after the last level", serial));
            return;
        end
        if (serial < 0 || serial >= MAX_SAMPLES || backend_of[serial] < 0) begin
            check(CASE_TRACKING, 1'b0, $sformatf("no model code for summed sample %0d", serial));
            attempt_summed++;
            return;
        end

        // levels in order a+, a-, b+, b-, with the plus levels subtracted
        sign = (level % 2 == 0) ? -1 : 1;
        expected = sign * backend_of[serial];
        ok = taken_forced[serial] && taken_short[serial] && taken_level[serial] == level
             && delta == expected;
        check(CASE_LEVELS, ok, $sformatf("level %0d summed %0d from sample %0d, taken %s level %0d, model code %0d",
                                         level, delta, serial, taken_forced[serial] ? "at" : "unforced",
                                         taken_level[serial], backend_of[serial]));
        if (attempt_summed % SAMPLES == 0)
            check(CASE_FIRST, ok, $sformatf("level %0d first summed %0d from sample %0d (level %0d, forced %0d), model code %0d",
                                            level, delta, serial, taken_level[serial], taken_forced[serial],
                                            backend_of[serial]));

        expected_sum += expected;
        if (backend_of[serial] < level_low[level]) level_low[level] = backend_of[serial];
        if (backend_of[serial] > level_high[level]) level_high[level] = backend_of[serial];
        if (offset_of[serial] >= 0 && offset_of[serial] <= 3) offset_count[level][offset_of[serial]]++;
        else check(CASE_DITHER, 1'b0, $sformatf("sample %0d summed with no flash offset", serial));
        attempt_summed++;
    endtask

    task automatic finish_attempt();
        real exact;
        int below, above;
        bit ok;

        check(CASE_CYCLES, attempt_cycles == CAL_CYCLES + attempt_extra,
              $sformatf("cal_done after %0d cycles, expected %0d", attempt_cycles, CAL_CYCLES + attempt_extra));
        check(CASE_LEVELS, attempt_summed == 4 * SAMPLES,
              $sformatf("%0d samples summed, expected %0d", attempt_summed, 4 * SAMPLES));

        // a sample of the wrong level must show, so no two levels may share a code
        for (int i = 0; i < 4; i++)
            for (int j = i + 1; j < 4; j++)
                check(CASE_LEVELS, level_high[i] < level_low[j] || level_high[j] < level_low[i],
                      $sformatf("levels %0d (%0d to %0d) and %0d (%0d to %0d) share codes",
                                i, level_low[i], level_high[i], j, level_low[j], level_high[j]));

        // w1 in quarters, nearest to the sum of the model's codes, either side of a tie
        exact = $itor(expected_sum) * 4.0 / (2.0 ** (CAL_LOG2 + 1));
        below = $rtoi($floor(exact));
        above = $rtoi($ceil(exact));
        if (exact - below < 0.5) ok = dut.w1_q == below;
        else if (exact - below > 0.5) ok = dut.w1_q == above;
        else ok = dut.w1_q == below || dut.w1_q == above;
        check(CASE_WEIGHT, ok, $sformatf("w1 stored %0d quarters, %.2f from the model's codes",
                                         dut.w1_q, exact));

        // equal shares of the four offsets, or of the middle two with two samples a level
        for (int level = 0; level < 4; level++) begin
            ok = 1'b1;
            for (int offset = 0; offset < 4; offset++)
                if (CAL_LOG2 >= 2) ok &= offset_count[level][offset] == SAMPLES / 4;
                else if (CAL_LOG2 == 1) ok &= offset_count[level][offset] == ((offset == 1 || offset == 2) ? 1 : 0);
            check(CASE_DITHER, ok, $sformatf("level %0d offsets %0d %0d %0d %0d", level,
                                             offset_count[level][0], offset_count[level][1],
                                             offset_count[level][2], offset_count[level][3]));
        end

        if (power_up_w1_q < 0) power_up_w1_q = dut.w1_q;
        if (attempt_case >= 0) begin
            check(attempt_case, failures_of(CASE_CYCLES, CASE_DITHER) == attempt_failures,
                  "the calibration after the drop did not complete correctly");
            check(attempt_case, dut.w1_q >= power_up_w1_q - W1_REPEAT_QUARTERS
                                && dut.w1_q <= power_up_w1_q + W1_REPEAT_QUARTERS,
                  $sformatf("w1 %.2f after the drop, %.2f after power-up", dut.w1_q / 4.0,
                            power_up_w1_q / 4.0));
        end
        $display("calibration done: w1 %.2f, exact %.2f, model w1_true %.4f, %0d cycles, levels %0d-%0d %0d-%0d %0d-%0d %0d-%0d",
                 dut.w1_q / 4.0, exact / 4.0, model.true_w1, attempt_cycles, level_low[0], level_high[0],
                 level_low[1], level_high[1], level_low[2], level_high[2], level_low[3], level_high[3]);
    endtask

    // codes flagged valid, one a rise
    real fit_vin [MAX_SAMPLES];
    real fit_code [MAX_SAMPLES];
    int code_of [MAX_SAMPLES];
    int fit_count;

    initial begin
        fit_count = 0;
        foreach (code_of[i]) code_of[i] = -1;
    end

    function automatic int rounded_product(input int weight_quarters, input int d1);
        int magnitude;
        magnitude = (weight_quarters + 2) / 4;
        return d1 * magnitude;
    endfunction

    task automatic check_code(input int serial);
        int expected;
        real value;
        if (serial < 0 || serial >= MAX_SAMPLES || backend_of[serial] < 0 || d1_of[serial] > 1) begin
            check(CASE_TRACKING, 1'b0, $sformatf("no model record for the sample of code %0d", code));
            return;
        end
        value = taken_vin[serial];

        check(CASE_FORCED, !taken_forced[serial] && !taken_short[serial],
              $sformatf("code %0d from sample %0d, taken %s", code, serial,
                        taken_forced[serial] ? "with a level forced" : "shorted"));

        expected = backend_of[serial] + rounded_product(dut.w1_q, d1_of[serial]) + 64;
        if (expected < 0 || (d1_of[serial] == -1 && backend_of[serial] == 0)) expected = 0;
        if (expected > 255 || (d1_of[serial] == 1 && backend_of[serial] == 127)) expected = 255;
        check(CASE_CORRECTION, code == expected,
              $sformatf("code %0d for b %0d, d1 %0d, w1 %.2f: expected %0d", code, backend_of[serial],
                        d1_of[serial], dut.w1_q / 4.0, expected));

        if (value > VREF + LSB || value < -VREF - LSB)
            check(CASE_OVERRANGE, code == (value > 0 ? 255 : 0),
                  $sformatf("code %0d at %.4f V", code, value));
        // a wrap shows as a jump against the ramp
        code_of[serial] = code;
        if (serial > 0 && taken_ramp[serial] && taken_ramp[serial - 1] && code_of[serial - 1] >= 0) begin
            if (value > taken_vin[serial - 1])
                check(CASE_OVERRANGE, int'(code) >= code_of[serial - 1] - 2,
                      $sformatf("code %0d after %0d on a rising ramp at %.4f V", code, code_of[serial - 1], value));
            else
                check(CASE_OVERRANGE, int'(code) <= code_of[serial - 1] + 2,
                      $sformatf("code %0d after %0d on a falling ramp at %.4f V", code, code_of[serial - 1], value));
        end

        // a weight above 64 clips the output inside full scale, which is no error of the fit
        if (value < VREF - 2 * LSB && value > -VREF + 2 * LSB && code != 8'd0 && code != 8'd255
            && fit_count < MAX_SAMPLES) begin
            fit_vin[fit_count] = value;
            fit_code[fit_count] = code;
            fit_count++;
        end
    endtask

    // straight line through the codes of one stretch, then the largest distance from it
    task automatic check_linearity(input string stretch);
        real mean_vin, mean_code, covariance, variance, slope, offset, error, worst;
        if (fit_count < 64) begin
            check(CASE_LINEARITY, 1'b0, $sformatf("%s: only %0d codes to fit", stretch, fit_count));
            fit_count = 0;
            return;
        end
        mean_vin = 0.0;
        mean_code = 0.0;
        for (int i = 0; i < fit_count; i++) begin
            mean_vin += fit_vin[i];
            mean_code += fit_code[i];
        end
        mean_vin /= fit_count;
        mean_code /= fit_count;
        covariance = 0.0;
        variance = 0.0;
        for (int i = 0; i < fit_count; i++) begin
            covariance += (fit_vin[i] - mean_vin) * (fit_code[i] - mean_code);
            variance += (fit_vin[i] - mean_vin) ** 2;
        end
        slope = covariance / variance;
        offset = mean_code - slope * mean_vin;
        worst = 0.0;
        for (int i = 0; i < fit_count; i++) begin
            error = fit_code[i] - (offset + slope * fit_vin[i]);
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        $display("%s: %0d codes, gain %.4f of ideal, peak error %.3f LSB", stretch, fit_count,
                 slope * LSB, worst);
        check(CASE_LINEARITY, worst <= FIT_LIMIT_LSB,
              $sformatf("%s: peak error %.3f LSB from the best-fit line", stretch, worst));
        fit_count = 0;
    endtask

    int cycles;

    initial cycles = 0;

    // monitor, one pass a rise. The code after a rise belongs to the sample of the fifth fall before
    // it, and the sum at a rise takes the sample one fall older, as the logic's latency is specified.
    always @(posedge clk) begin : monitor
        bit summing, done_before, pins_high;
        logic signed [23:0] sum_before;
        int now_taken;

        if (model.flash_serial >= 0 && model.flash_serial < MAX_SAMPLES) begin
            backend_of[model.flash_serial] = model.flash_backend;
            offset_of[model.flash_serial] = model.flash_offset_code;
        end
        if (model.serial[1] >= 0 && model.serial[1] < MAX_SAMPLES)
            d1_of[model.serial[1]] = int'(dh[1]) + int'(dl[1]) - 1;
        summing = dut.run && dut.state == dut.MEASURE && dut.cycle >= 16'(FLUSH);
        sum_before = dut.sum;
        done_before = cal_done;
        now_taken = taken;
        pins_high = en && rst_n;
        if (pins_high) attempt_cycles++;

        #1;
        // a step taken while a pin is low, or one cleared right after the rise, is no sample
        if (pins_high && dut.run && (summing || dut.sum != sum_before))
            accumulate(now_taken - LATENCY - 1, int'(dut.sum - sum_before));
        if (cal_done) check_code(now_taken - LATENCY);
        if (cal_done && !done_before) finish_attempt();

        cycles++;
        if (cycles > MAX_CYCLES) begin
            check(CASE_TRACKING, 1'b0, $sformatf("bench still running after %0d cycles", MAX_CYCLES));
            summary();
        end
    end

    task automatic summary();
        int checks, failures;
        checks = 0;
        failures = 0;
        for (int i = 0; i < CASE_COUNT; i++) begin
            $display("case %s: %0d checks, %0d failures", case_names[i], case_checks[i], case_failures[i]);
            checks += case_checks[i];
            failures += case_failures[i];
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // stimulus
    task automatic wait_done(input int which);
        while (!cal_done) begin
            @(posedge clk);
            #2;
            if (attempt_cycles > 2 * CAL_CYCLES) begin
                check(which, 1'b0, $sformatf("no cal_done %0d cycles after the release", attempt_cycles));
                return;
            end
        end
    endtask

    task automatic ramp(input real from, input real to, input int length);
        @(posedge clk);
        ramp_from = from;
        ramp_to = to;
        ramp_length = length;
        ramp_index = 0;
        ramp_active = 1'b1;
        while (ramp_active) @(posedge clk);
    endtask

    // a rise of the calibration in progress, counted from its release
    task automatic wait_attempt_cycle(input int target);
        while (attempt_cycles < target) @(posedge clk);
    endtask

    task automatic check_cleared(input int which, input string what);
        check(which, cal_done === 1'b0 && force_en === 1'b0 && cal_short === 1'b0 && cal_dither === 2'd0,
              $sformatf("%s: cal_done %b, force_en %b, cal_short %b, cal_dither %b", what, cal_done,
                        force_en, cal_short, cal_dither));
    endtask

    // drops, each away from the clock edges
    task automatic en_pulse(input int which);
        #12 en = 1'b0;
        #1 check_cleared(which, "en pulse");
        #9 en = 1'b1;
    endtask

    task automatic en_low(input int which, input int periods);
        #12 en = 1'b0;
        #1 check_cleared(which, "en low");
        #(periods * PERIOD_NS) en = 1'b1;
    endtask

    task automatic reset_low(input int which, input int periods);
        #12 rst_n = 1'b0;
        #1 check_cleared(which, "rst_n low");
        check(which, code === 8'd0, $sformatf("code %0d under reset", code));
        #(periods * PERIOD_NS + 10) rst_n = 1'b1;
    endtask

    // A pulse under the minimum low time may clear some flops and miss others. Such a pulse is
    // emulated by holding the missed flop set while the pin is low.
    localparam int PIN_EN = 0;
    localparam int PIN_RESET = 1;
    localparam int MISS_NONE = 0;
    localparam int MISS_CAL_DONE = 1;
    localparam int MISS_RUN = 2;
    localparam int MISS_CLEAR_FIRST = 3;
    localparam int MISS_RESET = 4;

    // one glitch, phase_ns after a rise, either after cal_done (at_cycle < 0) or at that rise of
    // the calibration in progress
    task automatic glitch(input int which, input int pin, input real phase_ns, input real width_ns,
                          input int missed, input int at_cycle);
        if (at_cycle < 0) begin
            wait_done(which);
            repeat (16) @(posedge clk);
        end else begin
            wait_attempt_cycle(at_cycle);
        end
        @(posedge clk);
        #(phase_ns);
        case (missed)
            MISS_CAL_DONE: force dut.cal_done = 1'b1;
            MISS_RUN: force dut.run = 1'b1;
            MISS_CLEAR_FIRST: force dut.clear_first = 1'b1;
            MISS_RESET: force dut.reset_released = 1'b1;
            default: ;
        endcase
        if (pin == PIN_EN) en = 1'b0;
        else rst_n = 1'b0;
        #(width_ns / 2);
        if (missed == MISS_NONE) check_cleared(which, $sformatf("%.1f ns glitch", width_ns));
        #(width_ns / 2);
        if (pin == PIN_EN) en = 1'b1;
        else rst_n = 1'b1;
        case (missed)
            MISS_CAL_DONE: release dut.cal_done;
            MISS_RUN: release dut.run;
            MISS_CLEAR_FIRST: release dut.clear_first;
            MISS_RESET: release dut.reset_released;
            default: ;
        endcase

        // with its second flop cleared alone, the release synchroniser lets go a rise early
        attempt_extra = (missed == MISS_CLEAR_FIRST) ? -1 : 0;
        attempt_case = which;
    endtask

    task automatic convert(input string stretch, input int length);
        repeat (length) @(posedge clk);
        #2 check_linearity(stretch);
    endtask

    // rises from the release into each level
    localparam int WAITING = 5;
    localparam int LEVEL_A_PLUS = 2 + CAL_WAIT + FLUSH + SAMPLES / 2;
    localparam int LEVEL_A_MINUS = 2 + CAL_WAIT + LEVEL_CYCLES + FLUSH + SAMPLES / 2;
    localparam int LEVEL_B_PLUS = 2 + CAL_WAIT + 2 * LEVEL_CYCLES + FLUSH + SAMPLES / 2;
    localparam int LEVEL_B_MINUS = 2 + CAL_WAIT + 3 * LEVEL_CYCLES + FLUSH + SAMPLES / 2;
    localparam int LAST_FLUSH = CAL_CYCLES - 2;

    initial begin
        rst_n = 1'b1;
        en = 1'b0;
        #1 rst_n = 1'b0;
        #13 rst_n = 1'b1;

        // power-up calibration, then a sine and a ramp beyond full scale both ways
        @(posedge clk);
        #5 en = 1'b1;
        wait_done(CASE_CYCLES);
        convert("sine after power-up", 1024);
        ramp(-1.25 * VREF, 1.25 * VREF, 1024);
        ramp(1.25 * VREF, -1.25 * VREF, 512);
        #2 check_linearity("ramps after power-up");

        // sub-cycle en pulses: one after cal_done, then one during level a-
        @(posedge clk);
        en_pulse(CASE_EN_PULSE);
        wait_attempt_cycle(LEVEL_A_MINUS);
        en_pulse(CASE_EN_PULSE);
        attempt_case = CASE_EN_PULSE;
        wait_done(CASE_EN_PULSE);
        attempt_case = -1;
        convert("sine after the en pulse", 512);

        // en low for five cycles during level b+
        @(posedge clk);
        en_low(CASE_EN_DROP, 5);
        wait_attempt_cycle(LEVEL_B_PLUS);
        en_low(CASE_EN_DROP, 5);
        attempt_case = CASE_EN_DROP;
        wait_done(CASE_EN_DROP);
        attempt_case = -1;
        convert("sine after the en drop", 512);

        // rst_n low for three cycles during level b-
        @(posedge clk);
        reset_low(CASE_RESET_DROP, 3);
        wait_attempt_cycle(LEVEL_B_MINUS);
        reset_low(CASE_RESET_DROP, 3);
        attempt_case = CASE_RESET_DROP;
        wait_done(CASE_RESET_DROP);
        attempt_case = -1;
        convert("sine after the reset drop", 512);

        // glitches on en and rst_n at several phases of clk, during calibration and after it
        glitch(CASE_EN_GLITCH, PIN_EN, 10.0, GLITCH_LONG_NS, MISS_NONE, -1);
        glitch(CASE_EN_GLITCH, PIN_EN, 0.1, GLITCH_SHORT_NS, MISS_NONE, LEVEL_A_MINUS);
        glitch(CASE_EN_GLITCH, PIN_EN, 20.1, 25.0, MISS_NONE, LEVEL_B_PLUS);
        glitch(CASE_EN_GLITCH, PIN_EN, 39.9, GLITCH_SHORT_NS, MISS_CLEAR_FIRST, LEVEL_B_MINUS);
        glitch(CASE_EN_GLITCH, PIN_EN, 30.0, 45.0, MISS_NONE, LAST_FLUSH);
        glitch(CASE_EN_GLITCH, PIN_EN, 19.9, GLITCH_SHORT_NS, MISS_CAL_DONE, -1);
        glitch(CASE_EN_GLITCH, PIN_EN, 39.9, GLITCH_LONG_NS, MISS_RUN, -1);
        glitch(CASE_EN_GLITCH, PIN_EN, 19.9, GLITCH_LONG_NS, MISS_NONE, WAITING);
        glitch(CASE_EN_GLITCH, PIN_EN, 30.0, GLITCH_SHORT_NS, MISS_NONE, LEVEL_A_PLUS);
        glitch(CASE_EN_GLITCH, PIN_EN, 0.1, 45.0, MISS_NONE, -1);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 0.1, GLITCH_LONG_NS, MISS_NONE, -1);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 19.9, 45.0, MISS_NONE, LEVEL_A_MINUS);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 20.1, GLITCH_SHORT_NS, MISS_NONE, LEVEL_B_MINUS);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 39.9, GLITCH_LONG_NS, MISS_RESET, LAST_FLUSH);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 10.0, GLITCH_SHORT_NS, MISS_CAL_DONE, -1);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 10.0, 45.0, MISS_RUN, LEVEL_B_PLUS);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 39.9, GLITCH_SHORT_NS, MISS_NONE, WAITING);
        glitch(CASE_RESET_GLITCH, PIN_RESET, 30.0, 25.0, MISS_NONE, -1);
        wait_done(CASE_RESET_GLITCH);
        attempt_case = -1;
        convert("sine after the glitches", 512);

        check(CASE_TRACKING, taken == model.sample_count,
              $sformatf("%0d samples counted, the model took %0d", taken, model.sample_count));
        summary();
    end

endmodule
