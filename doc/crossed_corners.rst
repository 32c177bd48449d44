Crossed corners
===============

The specification allows any process corner of the kit, a supply from 1.14 to 1.26 V, a temperature
from 0 to 100 °C and either corner of the resistors, capacitors and bipolars. CI judges four corners
(tt, ss_hot, ss_cold and ff_cold). Each block's shortest bench was also run once at six crossings of
these ranges, outside CI, and the results are recorded here.

The crossings are defined in ``sweeps/crossed.toml``, which includes ``signoff/adc.toml``, so the
benches, cells and limits are exactly those of CI. ``make crossed`` runs every bench below into
``build/crossed/<bench>_<corner>``, ``CROSSED_JOBS`` runs at a time (4 unless set), goes on past a failed
run and prints each row's verdict at the end. A whole pass takes about 110 CPU-minutes, most of it
the six aperture runs.

============  =======  ======  ======  ============================
Crossing      Process  Supply  Temp    Resistor, capacitor, bipolar
============  =======  ======  ======  ============================
ss_cold_high  ss       1.26 V  0 °C    wcs
ff_hot_low    ff       1.14 V  100 °C  bcs
sf_cold_low   sf       1.14 V  0 °C    typical
fs_hot_low    fs       1.14 V  100 °C  typical
ss_hot_bcs    ss       1.14 V  100 °C  bcs
ff_cold_wcs   ff       1.26 V  0 °C    wcs
============  =======  ======  ======  ============================

Results
-------

Every figure comes from a simulation with stage 1 and op-amp A drawn and extracted (``make extracted``)
and the other blocks from their schematics, as in CI. ``make crossed`` ran on commit d98395b, each run
as ``signoff sim sweeps/crossed.toml BENCH --corner NAME --samples 0 --out build/crossed/RUN``, in 22
minutes of wall time and 108 CPU-minutes. The stability runs were repeated by the same command after
the stability bench gained its common-mode loop, and their figures are those of the bench as committed
with this page. The aperture, stability, start-up and settling benches ran at all six crossings, and
the noise bench at the three crossings whose temperature is that of its row (100 °C). Every transient
ran with its step capped at 0.5 ns. The main bench was not run.

