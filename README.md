# akimbo-pipe

akimbo-pipe is an 8-bit, 25 MS/s pipeline ADC for the IHP SG13G2 process (sg13_lv devices, 1.14 to
1.26 V, 0 to 100 °C). It sits beside a processor's power grid and digitises supply-droop waveforms. The
first stage samples the input directly, without a sample-and-hold: auto-zeroed resistive-load
preamplifiers ahead of the stage-1 latches make the sub-ADC and the MDAC see the same input at the
sampling edge, and the ±Vref/4 redundancy absorbs what remains. At start-up the logic measures the
stage-1 weight against the back end and uses it in the correction adder.

```
                 +---- opamp a ----+   +---- opamp b ----+   +---- opamp c ----+
inp, inn --> stage1 ---------> stage2 --> stage3 --> stage4 --> stage5 --> stage6 --> flash2
               | d1              | d2       | d3       | d4       | d5       | d6       | f
               v                 v          v          v          v          v          v
             adc_logic: capture, align, calibrate, correct --> code[7:0], cal_done
               +-- cal_short, force --> stage1
clk --> clkgen --> phases and strobes to every stage
ibias, en --> bias --> every op-amp and preamp, threshold ladder, top-plate bias
```

## Results

Figures come from transistor-level simulation. The four corners are tt (1.2 V, 27 °C), ss_hot
(1.14 V, 100 °C), ss_cold (1.14 V, 0 °C) and ff_cold (1.26 V, 0 °C). Stage 1 and op-amp A are drawn
(doc/stage1_layout.png, 225.4 × 94.9 µm, 0.0214 mm² with op-amp A), DRC clean and LVS matched, and
their own configurations (`signoff/stage1.toml`, `signoff/opamp_a.toml`) simulate the extraction. The
converter's configuration (`signoff/adc.toml`) still simulates the schematic of stage 1, because the
aperture bench on the extracted stage 1 misses at ss_cold (see below), so its rows labelled extracted
are judged on the schematic and say so.

Runs named below:

| run | what |
|---|---|
| CI-2 | `.ci/run` on a clean clone of commit 96653bb, the benches as they stand |
| CI-1 | `.ci/run` on a clean clone of commit 9024278, with KLU in the main and aperture benches |
| sim | `signoff sim CONFIG BENCH --corner C` on the working tree at the commit named |
| crossed | the runs that `make crossed` lists, called one by one at commit c99cdf3 (doc/crossed_corners.rst) |

| row | limit | figure | label | run | status |
|---|---|---|---|---|---|
| main_typical: peak code error of the 64-sample sine at -1 dBFS after calibration, tt | ≤ 1.5 LSB | 0.714 (rms 0.270, W1 = 64.00) | schematic | CI-2 | met |
| main: the same at every corner | ≤ 1.5 LSB | ss_hot 0.512, ss_cold 0.576; at ff_cold ngspice stops at a clock edge with a time step too small (4.06 µs; 2.42 µs with KLU in CI-1) | schematic | CI-2 | no figure at ff_cold, pending |
| power: converting, tt, every supply and reference | ≤ 6.5 mW | 1.760 | schematic | CI-2 | met |
| aperture: stage-1 residue for a 2 ns edge landing within 1 ns | ≤ 0.4 Vref | tt 0.311, ss_hot 0.323, ss_cold 0.347, ff_cold 0.345 | schematic | CI-2 | met |
| aperture on the extracted stage 1 | ≤ 0.4 Vref | ss_cold 0.4651 | extracted | sim, sweeps/extracted.toml | missed, pending |
| aperture_mismatch: the same over 20 fixed-seed samples at tt | ≤ 0.4 Vref | 0.312 to 0.365 in 19 samples; sample 14 stops at a clock edge (0.98 µs) with a time step too small at `refp` | schematic | CI-2 | no figure for sample 14, pending |
| noise: input-referred, 100 °C, estimate from `.noise` | ≤ 0.4 mV rms | tt 0.301, ss_hot 0.294, ss_cold 0.294, ff_cold 0.313 | schematic | CI-2 | met (stretch 0.3 met at ss_hot and ss_cold only) |
| opamp_gain: op-amp A DC gain at β = 0.5 | ≥ 50 dB | tt 70.9, ss_hot 67.7, ss_cold 70.8, ff_cold 73.0 | schematic | CI-2 | met |
| opamp_phase_margin: op-amp A, worse of its two uses | ≥ 60° | tt 78.3, ss_hot 82.1, ss_cold 83.3, ff_cold 73.1 | schematic | CI-2 | met |
| opamp_phase_margin in `opamp_a.toml`: op-amp A alone | ≥ 60° | tt 76.1, ss_hot 80.7, ss_cold 82.2, ff_cold 69.5 | extracted | CI-2 (`SIGNOFF PASS opamp_a`) | met |
| backend_phase_margin: op-amps B and C in their four uses | ≥ 60° | tt 69.9, ss_hot 76.5, ss_cold 73.3, ff_cold 63.4 | schematic | CI-2 | met |
| settling: -Vref then +Vref on successive samples, to 0.25 LSB | ≤ 17 ns | tt 10.58, ss_hot 13.65, ss_cold 14.32, ff_cold 9.71 | schematic | CI-2 | met |
| settling in `stage1.toml`: extracted stage 1 with op-amp A | ≤ 17 ns | tt 12.48, ss_hot 15.54, ss_cold 15.39, ff_cold 11.14 | extracted stage 1; clock generator, bias and stage 2 schematic | CI-2 | figures under the limit, but signoff judges the row on the schematic while the bench runs undrawn cells beside stage 1, pending |
| startup: cycles from `en` until every op-amp and bias has settled | ≤ 16 cycles | 6 at every corner | schematic | CI-2 | met |
| model_sndr, model_calibration, agreement | | the behavioural model is not built yet | model | | pending |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | | the logic's bench and its flow script are not built yet | | | pending |

