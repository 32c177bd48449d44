`timescale 1ns / 1ps

module tb_adc_logic;

    localparam real PERIOD = 40.0;
    localparam int CAL_LOG2 = 1;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic [6:1] dh = '0;
    logic [6:1] dl = '0;
    logic [3:1] flash = '0;
    logic [7:0] code;
    logic cal_done, cal_short, force_en, force_sel, force_pol;
    logic [1:0] cal_dither;

    adc_logic #(.CAL_LOG2(CAL_LOG2)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // stage-1 capacitor halves relative to cf, unequal on purpose
    real half_a = 0.515;
    real half_b = 0.49;
    real input_value = 0.0;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic int stage_decision(input real residue);
        return (residue > 0.25 ? 1 : 0) + (residue > -0.25 ? 1 : 0) - 1;
    endfunction

    // ideal chain
    int decisions [0:7][1:7];
    real sampled [0:7];
    int sample_count = 0;

    function automatic int flash_value(input real residue);
        return (residue > -0.75 ? 1 : 0) + (residue > -0.25 ? 1 : 0) + (residue > 0.25 ? 1 : 0);
    endfunction

    task automatic convert(input int slot, input real x);
        int da, db;
        real r;

        decisions[slot][1] = stage_decision(x);
        da = decisions[slot][1];
        db = decisions[slot][1];
        if (force_en) begin
            da = force_sel ? 0 : (force_pol ? 1 : -1);
            db = force_sel ? (force_pol ? 1 : -1) : 0;
        end
        r = (1.0 + half_a + half_b) * x - half_a * da - half_b * db;
        for (int k = 2; k <= 6; k++) begin
            decisions[slot][k] = stage_decision(r);
            r = 2.0 * r - decisions[slot][k];
        end
        decisions[slot][7] = flash_value(r);
    endtask

    function automatic logic [1:0] thermometer(input int d);
        return {d == 1, d >= 0};
    endfunction

    // each stage's latch fires one half period after the previous one
    always @(negedge clk) begin
        sampled[sample_count % 8] = cal_short ? 0.0 : input_value;
        convert(sample_count % 8, sampled[sample_count % 8]);
        #1;
        {dh[1], dl[1]} = thermometer(decisions[sample_count % 8][1]);
        {dh[3], dl[3]} = thermometer(decisions[(sample_count + 7) % 8][3]);
        {dh[5], dl[5]} = thermometer(decisions[(sample_count + 6) % 8][5]);
        flash = {decisions[(sample_count + 5) % 8][7] >= 3,
                 decisions[(sample_count + 5) % 8][7] >= 2,
                 decisions[(sample_count + 5) % 8][7] >= 1};
        sample_count++;
    end

    always @(posedge clk) begin
        #1;
        {dh[2], dl[2]} = thermometer(decisions[(sample_count + 7) % 8][2]);
        {dh[4], dl[4]} = thermometer(decisions[(sample_count + 6) % 8][4]);
        {dh[6], dl[6]} = thermometer(decisions[(sample_count + 5) % 8][6]);
    end

    int expected;
    int worst;
    int error;

    initial begin
        // reset
        #(3 * PERIOD + 5);
        // icarus gives $isunknown of a concatenation as 1, so reduce with xor instead
        check((^{code, cal_done, cal_short, force_en, force_sel, force_pol}) !== 1'bx,
              "outputs known during reset");
        rst_n = 1'b1;
        #(2 * PERIOD);
        en = 1'b1;

        // calibration
        wait (cal_done);
        // a noiseless calibration resolves w1 to about one back-end code
        check(dut.w1_q >= $rtoi((half_a + half_b) * 256.0) - 4 &&
              dut.w1_q <= $rtoi((half_a + half_b) * 256.0) + 4,
              $sformatf("w1 in quarters %0d", dut.w1_q));
        check(!force_en && !cal_short, "force and short released");

        // ramp after calibration; the code of the sample taken at a fall is read five falls later
        worst = 0;
        for (int i = 0; i < 200; i++) begin
            @(posedge clk);
            input_value = -0.99 + 1.98 * i / 199.0;
            @(negedge clk);
            #2;
            if (i >= 5) begin
                expected = $rtoi($floor(128.0 * sampled[(sample_count + 2) % 8] + 128.0 + 0.5));
                error = int'(code) - expected;
                if (error < 0) error = -error;
                if (error > worst) worst = error;
            end
        end
        check(worst <= 1, $sformatf("ramp code error %0d LSB", worst));

        // en pulse shorter than a period restarts the calibration
        #7;
        en = 1'b0;
        #10;
        check(!cal_done, "short en pulse clears cal_done");
        en = 1'b1;
        wait (cal_done);
        check(dut.w1_q > 250 && dut.w1_q < 270, "calibration repeats after en pulse");

        $display("logic: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #(2000 * PERIOD);
        $display("FAIL timeout");
        $display("logic: %0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