=========  ====================  ============  =============  ============  ================  =========  ======================
Bench      Row                   Crossing      Figure         Limit         Status            Label      Run folder
=========  ====================  ============  =============  ============  ================  =========  ======================
aperture   aperture              ss_cold_high  0.3149 Vref    ≤ 0.4 Vref    met               extracted  aperture_ss_cold_high
aperture   aperture              ff_hot_low    0.3325 Vref    ≤ 0.4 Vref    met               extracted  aperture_ff_hot_low
aperture   aperture              sf_cold_low   0.3223 Vref    ≤ 0.4 Vref    met               extracted  aperture_sf_cold_low
aperture   aperture              fs_hot_low    0.3116 Vref    ≤ 0.4 Vref    met               extracted  aperture_fs_hot_low
aperture   aperture              ss_hot_bcs    0.2949 Vref    ≤ 0.4 Vref    met               extracted  aperture_ss_hot_bcs
aperture   aperture              ff_cold_wcs   0.3476 Vref    ≤ 0.4 Vref    met               extracted  aperture_ff_cold_wcs
stability  opamp_gain            ss_cold_high  72.38 dB       ≥ 50 dB       met               extracted  stability_ss_cold_high
stability  opamp_phase_margin    ss_cold_high  78.64°         ≥ 60°         met               extracted  stability_ss_cold_high
stability  backend_phase_margin  ss_cold_high  68.93°         ≥ 60°         met               extracted  stability_ss_cold_high
stability  opamp_gain            ff_hot_low    66.35 dB       ≥ 50 dB       met               extracted  stability_ff_hot_low
stability  opamp_phase_margin    ff_hot_low    70.82°         ≥ 60°         met               extracted  stability_ff_hot_low
stability  backend_phase_margin  ff_hot_low    70.38°         ≥ 60°         met               extracted  stability_ff_hot_low
stability  opamp_gain            sf_cold_low   71.34 dB       ≥ 50 dB       met               extracted  stability_sf_cold_low
stability  opamp_phase_margin    sf_cold_low   74.02°         ≥ 60°         met               extracted  stability_sf_cold_low
stability  backend_phase_margin  sf_cold_low   66.4°          ≥ 60°         met               extracted  stability_sf_cold_low
stability  opamp_gain            fs_hot_low    67.68 dB       ≥ 50 dB       met               extracted  stability_fs_hot_low
stability  opamp_phase_margin    fs_hot_low    75.86°         ≥ 60°         met               extracted  stability_fs_hot_low
stability  backend_phase_margin  fs_hot_low    75.4°          ≥ 60°         met               extracted  stability_fs_hot_low
stability  opamp_gain            ss_hot_bcs    67.75 dB       ≥ 50 dB       met               extracted  stability_ss_hot_bcs
stability  opamp_phase_margin    ss_hot_bcs    71.42°         ≥ 60°         met               extracted  stability_ss_hot_bcs
stability  backend_phase_margin  ss_hot_bcs    69.64°         ≥ 60°         met               extracted  stability_ss_hot_bcs
stability  opamp_gain            ff_cold_wcs   72.81 dB       ≥ 50 dB       met               extracted  stability_ff_cold_wcs
stability  opamp_phase_margin    ff_cold_wcs   77.76°         ≥ 60°         met               extracted  stability_ff_cold_wcs
stability  backend_phase_margin  ff_cold_wcs   71.69°         ≥ 60°         met               extracted  stability_ff_cold_wcs
startup    startup               ss_cold_high  6 cycles       ≤ 16 cycles   met               extracted  startup_ss_cold_high
startup    startup               ff_hot_low    6 cycles       ≤ 16 cycles   met               extracted  startup_ff_hot_low
startup    startup               sf_cold_low   6 cycles       ≤ 16 cycles   met               extracted  startup_sf_cold_low
startup    startup               fs_hot_low    6 cycles       ≤ 16 cycles   met               extracted  startup_fs_hot_low
startup    startup               ss_hot_bcs    6 cycles       ≤ 16 cycles   met               extracted  startup_ss_hot_bcs
startup    startup               ff_cold_wcs   6 cycles       ≤ 16 cycles   met               extracted  startup_ff_cold_wcs
settling   settling              ss_cold_high  13.659 ns      ≤ 17 ns       met               extracted  settling_ss_cold_high
settling   settling              ff_hot_low    12.561 ns      ≤ 17 ns       met               extracted  settling_ff_hot_low
settling   settling              sf_cold_low   13.397 ns      ≤ 17 ns       met               extracted  settling_sf_cold_low
settling   settling              fs_hot_low    13.448 ns      ≤ 17 ns       met               extracted  settling_fs_hot_low
settling   settling              ss_hot_bcs    15.636 ns      ≤ 17 ns       met               extracted  settling_ss_hot_bcs
settling   settling              ff_cold_wcs   12.449 ns      ≤ 17 ns       met               extracted  settling_ff_cold_wcs
noise      noise                 ff_hot_low    0.3381 mV rms  ≤ 0.4 mV rms  met               extracted  noise_ff_hot_low
noise      noise_stretch         ff_hot_low    0.3381 mV rms  ≤ 0.3 mV rms  missed (stretch)  extracted  noise_ff_hot_low
noise      noise                 fs_hot_low    0.334 mV rms   ≤ 0.4 mV rms  met               extracted  noise_fs_hot_low
noise      noise_stretch         fs_hot_low    0.334 mV rms   ≤ 0.3 mV rms  missed (stretch)  extracted  noise_fs_hot_low
noise      noise                 ss_hot_bcs    0.38 mV rms    ≤ 0.4 mV rms  met               extracted  noise_ss_hot_bcs
noise      noise_stretch         ss_hot_bcs    0.38 mV rms    ≤ 0.3 mV rms  missed (stretch)  extracted  noise_ss_hot_bcs
=========  ====================  ============  =============  ============  ================  =========  ======================

Every row is met at every crossing, except the noise stretch row, which gates nothing and is missed
at the three hot crossings by 0.034 to 0.080 mV rms. The aperture reads 0.295 to 0.348 Vref, and the
noise row at ss_hot_bcs keeps 5 % of margin. Each op-amp's common-mode loop, broken on the back-end
op-amp and stepped on the extracted op-amp A, shows at least 124.4° of phase margin (ss_hot_bcs) and
at most 1.8 % overshoot of an output kick (fs_hot_low).

On the schematic (``make crossed CROSSED_JOBS=3`` on commit bc00c74) the same rows were met, with the
aperture at 0.296 to 0.324 Vref, settling at 8.92 to 13.09 ns and noise at 0.304 to 0.318 mV rms.

Earlier misses
--------------

On the comparators that tracked the input until ``p1`` fell, the aperture read 0.4033 Vref at
ss_cold_high (0.4046 with gear integration at ``reltol=1e-4``), because the sub-ADC decided as if it
sampled about 0.07 ns after the MDAC (design review, G1). The comparators now sample on ``tpl``, and
the same crossing reads 0.2959 Vref. The start-up deck stopped with a time step too small at
ss_cold_high and fs_hot_low under its earlier 2 ns maximum step. Those stops were Newton failures into
NaN after a step long enough to carry latches through their regeneration (design notes, Time step
too small at a clock edge), and with the step capped at 0.5 ns the deck runs through at every
crossing.
