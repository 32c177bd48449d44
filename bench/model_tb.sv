`timescale 1ns / 1ps

module model_tb #(
    parameter int CAL_LOG2 = 7,
    parameter int CAL_WAIT = 16
);

    localparam real PERIOD_NS = 40.0;
    localparam real PI = 3.141592653589793;
    localparam int LATENCY = 5;
    localparam int MAX_SAMPLES = 65536;
    localparam int CAL_TIMEOUT_CYCLES = 4096;

    logic clk, rst_n, en;
    real vin;
    logic [6:1] dh, dl;
    logic [3:1] flash;
    logic [7:0] code;
    logic cal_done, cal_short, force_en, force_sel, force_pol;
    logic [1:0] cal_dither, model_dither;
    bit no_dither;

    assign model_dither = no_dither ? 2'd0 : cal_dither;

    adc_model model (
        .clk(clk), .en(en), .vin(vin),
        .cal_short(cal_short), .force_en(force_en), .force_sel(force_sel), .force_pol(force_pol),
        .cal_dither(model_dither),
        .dh(dh), .dl(dl), .flash(flash)
    );

    adc_logic #(.CAL_LOG2(CAL_LOG2), .CAL_WAIT(CAL_WAIT)) logic_core (
        .clk(clk), .rst_n(rst_n), .en(en), .dh(dh), .dl(dl), .flash(flash),
        .code(code), .cal_done(cal_done), .cal_short(cal_short), .force_en(force_en),
        .force_sel(force_sel), .force_pol(force_pol), .cal_dither(cal_dither)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // flash decisions of the last three falls, newest first
    int history_backend [3];
    int history_offset [3];
    int summed [4][4];
    int backend_mismatches;
    int summed_total;

    initial begin
        foreach (history_backend[i]) begin
            history_backend[i] = -1;
            history_offset[i] = -1;
        end
        foreach (summed[i, j]) summed[i][j] = 0;
        backend_mismatches = 0;
        summed_total = 0;
    end

    // a flash decision is captured on the next rise, registered on the one after and summed on
    // the third, so the sample summed at a rise is the decision of the third fall before it
    always @(negedge clk) begin
        #1;
        history_backend[2] = history_backend[1];
        history_offset[2] = history_offset[1];
        history_backend[1] = history_backend[0];
        history_offset[1] = history_offset[0];
        history_backend[0] = model.flash_backend;
        history_offset[0] = model.flash_offset_code;
        #(PERIOD_NS / 4);
        if (logic_core.run && logic_core.state == logic_core.MEASURE
            && logic_core.cycle >= 16'(logic_core.CAL_FLUSH)) begin
            summed_total++;
            if (history_backend[2] != int'(logic_core.backend_reg)) backend_mismatches++;
            if (history_offset[2] < 0) $fatal(1, "model_tb: a summed sample had no forced level");
            summed[logic_core.level][history_offset[2]]++;
        end
    end

    // stimulus
    real inputs [MAX_SAMPLES];
    int sample_total;
    int codes [MAX_SAMPLES];

    task automatic read_stimulus(input string path);
        integer file, count;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
        sample_total = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", value);
            if (count != 1) $fatal(1, "model_tb: %s line %0d is not a voltage", path, sample_total + 1);
            if (sample_total >= MAX_SAMPLES) $fatal(1, "model_tb: more than %0d samples", MAX_SAMPLES);
            inputs[sample_total++] = value;
        end
        $fclose(file);
        if (sample_total == 0) $fatal(1, "model_tb: %s holds no samples", path);
    endtask

    task automatic make_sine(input int samples, input int cycles, input real amplitude, input real phase);
        if (samples > MAX_SAMPLES) $fatal(1, "model_tb: more than %0d samples", MAX_SAMPLES);
        sample_total = samples;
        for (int n = 0; n < samples; n++)
            inputs[n] = amplitude * $sin(2.0 * PI * cycles * n / samples + phase);
    endtask

    // one input a fall, set at the rise before it; each code is read at the fifth fall after
    task automatic convert();
        for (int n = 0; n < sample_total + LATENCY; n++) begin
            @(posedge clk);
            vin = (n < sample_total) ? inputs[n] : 0.0;
            @(negedge clk);
            #(PERIOD_NS / 4);
            if (n >= LATENCY) codes[n - LATENCY] = code;
        end
    endtask

    task automatic write_codes(input string path);
        integer file;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
        for (int n = 0; n < sample_total; n++) $fdisplay(file, "%0d", codes[n]);
        $fclose(file);
    endtask

    function automatic real stored_w1();
        return $itor(logic_core.w1_q) / 4.0;
    endfunction

    string mode, stimulus_path, codes_path;
    int cal_cycles, samples, cycles, w1_quarters;
    real amplitude, phase;

    initial begin
        no_dither = $test$plusargs("no_dither");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode=weight|calibration|sine|stimulus not given");
        vin = 0.0;
        rst_n = 1'b0;
        en = 1'b0;

        // exact weight of the drawn capacitors, nothing simulated
        #1;
        $display("w1_true = %.4f", model.true_w1);
        if (mode == "weight") $finish;

        if (mode == "sine") begin
            if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_tb: +samples not given");
            if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: +cycles not given");
            if (!$value$plusargs("amplitude_v=%f", amplitude)) $fatal(1, "model_tb: +amplitude_v not given");
            if (!$value$plusargs("phase_rad=%f", phase)) phase = 0.0;
            make_sine(samples, cycles, amplitude, phase);
        end else if (mode == "calibration") begin
            sample_total = 0;
        end else if (mode == "stimulus") begin
            if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model_tb: +stimulus not given");
            if (!$value$plusargs("w1_quarters=%d", w1_quarters)) $fatal(1, "model_tb: +w1_quarters not given");
            read_stimulus(stimulus_path);
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
        if (mode != "calibration" && !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: +codes not given");

        // reset, then en between two edges
        #14 rst_n = 1'b1;
        @(posedge clk);
        #(PERIOD_NS / 8) en = 1'b1;

        // calibration, with the input held at zero
        cal_cycles = 0;
        while (!cal_done) begin
            @(posedge clk);
            cal_cycles++;
            #1;
            if (cal_cycles > CAL_TIMEOUT_CYCLES) $fatal(1, "model_tb: no cal_done after %0d cycles", cal_cycles);
        end
        $display("cal_cycles = %0d", cal_cycles);
        $display("w1_stored = %.2f", stored_w1());
        $display("summed_samples = %0d", summed_total);
        $display("summed_backend_mismatches = %0d", backend_mismatches);
        for (int level = 0; level < 4; level++)
            for (int offset = 0; offset < 4; offset++)
                $display("summed_level%0d_offset%0d = %0d", level, offset, summed[level][offset]);

        if (mode == "calibration") $finish;

        if (mode == "stimulus") logic_core.w1_q = 16'(w1_quarters);
        convert();
        write_codes(codes_path);
        $display("converted = %0d", sample_total);
        $finish;
    end

endmodule
