# Behavioural model

`adc_model.sv` is a real-number model of the analog chain for Icarus Verilog (`iverilog -g2012`). It
drives the same `adc_logic` as the transistors and takes the differential input `vin` (inp - inn) in
volts, so full scale is ±Vref = ±0.4 V.

Each stage is a flip-around MDAC. Its settled residue is

    ((Cs + Cf) / Cf * v - Cs / Cf * d * Vref) / (1 + 1 / (A * beta)),  beta = Cf / (Cs + Cf + Cin)

where stage 1's DAC term is `(Cs_a * d_a + Cs_b * d_b) / Cf * Vref` with its two halves apart. The
op-amp output then keeps `exp(-amplify_ns / tau)` of the step from its previous value, which is the
residue of the other stage that shares it. Every capacitor gets its own draw of
`cap_sigma_pct_um / sqrt(area)` percent from `mismatch_seed`, one a side, and the two sides are
averaged. Comparator thresholds carry the measured shift and a random offset from `offset_seed`. The
input noise is added to every stage-1 sample from `noise_seed`, under `cal_short` too.

## Timing

Odd stages and the flash decide at the fall of `clk`, even stages at the rise, so the logic's capture
edges see settled decisions. Stage 1 samples `vin`, or zero under `cal_short`, at the fall, and uses
the force inputs present at that fall. While `force_en` is high the three flash thresholds move by
`(2 * cal_dither - 3) * Vref / 16`. A sample reaches `code` on the fifth rise after it is taken.

## Parameters

The file named by `+model_parameters=FILE` holds one `name value` a line. A missing, repeated or
unknown name stops the run with `$fatal`. `k` is the stage, 1 to 6.

| name | unit | meaning |
|---|---|---|
| `vref_v` | V | differential reference |
| `stage1_cs_a_ff`, `stage1_cs_b_ff` | fF | stage-1 sampling capacitor halves a and b, a side |
| `stagek_cs_ff` (k = 2 to 6) | fF | sampling capacitor, a side |
| `stagek_cf_ff` | fF | feedback capacitor, a side |
| `stagek_input_ff` | fF | rest of the summing node, with the op-amp's input |
| `stagek_gain_db` | dB | op-amp DC gain in that stage's use |
| `stagek_tau_ns` | ns | closed-loop time constant in that use |
| `amplify_ns` | ns | amplification window |
| `cap_sigma_pct_um` | % µm | capacitor mismatch coefficient |
| `cap_density_ff_um2` | fF/µm² | capacitor density, for the area |
| `offset_upper_v`, `offset_lower_v`, `offset_flash_v` | V | threshold shift of the latch at +Vref/4, at -Vref/4 and of the flash latch at -3Vref/4 |
| `stage1_offset_sigma_v`, `latch_offset_sigma_v` | V | random comparator offset, stage 1 and the rest |
| `noise_rms_v` | V | input-referred noise |
| `mismatch_seed`, `offset_seed`, `noise_seed` | | seeds |

`true_w1` holds the weight that an exact back end would measure for the forced half steps,
computed from the drawn values before the run.

## Bench

`akimbo_pipe/model_bench.py` writes the file at each corner from block simulations:

| parameter | from |
|---|---|
| capacitors and summing-node rest | ac current into each stage's held summing node at 1 MHz, stage 1's sampler and the `stage` cell with the unit of each instance in `spice/adc.sp` |
| op-amp gain, input capacitance and time constant | the stability bench's loop in each use, gain as T(0)/β and bandwidth from the crossover at β = 0.5, scaled to the stage's own β |
| threshold shifts | a plain `latch` with bench thresholds, swept up and down by 4 mV over 16 strobes each way |

These are taken as given, not simulated: the amplification window (18 ns, the timing budget), the
stage-1 comparator's random offset (10 mV at 3 sigma, the error budget), 10 mV of random offset for
a plain latch, the capacitor mismatch coefficient of `cap_cmim`, and 0.4 mV of input noise. The
threshold ladder is taken as exact. The linear time constant leaves out slewing, so the model's
settling is optimistic. Stage 1's preamps are not simulated here, so stage 1 uses the plain latch's
threshold shifts.

The testbench `bench/model_tb.sv` runs one of four modes (`+mode=`): `weight` prints `true_w1`,
`calibration` runs the start-up calibration, `sine` then converts a coherent sine, and `stimulus`
converts the inputs of a file with the weight held at `+w1_quarters`. `+no_dither` holds the model's
`cal_dither` at zero. After calibration it checks that every summed sample of each level is the
back-end code that the model made for it, and counts the samples at each flash offset.
