Crossed corners
===============

The specification allows any process corner of the kit, a supply from 1.14 to 1.26 V, a temperature
from 0 to 100 °C and either corner of the resistors, capacitors and bipolars. CI judges four corners
(tt, ss_hot, ss_cold and ff_cold). Each block's shortest bench was also run once at six crossings of
these ranges, outside CI, and the results are recorded here.

The crossings are defined in ``sweeps/crossed.toml``, which includes ``signoff/adc.toml``, so the
benches, cells and limits are exactly those of CI. ``make crossed`` runs every bench below into
``build/crossed/<bench>_<corner>``, ``CROSSED_JOBS`` runs at a time (4 unless set), goes on past a failed
run and prints each row's verdict at the end. A whole pass takes about 160 CPU-minutes, most of it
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

Every figure comes from a simulation of the schematics, run by ``make crossed CROSSED_JOBS=3`` on
commit bc00c74, each as ``signoff sim sweeps/crossed.toml BENCH --corner NAME --samples 0 --out
build/crossed/RUN``. The aperture, stability, start-up and settling benches ran at all six crossings,
and the noise bench at the three crossings whose temperature is that of its row (100 °C). Every
transient ran with its step capped at 0.5 ns. The main bench was not run.

=========  ====================  ============  =============  ============  ================  =========  ======================
Bench      Row                   Crossing      Figure         Limit         Status            Label      Run folder
=========  ====================  ============  =============  ============  ================  =========  ======================
aperture   aperture              ss_cold_high  0.2959 Vref    ≤ 0.4 Vref    met               schematic  aperture_ss_cold_high
aperture   aperture              ff_hot_low    0.2988 Vref    ≤ 0.4 Vref    met               schematic  aperture_ff_hot_low
aperture   aperture              sf_cold_low   0.2961 Vref    ≤ 0.4 Vref    met               schematic  aperture_sf_cold_low
aperture   aperture              fs_hot_low    0.3018 Vref    ≤ 0.4 Vref    met               schematic  aperture_fs_hot_low
aperture   aperture              ss_hot_bcs    0.3238 Vref    ≤ 0.4 Vref    met               schematic  aperture_ss_hot_bcs
aperture   aperture              ff_cold_wcs   0.3186 Vref    ≤ 0.4 Vref    met               schematic  aperture_ff_cold_wcs
stability  opamp_gain            ss_cold_high  72.34 dB       ≥ 50 dB       met               schematic  stability_ss_cold_high
stability  opamp_phase_margin    ss_cold_high  82.2°          ≥ 60°         met               schematic  stability_ss_cold_high
stability  backend_phase_margin  ss_cold_high  68.88°         ≥ 60°         met               schematic  stability_ss_cold_high
stability  opamp_gain            ff_hot_low    66.39 dB       ≥ 50 dB       met               schematic  stability_ff_hot_low
stability  opamp_phase_margin    ff_hot_low    74.27°         ≥ 60°         met               schematic  stability_ff_hot_low
stability  backend_phase_margin  ff_hot_low    70.3°          ≥ 60°         met               schematic  stability_ff_hot_low
stability  opamp_gain            sf_cold_low   71.33 dB       ≥ 50 dB       met               schematic  stability_sf_cold_low
stability  opamp_phase_margin    sf_cold_low   77.66°         ≥ 60°         met               schematic  stability_sf_cold_low
stability  backend_phase_margin  sf_cold_low   66.24°         ≥ 60°         met               schematic  stability_sf_cold_low
stability  opamp_gain            fs_hot_low    67.67 dB       ≥ 50 dB       met               schematic  stability_fs_hot_low
stability  opamp_phase_margin    fs_hot_low    79.17°         ≥ 60°         met               schematic  stability_fs_hot_low
stability  backend_phase_margin  fs_hot_low    75.38°         ≥ 60°         met               schematic  stability_fs_hot_low
stability  opamp_gain            ss_hot_bcs    67.74 dB       ≥ 50 dB       met               schematic  stability_ss_hot_bcs
stability  opamp_phase_margin    ss_hot_bcs    74.99°         ≥ 60°         met               schematic  stability_ss_hot_bcs
stability  backend_phase_margin  ss_hot_bcs    69.66°         ≥ 60°         met               schematic  stability_ss_hot_bcs
stability  opamp_gain            ff_cold_wcs   72.82 dB       ≥ 50 dB       met               schematic  stability_ff_cold_wcs
stability  opamp_phase_margin    ff_cold_wcs   81.45°         ≥ 60°         met               schematic  stability_ff_cold_wcs
stability  backend_phase_margin  ff_cold_wcs   71.5°          ≥ 60°         met               schematic  stability_ff_cold_wcs
startup    startup               ss_cold_high  6 cycles       ≤ 16 cycles   met               schematic  startup_ss_cold_high
startup    startup               ff_hot_low    6 cycles       ≤ 16 cycles   met               schematic  startup_ff_hot_low
startup    startup               sf_cold_low   6 cycles       ≤ 16 cycles   met               schematic  startup_sf_cold_low
startup    startup               fs_hot_low    6 cycles       ≤ 16 cycles   met               schematic  startup_fs_hot_low
startup    startup               ss_hot_bcs    6 cycles       ≤ 16 cycles   met               schematic  startup_ss_hot_bcs
startup    startup               ff_cold_wcs   5 cycles       ≤ 16 cycles   met               schematic  startup_ff_cold_wcs
settling   settling              ss_cold_high  9.726 ns       ≤ 17 ns       met               schematic  settling_ss_cold_high
settling   settling              ff_hot_low    8.919 ns       ≤ 17 ns       met               schematic  settling_ff_hot_low
settling   settling              sf_cold_low   12.986 ns      ≤ 17 ns       met               schematic  settling_sf_cold_low
settling   settling              fs_hot_low    9.547 ns       ≤ 17 ns       met               schematic  settling_fs_hot_low
settling   settling              ss_hot_bcs    13.094 ns      ≤ 17 ns       met               schematic  settling_ss_hot_bcs
settling   settling              ff_cold_wcs   11.501 ns      ≤ 17 ns       met               schematic  settling_ff_cold_wcs
noise      noise                 ff_hot_low    0.3173 mV rms  ≤ 0.4 mV rms  met               schematic  noise_ff_hot_low
noise      noise_stretch         ff_hot_low    0.3173 mV rms  ≤ 0.3 mV rms  missed (stretch)  schematic  noise_ff_hot_low
noise      noise                 fs_hot_low    0.3038 mV rms  ≤ 0.4 mV rms  met               schematic  noise_fs_hot_low
noise      noise_stretch         fs_hot_low    0.3038 mV rms  ≤ 0.3 mV rms  missed (stretch)  schematic  noise_fs_hot_low
noise      noise                 ss_hot_bcs    0.318 mV rms   ≤ 0.4 mV rms  met               schematic  noise_ss_hot_bcs
noise      noise_stretch         ss_hot_bcs    0.318 mV rms   ≤ 0.3 mV rms  missed (stretch)  schematic  noise_ss_hot_bcs
=========  ====================  ============  =============  ============  ================  =========  ======================

Every row is met at every crossing, except the noise stretch row, which gates nothing and is missed
at the three hot crossings by 0.004 to 0.018 mV rms. The aperture reads 0.296 to 0.324 Vref, within
the 0.35 aimed for.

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
