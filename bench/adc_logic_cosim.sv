`timescale 1ns / 1ps

// d_cosim takes one input and one output vector; bits 30 to 15 show w1 to the testbench
module adc_logic_cosim #(
    parameter int CAL_LOG2 = 1,
    parameter int CAL_WAIT = 16
) (
    input  logic [17:0] in,
    output logic [30:0] out
);

    assign out[30:15] = core.w1_q;

    // flash offset of the sample summed at this rise, set three rises earlier
    logic [1:0] dither_previous, dither_summed;

    always @(posedge in[0]) begin
        dither_previous <= core.cal_dither;
        dither_summed <= dither_previous;
    end

    // each accumulated calibration sample, for the testbench's log
    always @(posedge in[0])
        if (core.run && core.state == core.MEASURE && core.cycle >= 16'(core.CAL_FLUSH))
            $display("calibration_sample level=%0d backend=%0d dither=%0d", core.level, core.backend_reg,
                     dither_summed);

    adc_logic #(.CAL_LOG2(CAL_LOG2), .CAL_WAIT(CAL_WAIT)) core (
        .clk(in[0]),
        .rst_n(in[1]),
        .en(in[2]),
        .dh(in[8:3]),
        .dl(in[14:9]),
        .flash(in[17:15]),
        .code(out[7:0]),
        .cal_done(out[8]),
        .cal_short(out[9]),
        .force_en(out[10]),
        .force_sel(out[11]),
        .force_pol(out[12]),
        .cal_dither(out[14:13])
    );

endmodule
