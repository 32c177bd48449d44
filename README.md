# akimbo-pipe

akimbo-pipe is an 8-bit, 25 MS/s pipeline ADC for the IHP SG13G2 process (sg13_lv devices, 1.14 to
1.26 V, 0 to 100 °C). It sits beside a processor's power grid and digitises supply-droop waveforms. The
first stage samples the input directly, without a sample-and-hold: the stage-1 comparators hold the
input on capacitors that the MDAC's own top-plate drive opens, auto-zeroed resistive-load
preamplifiers amplify the held difference for the latches, and the ±Vref/4 redundancy absorbs what
remains. At start-up the logic measures the
stage-1 weight against the back end and uses it in the correction adder.

```
                 +---- opamp a ----+   +---- opamp b ----+   +---- opamp c ----+
inp, inn --> stage1 ---------> stage2 --> stage3 --> stage4 --> stage5 --> stage6 --> flash2
               | d1              | d2       | d3       | d4       | d5       | d6       | f
               v                 v          v          v          v          v          v
             adc_logic: capture, align, calibrate, correct --> code[7:0], cal_done
               +-- cal_short, force --> stage1
               +-- cal_dither --> flash2
clk --> clkgen --> phases and strobes to every stage
ibias, en --> bias --> every op-amp and preamp, threshold ladder, top-plate bias
```

## Results

The converter's datasheet, with every row's figure, its label and its run, the pins, the timing and
the plots, is doc/datasheet.rst. Figures come from transistor-level simulation at the four corners tt
(1.2 V, 27 °C), ss_hot (1.14 V, 100 °C), ss_cold (1.14 V, 0 °C) and ff_cold (1.26 V, 0 °C), with stage
1 and op-amp A drawn and extracted (Magic's extraction, each transistor's parallel fingers written as
one device of `m` copies by `make extracted`) and the rest of the converter from its schematics, and
from the real-number model (model/adc_model.sv) where a record is too long for transistors.

| bench | rows | figures (extracted stage 1 and op-amp A) | status |
|---|---|---|---|
| main | main_typical, main, power, agreement | 0.733 LSB at tt, 0.510 at ss_hot, 1.092 at ss_cold, 0.672 at ff_cold, W1 63.50, 63.75, 65.00 and 63.50, 1.932 mW at tt; agreement 0.393, 0.263, 0.364 and 0.373 LSB rms (default `chgtol`, one run a corner, circuit of commit 5d98a5c) | met |
| aperture | aperture, aperture_mismatch | 0.325, 0.302, 0.329 and 0.340 Vref at the corners, 0.324 to 0.388 over the 20 mismatch samples (sample 4 the worst) | met |
| noise | noise (stretch 0.3) | 0.324 to 0.345 mV rms at 100 °C | met, stretch missed |
| stability | opamp_gain, opamp_phase_margin, backend_phase_margin | 67.7 dB, 69.1° and 63.6° at worst; common-mode loops of op-amps B and C 125.5° at worst, op-amp A's stepped on its extraction with at most 0.16 % overshoot | met |
| settling | settling | 11.46 to 15.70 ns | met |
| startup | startup | 6 cycles at every corner | met |
| model | model_sndr, model_calibration | 48.07 to 48.15 dB (model), 561 cycles | met |
| logic | logic_bench, logic_reset | 0 failures of 94,370 checks, 0 unknown outputs | met |
| flow | flow_routing, flow_setup, flow_hold | 0 violations, 1.91 ns setup and 0.126 ns hold slack (extracted routing), 0.54 mW | met |
| `stage1.toml` | settling on Magic's own extraction of stage 1 | 11.55 to 14.97 ns (commit 5d98a5c) | met |
| `opamp_a.toml` | opamp_phase_margin on the extracted op-amp A alone | 68.1 to 80.9° | met |

