`timescale 1ns / 1ps

module logic_reset_tb #(
    parameter int CAL_LOG2 = 7,
    parameter int CAL_WAIT = 16
);

    localparam real PERIOD_NS = 40.0;
    localparam int OUTPUT_BITS = 15;
    localparam int CAL_CYCLES = 2 + CAL_WAIT + 4 * (6 + (1 << CAL_LOG2)) + 6 + 1;

    logic clk, rst_n, en;
    real vin;
    logic [6:1] dh_model, dl_model, dh, dl;
    logic [3:1] flash_model, flash;
    logic [7:0] code;
    logic cal_done, cal_short, force_en, force_sel, force_pol;
    logic [1:0] cal_dither;
    bit inputs_unknown;

    adc_model model (
        .clk(clk), .en(en), .vin(vin),
        .cal_short(cal_short), .force_en(force_en), .force_sel(force_sel), .force_pol(force_pol),
        .cal_dither(cal_dither),
        .dh(dh_model), .dl(dl_model), .flash(flash_model)
    );

    // the comparators' state is unknown until the analog side has powered up
    assign dh = inputs_unknown ? 'x : dh_model;
    assign dl = inputs_unknown ? 'x : dl_model;
    assign flash = inputs_unknown ? 'x : flash_model;

    adc_logic #(.CAL_LOG2(CAL_LOG2), .CAL_WAIT(CAL_WAIT)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .dh(dh), .dl(dl), .flash(flash),
        .code(code), .cal_done(cal_done), .cal_short(cal_short), .force_en(force_en),
        .force_sel(force_sel), .force_pol(force_pol), .cal_dither(cal_dither)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // every output bit, checked 2 ns after each clock edge
    logic [OUTPUT_BITS - 1:0] outputs;
    string names [OUTPUT_BITS];
    bit seen [OUTPUT_BITS];
    int unknown_cycles [OUTPUT_BITS];
    int checks;
    bit checking;
    string phase;

    assign outputs = {cal_dither, force_pol, force_sel, force_en, cal_short, cal_done, code};

    initial begin
        for (int i = 0; i < 8; i++) names[i] = $sformatf("code[%0d]", i);
        names[8] = "cal_done";
        names[9] = "cal_short";
        names[10] = "force_en";
        names[11] = "force_sel";
        names[12] = "force_pol";
        names[13] = "cal_dither[0]";
        names[14] = "cal_dither[1]";
        foreach (seen[i]) begin
            seen[i] = 1'b0;
            unknown_cycles[i] = 0;
        end
        checks = 0;
        checking = 1'b0;
    end

    always @(clk) if (checking) begin
        #2;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!seen[i]) $display("UNKNOWN %s is %b at %0t ns, %s", names[i], outputs[i], $time, phase);
                seen[i] = 1'b1;
                unknown_cycles[i]++;
            end
        end
        checks++;
    end

    initial begin
        int unknowns;
        vin = 0.0;
        inputs_unknown = 1'b1;
        rst_n = 1'b1;
        en = 1'b0;

        // reset from power-up, en low, then en high while still in reset
        phase = "under reset";
        #1 rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (4) @(posedge clk);
        #7 en = 1'b1;
        repeat (4) @(posedge clk);
        #7 en = 1'b0;
        inputs_unknown = 1'b0;
        repeat (2) @(posedge clk);

        // release with en low
        phase = "after reset, en low";
        #13 rst_n = 1'b1;
        repeat (8) @(posedge clk);

        // a whole calibration and some conversion
        phase = "calibrating and converting";
        #7 en = 1'b1;
        repeat (CAL_CYCLES + 64) @(posedge clk);

        // en low, then high again
        phase = "after en low";
        #7 en = 1'b0;
        repeat (8) @(posedge clk);
        phase = "after en returns";
        #7 en = 1'b1;
        repeat (24) @(posedge clk);

        // reset with en high
        phase = "reset with en high";
        #7 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        phase = "after reset, en high";
        #7 rst_n = 1'b1;
        repeat (24) @(posedge clk);
        #5 checking = 1'b0;

        unknowns = 0;
        foreach (seen[i]) if (seen[i]) begin
            unknowns++;
            $display("unknown output %s on %0d checks", names[i], unknown_cycles[i]);
        end
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
