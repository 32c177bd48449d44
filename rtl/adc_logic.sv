`timescale 1ns / 1ps

module adc_logic #(
    parameter int CAL_LOG2 = 7,
    parameter int CAL_WAIT = 16,
    parameter int CAL_FLUSH = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [6:1] dh,
    input  logic [6:1] dl,
    input  logic [3:1] flash,
    output logic [7:0] code,
    output logic       cal_done,
    output logic       cal_short,
    output logic       force_en,
    output logic       force_sel,
    output logic       force_pol,
    output logic [1:0] cal_dither
);

    localparam int SAMPLES = 1 << CAL_LOG2;
    localparam int LEVEL_CYCLES = CAL_FLUSH + SAMPLES;
    localparam int W1_NOMINAL_Q = 64 * 4;

    // Resets are asserted asynchronously and released on the second rise of clk. Every other
    // flop is cleared through these synchronisers, never by a pin, so a pulse too short for the
    // clears can reach only them.
    logic clear_n;
    logic clear_first, run;
    logic reset_first, reset_released;

    assign clear_n = rst_n & en;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) {run, clear_first} <= 2'b00;
        else          {run, clear_first} <= {clear_first, 1'b1};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {reset_released, reset_first} <= 2'b00;
        else        {reset_released, reset_first} <= {reset_first, 1'b1};
    end

    // en's hold of the output, synchronised
    logic en_first, en_synced;

    always_ff @(posedge clk or negedge reset_released) begin
        if (!reset_released) {en_synced, en_first} <= 2'b00;
        else                 {en_synced, en_first} <= {en_first, en};
    end

    // decision capture, odd stages and flash on the rise
    logic signed [1:0] d1_rise, d3_rise, d5_rise;
    logic [1:0] flash_rise;

    function automatic logic signed [1:0] decision(input logic high, input logic low);
        return $signed({1'b0, high}) + $signed({1'b0, low}) - 2'sd1;
    endfunction

    always_ff @(posedge clk or negedge reset_released) begin
        if (!reset_released) begin
            d1_rise <= '0;
            d3_rise <= '0;
            d5_rise <= '0;
            flash_rise <= '0;
        end else begin
            d1_rise <= decision(dh[1], dl[1]);
            d3_rise <= decision(dh[3], dl[3]);
            d5_rise <= decision(dh[5], dl[5]);
            flash_rise <= 2'(flash[1]) + 2'(flash[2]) + 2'(flash[3]);
        end
    end

    // even stages on the fall
    logic signed [1:0] d2_fall, d4_fall, d6_fall;

    always_ff @(negedge clk or negedge reset_released) begin
        if (!reset_released) begin
            d2_fall <= '0;
            d4_fall <= '0;
            d6_fall <= '0;
        end else begin
            d2_fall <= decision(dh[2], dl[2]);
            d4_fall <= decision(dh[4], dl[4]);
            d6_fall <= decision(dh[6], dl[6]);
        end
    end

    // alignment to the flash capture
    logic signed [1:0] d1_a, d1_b, d1_c;
    logic signed [1:0] d2_a, d2_b, d2_c;
    logic signed [1:0] d3_a, d3_b;
    logic signed [1:0] d4_a, d4_b;
    logic signed [1:0] d5_a;
    logic signed [1:0] d6_a;

    always_ff @(posedge clk or negedge reset_released) begin
        if (!reset_released) begin
            {d1_a, d1_b, d1_c} <= '0;
            {d2_a, d2_b, d2_c} <= '0;
            {d3_a, d3_b} <= '0;
            {d4_a, d4_b} <= '0;
            d5_a <= '0;
            d6_a <= '0;
        end else begin
            {d1_a, d1_b, d1_c} <= {d1_rise, d1_a, d1_b};
            {d2_a, d2_b, d2_c} <= {d2_fall, d2_a, d2_b};
            {d3_a, d3_b} <= {d3_rise, d3_a};
            {d4_a, d4_b} <= {d4_fall, d4_a};
            d5_a <= d5_rise;
            d6_a <= d6_fall;
        end
    end

    // back-end code, 0 to 127
    logic signed [9:0] backend_sum;
    logic [6:0] backend;

    assign backend_sum = 10'sd64
        + 10'sd32 * d2_c + 10'sd16 * d3_b + 10'sd8 * d4_b
        + 10'sd4 * d5_a + 10'sd2 * d6_a
        + $signed({8'b0, flash_rise}) - 10'sd2;
    assign backend = backend_sum[6:0];

    // calibration sequencer
    typedef enum logic [1:0] {WAIT, MEASURE, FLUSH, DONE} cal_state_t;

    cal_state_t state;
    logic [15:0] cycle;
    logic [1:0] level;
    logic signed [23:0] sum;
    logic signed [15:0] w1_q;
    logic [6:0] backend_reg;

    // levels in order A+, A-, B+, B-
    assign force_sel = level[1];
    assign force_pol = ~level[0];

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state <= WAIT;
            cycle <= '0;
            level <= '0;
            sum <= '0;
            w1_q <= 16'(W1_NOMINAL_Q);
            cal_short <= 1'b0;
            force_en <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    cal_short <= 1'b1;
                    if (cycle == 16'(CAL_WAIT - 1)) begin
                        state <= MEASURE;
                        cycle <= '0;
                        force_en <= 1'b1;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end
                MEASURE: begin
                    if (cycle >= 16'(CAL_FLUSH)) begin
                        if (force_pol) sum <= sum - $signed({17'b0, backend_reg});
                        else           sum <= sum + $signed({17'b0, backend_reg});
                    end
                    if (cycle == 16'(LEVEL_CYCLES - 1)) begin
                        cycle <= '0;
                        level <= level + 1'b1;
                        if (level == 2'd3) begin
                            state <= FLUSH;
                            force_en <= 1'b0;
                            cal_short <= 1'b0;
                        end
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end
                // forced samples leave the pipeline before cal_done, and w1 is stored a rise
                // ahead of it, so the first flagged code is corrected with the new weight
                FLUSH: begin
                    if (cycle == 16'(CAL_FLUSH - 1)) begin
                        state <= DONE;
                        w1_q <= 16'(weight_quarters(sum));
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end
                DONE: state <= DONE;
                default: state <= WAIT;
            endcase
        end
    end

    // cal_done follows the state on every rise, so a clear that misses it lasts one rise at most
    always_ff @(posedge clk or negedge run) begin
        if (!run) cal_done <= 1'b0;
        else      cal_done <= state == DONE;
    end

    // flash dither, offsets -3, -1, +1 and +3 vref/16 in equal shares of each level's sum.
    // A flash decision reaches the sum DITHER_LEAD rises after the rise that sets its
    // offset, so the offset is chosen by the sample that will be summed then.
    localparam int DITHER_LEAD = 3;

    logic [15:0] dither_cycle;
    logic [15:0] dither_sample;

    assign dither_cycle = cycle + 16'(DITHER_LEAD);
    assign dither_sample = dither_cycle - 16'(CAL_FLUSH);

    always_ff @(posedge clk or negedge run) begin
        if (!run) cal_dither <= 2'd0;
        else if (state != MEASURE || dither_cycle < 16'(CAL_FLUSH)
                 || dither_cycle >= 16'(LEVEL_CYCLES))
            cal_dither <= 2'd0;
        else if (CAL_LOG2 >= 2)
            cal_dither <= dither_sample[1:0];
        else if (CAL_LOG2 == 1)
            cal_dither <= {~dither_sample[0], dither_sample[0]};
        else
            cal_dither <= 2'd0;
    end

    // w1 in quarters: sum / 2^(CAL_LOG2+1) with two fractional bits, rounded half up
    function automatic logic signed [23:0] weight_quarters(input logic signed [23:0] total);
        logic signed [23:0] scaled;
        scaled = total * 4;
        if (CAL_LOG2 + 1 <= 0) return scaled;
        return (scaled + (24'sd1 <<< CAL_LOG2)) >>> (CAL_LOG2 + 1);
    endfunction

    // correction: backend + round(w1 d1) + 64, rounded half away from zero, clipped to the
    // end codes on the sum and on the back end's own ends
    logic signed [17:0] weighted_q;
    logic signed [17:0] weighted;
    logic signed [17:0] corrected;
    logic above, below;

    assign weighted_q = (d1_c == 2'sd1) ? 18'(w1_q)
                      : (d1_c == -2'sd1) ? -18'(w1_q) : 18'sd0;
    assign weighted = (weighted_q >= 0) ? ((weighted_q + 18'sd2) >>> 2)
                                        : -((-weighted_q + 18'sd2) >>> 2);
    assign corrected = $signed({11'b0, backend}) + weighted + 18'sd64;

    // Once W1 rounds below 64 the sum alone stays within 1 to 254, so an input beyond full
    // scale is also read from d1 and the back end's end code.
    assign above = (d1_c == 2'sd1 && backend == 7'd127) || corrected > 255;
    assign below = (d1_c == -2'sd1 && backend == 7'd0) || corrected < 0;

    always_ff @(posedge clk or negedge reset_released) begin
        if (!reset_released) begin
            code <= '0;
            backend_reg <= '0;
        end else if (en_synced) begin
            backend_reg <= backend;
            if (below)      code <= 8'd0;
            else if (above) code <= 8'd255;
            else            code <= corrected[7:0];
        end
    end

endmodule
