`timescale 1ns / 1ps

// d_cosim takes one input and one output vector; bits 28 to 13 show w1 to the testbench
module adc_logic_cosim #(
    parameter int CAL_LOG2 = 1,
    parameter int CAL_WAIT = 16
) (
    input  logic [17:0] in,
    output logic [28:0] out
);

    assign out[28:13] = core.w1_q;

    // each accumulated calibration sample, for the testbench's log
    always @(posedge in[0])
        if (core.run && core.state == core.MEASURE && core.cycle >= 16'(core.CAL_FLUSH))
            $display("calibration_sample level=%0d backend=%0d", core.level, core.backend_reg);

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
        .force_pol(out[12])
    );

endmodule
