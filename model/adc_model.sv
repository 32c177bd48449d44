`timescale 1ns / 1ps

// parameter names and units are listed in model/README.md
module adc_model (
    input  logic       clk,
    input  logic       en,
    input  real        vin,
    input  logic       cal_short,
    input  logic       force_en,
    input  logic       force_sel,
    input  logic       force_pol,
    input  logic [1:0] cal_dither,
    output logic [6:1] dh,
    output logic [6:1] dl,
    output logic [3:1] flash
);

    localparam real NORMAL_SCALE = 1.0e6;
    localparam int PARAMETER_COUNT = 44;

    // parameters, nominal values as drawn
    real vref;
    real cs_a_nominal, cs_b_nominal;
    real cs_nominal [1:6];
    real cf_nominal [1:6];
    real input_ff [1:6];
    real gain_db [1:6];
    real tau_ns [1:6];
    real amplify_ns;
    real cap_sigma_pct_um, cap_density_ff_um2;
    real offset_upper, offset_lower, offset_flash;
    real stage1_offset_sigma, latch_offset_sigma;
    real noise_rms;
    integer mismatch_seed, offset_seed, noise_seed;

    // drawn values
    real cs_a, cs_b;
    real cs [1:6];
    real cf [1:6];
    real closed_loop [1:6];
    real residual [1:6];
    real threshold_upper [1:6];
    real threshold_lower [1:6];
    real flash_threshold [1:3];
    real true_w1;

    // parameter file
    string names [PARAMETER_COUNT];
    real values [PARAMETER_COUNT];
    bit given [PARAMETER_COUNT];

    task automatic list_names();
        int n;
        n = 0;
        foreach (names[i]) names[i] = "";
        names[n++] = "vref_v";
        names[n++] = "stage1_cs_a_ff";
        names[n++] = "stage1_cs_b_ff";
        for (int k = 2; k <= 6; k++) names[n++] = $sformatf("stage%0d_cs_ff", k);
        for (int k = 1; k <= 6; k++) begin
            names[n++] = $sformatf("stage%0d_cf_ff", k);
            names[n++] = $sformatf("stage%0d_input_ff", k);
            names[n++] = $sformatf("stage%0d_gain_db", k);
            names[n++] = $sformatf("stage%0d_tau_ns", k);
        end
        names[n++] = "amplify_ns";
        names[n++] = "cap_sigma_pct_um";
        names[n++] = "cap_density_ff_um2";
        names[n++] = "offset_upper_v";
        names[n++] = "offset_lower_v";
        names[n++] = "offset_flash_v";
        names[n++] = "stage1_offset_sigma_v";
        names[n++] = "latch_offset_sigma_v";
        names[n++] = "noise_rms_v";
        names[n++] = "mismatch_seed";
        names[n++] = "offset_seed";
        names[n++] = "noise_seed";
        if (n != PARAMETER_COUNT) $fatal(1, "adc_model: %0d names listed for %0d", n, PARAMETER_COUNT);
    endtask

    function automatic int index_of(input string name);
        foreach (names[i]) if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[index_of(name)];
    endfunction

    task automatic read_parameters();
        string path, name;
        integer file, count, index, line;
        real value;
        list_names();
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "adc_model: +model_parameters=FILE not given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "adc_model: cannot open %s", path);
        line = 0;
        while (!$feof(file)) begin
            line++;
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "adc_model: %s line %0d is not 'name value'", path, line);
            index = index_of(name);
            if (index < 0) $fatal(1, "adc_model: unknown parameter %s in %s", name, path);
            if (given[index]) $fatal(1, "adc_model: %s given twice in %s", name, path);
            values[index] = value;
            given[index] = 1'b1;
        end
        $fclose(file);
        foreach (names[i]) if (!given[i]) $fatal(1, "adc_model: %s missing from %s", names[i], path);

        vref = value_of("vref_v");
        cs_a_nominal = value_of("stage1_cs_a_ff");
        cs_b_nominal = value_of("stage1_cs_b_ff");
        for (int k = 1; k <= 6; k++) begin
            if (k > 1) cs_nominal[k] = value_of($sformatf("stage%0d_cs_ff", k));
            cf_nominal[k] = value_of($sformatf("stage%0d_cf_ff", k));
            input_ff[k] = value_of($sformatf("stage%0d_input_ff", k));
            gain_db[k] = value_of($sformatf("stage%0d_gain_db", k));
            tau_ns[k] = value_of($sformatf("stage%0d_tau_ns", k));
        end
        amplify_ns = value_of("amplify_ns");
        cap_sigma_pct_um = value_of("cap_sigma_pct_um");
        cap_density_ff_um2 = value_of("cap_density_ff_um2");
        offset_upper = value_of("offset_upper_v");
        offset_lower = value_of("offset_lower_v");
        offset_flash = value_of("offset_flash_v");
        stage1_offset_sigma = value_of("stage1_offset_sigma_v");
        latch_offset_sigma = value_of("latch_offset_sigma_v");
        noise_rms = value_of("noise_rms_v");
        mismatch_seed = int'(value_of("mismatch_seed"));
        offset_seed = int'(value_of("offset_seed"));
        noise_seed = int'(value_of("noise_seed"));
    endtask

    // capacitor with its own mismatch draw, 1 % over the root of the area in um2 for cap_cmim
    function automatic real drawn(input real nominal_ff);
        real sigma;
        sigma = cap_sigma_pct_um / 100.0 / $sqrt(nominal_ff / cap_density_ff_um2);
        return nominal_ff * (1.0 + sigma * $dist_normal(mismatch_seed, 0, 1000000) / NORMAL_SCALE);
    endfunction

    // differential pair of capacitors, one draw a side
    function automatic real drawn_pair(input real nominal_ff);
        return (drawn(nominal_ff) + drawn(nominal_ff)) / 2.0;
    endfunction

    function automatic real random_offset(input real sigma);
        return sigma * $dist_normal(offset_seed, 0, 1000000) / NORMAL_SCALE;
    endfunction

    task automatic draw();
        real beta, loop_gain;
        cs_a = drawn_pair(cs_a_nominal);
        cs_b = drawn_pair(cs_b_nominal);
        cs[1] = cs_a + cs_b;
        cf[1] = drawn_pair(cf_nominal[1]);
        for (int k = 2; k <= 6; k++) begin
            cs[k] = drawn_pair(cs_nominal[k]);
            cf[k] = drawn_pair(cf_nominal[k]);
        end

        // closed-loop gain error and the share of a step left after the amplification window
        for (int k = 1; k <= 6; k++) begin
            beta = cf[k] / (cs[k] + cf[k] + input_ff[k]);
            loop_gain = beta * 10.0 ** (gain_db[k] / 20.0);
            closed_loop[k] = 1.0 / (1.0 + 1.0 / loop_gain);
            residual[k] = $exp(-amplify_ns / tau_ns[k]);
        end

        threshold_upper[1] = vref / 4 + offset_upper + random_offset(stage1_offset_sigma);
        threshold_lower[1] = -vref / 4 + offset_lower + random_offset(stage1_offset_sigma);
        for (int k = 2; k <= 6; k++) begin
            threshold_upper[k] = vref / 4 + offset_upper + random_offset(latch_offset_sigma);
            threshold_lower[k] = -vref / 4 + offset_lower + random_offset(latch_offset_sigma);
        end
        flash_threshold[1] = -3 * vref / 4 + offset_flash + random_offset(latch_offset_sigma);
        flash_threshold[2] = -vref / 4 + offset_lower + random_offset(latch_offset_sigma);
        flash_threshold[3] = vref / 4 + offset_upper + random_offset(latch_offset_sigma);
    endtask

    // settled residue of a back-end stage; a bubble (high without low) drives the dac like +1
    function automatic real residue(input int k, input real v, input logic high, input logic low);
        real level;
        level = high ? 1.0 : (low ? 0.0 : -1.0);
        return ((1.0 + cs[k] / cf[k]) * v - cs[k] / cf[k] * level * vref) * closed_loop[k];
    endfunction

    function automatic real stage1_residue(input real v, input real level_a, input real level_b);
        return ((cs[1] + cf[1]) / cf[1] * v - (cs_a * level_a + cs_b * level_b) / cf[1] * vref)
               * closed_loop[1];
    endfunction

    // the op-amp leaves a share of the step from its previous output, which served its partner stage
    function automatic real settled(input int k, input real target, input real start);
        return target + (start - target) * residual[k];
    endfunction

    function automatic int decision(input logic high, input logic low);
        return int'(high) + int'(low) - 1;
    endfunction

    // weight that an exact back end would measure, noiseless, for the forced half steps
    function automatic real backend_exact(input real v);
        real value;
        int weight;
        logic high, low;
        value = 64.0;
        weight = 32;
        for (int k = 2; k <= 6; k++) begin
            high = v > threshold_upper[k];
            low = v > threshold_lower[k];
            value += weight * decision(high, low);
            v = residue(k, v, high, low);
            weight /= 2;
        end
        return value + v / (vref / 2);
    endfunction

    function automatic real exact_weight();
        real a_plus, a_minus, b_plus, b_minus;
        a_plus = backend_exact(stage1_residue(0.0, 1.0, 0.0));
        a_minus = backend_exact(stage1_residue(0.0, -1.0, 0.0));
        b_plus = backend_exact(stage1_residue(0.0, 0.0, 1.0));
        b_minus = backend_exact(stage1_residue(0.0, 0.0, -1.0));
        return (a_minus - a_plus + b_minus - b_plus) / 2.0;
    endfunction

    initial begin
        read_parameters();
        draw();
        true_w1 = exact_weight();
    end

    // op-amp outputs, shared by stages 1 and 2, 3 and 4, 5 and 6
    real out_a, out_b, out_c;
    real held [1:6];

    // each sample's back-end code and flash offset, carried along for the bench's checks
    int partial [1:6];
    int serial [1:6];
    int sample_count;
    int flash_backend;
    int flash_serial;
    int flash_offset_code;

    initial begin
        out_a = 0.0;
        out_b = 0.0;
        out_c = 0.0;
        for (int k = 1; k <= 6; k++) begin
            held[k] = 0.0;
            partial[k] = 0;
            serial[k] = -1;
        end
        sample_count = 0;
        flash_backend = -1;
        flash_serial = -1;
        flash_offset_code = -1;
        dh = '0;
        dl = '0;
        flash = '0;
    end

    // odd stages and the flash decide at the end of phi1
    always @(negedge clk) if (en) begin : odd_stages
        real sampled, target, shift, level_a, level_b;
        logic high, low;
        int d;

        // flash on stage 6
        shift = force_en ? (2.0 * cal_dither - 3.0) * vref / 16.0 : 0.0;
        for (int j = 1; j <= 3; j++) flash[j] <= held[6] > flash_threshold[j] + shift;
        flash_backend = 64 + partial[6] + int'(held[6] > flash_threshold[1] + shift)
                        + int'(held[6] > flash_threshold[2] + shift)
                        + int'(held[6] > flash_threshold[3] + shift) - 2;
        flash_serial = serial[6];
        flash_offset_code = force_en ? int'(cal_dither) : -1;

        // stages 5 and 3 on the even stages' residues
        for (int k = 5; k >= 3; k -= 2) begin
            high = held[k - 1] > threshold_upper[k];
            low = held[k - 1] > threshold_lower[k];
            dh[k] <= high;
            dl[k] <= low;
            target = residue(k, held[k - 1], high, low);
            if (k == 5) begin
                out_c = settled(5, target, out_c);
                held[5] = out_c;
            end else begin
                out_b = settled(3, target, out_b);
                held[3] = out_b;
            end
            partial[k] = partial[k - 1] + (1 << (7 - k)) * decision(high, low);
            serial[k] = serial[k - 1];
        end

        // stage 1 on the input, or on vcm under cal_short
        sampled = (cal_short ? 0.0 : vin) + noise_rms * $dist_normal(noise_seed, 0, 1000000) / NORMAL_SCALE;
        high = sampled > threshold_upper[1];
        low = sampled > threshold_lower[1];
        dh[1] <= high;
        dl[1] <= low;
        d = (high && low) ? 1 : (!high && !low) ? -1 : 0;
        level_a = d;
        level_b = d;
        if (force_en) begin
            level_a = force_sel ? 0.0 : (force_pol ? 1.0 : -1.0);
            level_b = force_sel ? (force_pol ? 1.0 : -1.0) : 0.0;
        end
        target = stage1_residue(sampled, level_a, level_b);
        out_a = settled(1, target, out_a);
        held[1] = out_a;
        partial[1] = 0;
        serial[1] = sample_count;
        sample_count++;
    end

    // even stages decide at the end of phi2
    always @(posedge clk) if (en) begin : even_stages
        real target;
        logic high, low;
        for (int k = 6; k >= 2; k -= 2) begin
            high = held[k - 1] > threshold_upper[k];
            low = held[k - 1] > threshold_lower[k];
            dh[k] <= high;
            dl[k] <= low;
            target = residue(k, held[k - 1], high, low);
            case (k)
                6: begin out_c = settled(6, target, out_c); held[6] = out_c; end
                4: begin out_b = settled(4, target, out_b); held[4] = out_b; end
                default: begin out_a = settled(2, target, out_a); held[2] = out_a; end
            endcase
            partial[k] = partial[k - 1] + (1 << (7 - k)) * decision(high, low);
            serial[k] = serial[k - 1];
        end
    end

endmodule