The main bench runs trapezoidal integration with `chgtol=1e-13` and `rshunt=1e12`, which the
converter's hour in CI needs. Against a record with the default charge tolerance at tt (0.576 LSB peak, 0.280 LSB rms,
1.759 mW, 76 minutes) it changes 6 of the 64 codes by one code each (doc/design_notes.rst,
Simulation speed). The logic passes its own testbench in pytest (`tests/logic/tb_adc_logic.sv`:
calibration with unequal capacitor halves, a ramp after calibration, reset and a sub-cycle `en`
pulse).

![sine at tt](doc/sine_tt.png)

### Time

Wall minutes of each run in CI-2, one single-threaded ngspice process a core with eight running at
once. CPU time was not recorded apart; the main record's process waits on its co-simulated logic
for about a quarter of its wall time.

| bench | minutes a run | runs in CI |
|---|---|---|
| main | 30 to 32 (ff_cold stops at 27) | 4 corners |
| aperture | 10 to 12 | 4 corners, 20 samples, 4 for the planted fault |
| settling (adc.toml, stage1.toml) | about 6 (schematic), 9 (extracted) | 4 corners each |
| startup | 3 to 5 | 4 corners |
| noise, stability | under 1 | 4 corners each |

In CI-2 the check of `signoff/adc.toml` took 59 minutes of wall time on 8 cores and its planted fault
18 more, then `opamp_a.toml` about 1 and `stage1.toml` about 12, so the whole CI took about 90
minutes, against an aim of 30 and a budget of 60 (another CI run shared the cores during the last
half hour). The 24 aperture runs and the four main records dominate it.

### Crossed corners

Each block's shortest bench ran once at six crossings of the specification's ranges beyond the four
locked corners (doc/crossed_corners.rst, `make crossed`). Every row was met except two cases at ss,
1.26 V, 0 °C: the aperture bench reads 0.4033 Vref, and the start-up bench stops in the supply ramp
with a time step too small. Both are listed in `signoff/pending`.

## Commands

Every step below installs what it needs on a fresh machine of this kind (Python packages from PyPI;
ngspice, Icarus Verilog and the IHP kit are part of the machine image).

| command | what it does |
|---|---|
| `make setup sine` | converts the 64-sample sine on transistors at tt through CI's main bench (about 30 to 45 minutes), prints the peak and rms code error and writes `doc/sine_tt.png` |
| `make en-drop` | the main record with `en` low for 30 ns during calibration, outside CI |
| `make crossed` | each block's shortest bench at six crossed corners, outside CI |
| `make setup test` | the project's test command: pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`signoff` is the project's sign-off tool and must be installed on the machine. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| path | content |
|---|---|
| `spice/` | one block a file, hand-written subcircuits, and the top `adc.sp` |
| `rtl/adc_logic.sv` | capture, alignment, calibration sequencer and correction |
| `akimbo_pipe/` | measurements (sine fit, residue extraction), the command benches and the decks' post scripts |
| `bench/` | plain decks (settling, start-up), the supplies and front end that benches include, and the co-simulation wrapper of the logic |
| `layout/` | the stage-1 layout: one script a part (`opamp_a.py`, `sampler.py`, `decision.py`), joined by `stage1.py` (`make layout`), and `picture.py` for the PNG (`make picture`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, the logic testbench and the planted faults |
| `sweeps/` | configurations for runs too long for CI, used by make targets |
| `doc/` | design notes, the design review, the crossed corners and the plots |