The figures come from CI-16, `.ci/run` on a clean clone of commit 2ed3fe3, where
`signoff/adc.toml`, `signoff/stage1.toml` and `signoff/opamp_a.toml` each ended SIGNOFF PASS and the
three planted faults of `adc.toml` were caught. Commit 3a45061 then added a substrate tie to op-amp
A (CI-18 on commit 603cde7, 71 minutes: every row met but the agreement at ss_cold), and commit
5d98a5c widened stage 1's feedback switch four times, because at ss_cold its 10 kohm at mid-swing
rang op-amp A's loop and put the transistors 0.585 LSB rms from the model (design notes, Agreement
at ss_cold). On that circuit the main row's figures come from one `signoff sim signoff/adc.toml
main` run a corner, with the main bench integrating with the default `chgtol`, and
`stage1.toml`'s from `signoff run signoff/stage1.toml` (SIGNOFF PASS); the other rows were not rerun
on it, and CI-16's figures stand for them. On the schematic, CI-11 (commit e5efbc7) read 0.523 to
0.712 LSB and 0.298 to 0.332 Vref (datasheet). Stage 1 with op-amp A is drawn (252.02 × 103.50 µm,
0.0261 mm²), DRC clean and LVS matched, with every n+ diffusion outside NWell within 16.10 µm
of a substrate tie (the kit's LU.b allows 20 µm; printed by `make layout`, commit 3a45061), and
each of its drawn parts matches its own subcircuit (`make parts`). What is not met or not built is listed in `signoff/pending`, which CI prints: the CI time against
its budget.

### Time

CPU minutes of one run of each bench in CI-16, with every transient's step capped at 0.5 ns, each
ngspice a single-threaded process, printed by the command benches as `cpu_s`. The deck benches
(settling, start-up) print no CPU time, so their wall minutes in CI-16 are given.

| bench | CPU minutes a run | runs in CI |
|---|---|---|
| main | 80.9 (tt), 80.1 (ss_hot), 82.6 (ss_cold), 79.8 (ff_cold) with the default `chgtol` (single runs on commit 5d98a5c's circuit), against a budget of 40; 27.1 to 27.9 in CI-16 with `chgtol=1e-13` | 4 corners |
| aperture (four transients, started as cores come idle) | 10.4 to 10.7 at the corners, 9.6 to 11.4 over the samples | 4 corners, 20 samples, 4 for the preamp fault |
| settling (`adc.toml`) | 3.4 to 3.8 (wall) | 4 corners |
| settling (`stage1.toml`, Magic's extraction) | 3.8 to 4.3 (wall) | 4 corners |
| startup | 3.5 to 3.7 (wall) | 4 corners |
| noise, stability | 0.1 and 0.2 to 0.3 | 4 corners each |
| model | 0.4 to 0.6 | 4 corners, 4 for the feedback-capacitor fault |
| logic | 0.1 | one, and one for the divider fault |
| flow | 2.4 | one |

CI-16 passed in 59 minutes of wall time, against a budget of 60, a ceiling of 100 and an aim of 30:
the rows of `signoff/adc.toml` took 53 minutes (3158 s) and its three planted faults 7 (413 s), with
`signoff/stage1.toml` and `signoff/opamp_a.toml` done alongside. On the schematic, CI-11 took 54
minutes. Until CI-10 the aperture bench started its four transients at once among eight runs, and
the oversubscribed cores took about twice the CPU for the same work (main 42 to 44 CPU-minutes and
an aperture run 14 to 16 in CI-8, 102 minutes); the transients now start as cores come idle. What was
tried is in doc/design_notes.rst (CI time), and the time is listed in `signoff/pending`. CI-18 took
71 minutes. The main record, now integrated with the default `chgtol` (on the circuit before the
wider feedback switch a reltol 1e-4 record gave the same codes; `chgtol=1e-13` moves 6 to 9), takes 80 to 83 CPU-minutes a corner, so CI's rows now take
at least that long (the main bench's time-out is 120 minutes). CI-19 (commit a93e527) was stopped
after 24 minutes at a projected 115, and the landing of commit b639ee1 did not finish within its 120
minutes. `chgtol=3e-14` and `trtol=2` saved 1 to 15 % of a record but moved up to 3 codes a corner (none
at tt), so neither is set. The aperture bench's transients run at niceness 10 and `make signoff` starts the
drawn cells' configurations at niceness 5, so that the main records keep their cores. CI-20 (commit
e5c7235) then passed, every configuration SIGNOFF PASS, but took 132 minutes: the main records took
81.5 to 87.5 CPU-minutes and each aperture run 17.7 to 24.1, against about 10 before (design notes,
CI time). Measured side by side on one machine, the wider feedback switch costs nothing: the machines
of CI-20 and later are slower per CPU than those of CI-16 and CI-18 (a main record with
`chgtol=1e-13` near 45 CPU-minutes against 27 to 28), and CI's rows are bound by their total CPU.
With KLU in the aperture bench, CI-21 (commit 6a15fc1) took 113 minutes with every row met at CI-20's
figures, but the preamp fault's aperture run at ss_hot stopped with a time step too small, so the
fault was not caught and adc.toml failed; the bench is back on Sparse, as in CI-20.

### Crossed corners

Each block's shortest bench and the aperture bench ran once at six crossings of the specification's
ranges beyond the four locked corners, with stage 1 and op-amp A extracted (doc/crossed_corners.rst,
`make crossed` on commit d98395b, the stability runs repeated with the common-mode loop). Every row
is met, the aperture at 0.295 to 0.348 Vref, and only the noise stretch row is missed, at the three
hot crossings.

## Commands

Every step below installs what it needs on a fresh machine of this kind (Python packages from PyPI;
ngspice, Icarus Verilog and the IHP kit are part of the machine image). `make setup` makes a virtual
environment in `build/venv` that sees the packages of the `python3` on the PATH and adds what it
lacks, and every make target puts it first on the PATH. To call `signoff` by hand, put
`build/venv/bin` first on the PATH as well.

| command | what it does |
|---|---|
| `make setup sine` | converts the 64-sample sine on transistors at tt through CI's main bench (about 30 to 45 minutes), prints the peak and rms code error and writes `doc/sine_tt.png` |
| `make en-drop` | the main record with `en` low for 30 ns during calibration, outside CI |
| `make crossed` | each block's shortest bench and the aperture bench at six crossed corners, side by side, outside CI |
| `make bootstrap-stress` | every device's largest terminal voltages, the lowest bottom plate and the gate timing of a stage-1 input bootstrap at ff_cold and ss_hot, outside CI |
| `make comparator-timing` | the stage-1 comparators' freeze instants and lags against the MDAC's, their thresholds, the strobe and DAC enable after `tpl` and the decision's spare before the enables, at the four corners, outside CI |
| `make model-sweep` | the model's SNDR and SFDR against input frequency at tt, writes `doc/model_sndr.png` |
| `make aperture-bracket` | the aperture bench at ss_cold (another corner with `CORNER=tt`), then the landings around each decision change again 5 ps apart; prints the grid's figure and the bracketed one, outside CI |
| `make aperture-erf` | the aperture bench at ss_cold (or `CORNER=...`) with an error-function edge of 2 ns from 10 to 90 % in place of the ramp, outside CI |
| `make aperture-plot` | residue against landing at each corner from the aperture runs of `signoff run`, writes `doc/aperture_corners.png` |
| `make layout picture` | draws stage 1 with op-amp A, prints the farthest any n+ diffusion lies from a substrate tie, and writes `doc/stage1_layout.png` |
| `make extracted` | Magic's extraction of stage 1 and op-amp A, rewritten with each transistor's parallel fingers as one device of `m` copies; the netlists that `signoff/adc.toml` simulates |
| `make setup test` | the project's test command: pytest, then `make parts`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make slips` | applies each deliberate one-line bug under `tests/slips` to its own copy of the repository and prints the tests that catch it, outside CI |
| `make parts` | matches each drawn part of stage 1 (sampler, decision) against its own subcircuit with `signoff extract` (`layout/parts.toml`) |

`signoff` is the project's sign-off tool and must be installed on the machine. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| path | content |
|---|---|
| `spice/` | one block a file, hand-written subcircuits, and the top `adc.sp` |
| `rtl/adc_logic.sv` | capture, alignment, calibration sequencer with the flash dither, and correction |
| `model/` | the real-number model of the analog chain, with its equations and parameters |
| `flow/` | the OpenROAD flow script, configuration and constraints of the logic |
| `akimbo_pipe/` | measurements (sine fit, residue extraction), the command benches and the decks' post scripts |
| `bench/` | plain decks (settling, start-up), the supplies and front end that benches include, the co-simulation wrapper of the logic, and the testbenches around the model |
| `layout/` | the stage-1 layout: one script a part (`opamp_a.py`, `sampler.py`, `decision.py`), joined by `stage1.py` (`make layout`), `parts.toml` for `make parts`, and `picture.py` for the PNG (`make picture`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs and the planted faults |
| `sweeps/` | configurations for runs too long for CI, used by make targets |
| `doc/` | design notes, the design review, the crossed corners and the plots |
