Crossed corners
===============

The specification allows any process corner of the kit, a supply from 1.14 to 1.26 V, a temperature
from 0 to 100 °C and either corner of the resistors, capacitors and bipolars. CI judges four corners
(tt, ss_hot, ss_cold and ff_cold). Each block's shortest bench was also run once at six crossings of
these ranges, outside CI, and the results are recorded here.

The crossings are defined in ``sweeps/crossed.toml``, which includes ``signoff/adc.toml``, so the
benches, cells and limits are exactly those of CI. ``make crossed`` runs every bench below one after
another into ``build/crossed/<bench>_<corner>``, goes on past a failed run and prints each row's verdict
at the end. A whole pass takes about 75 CPU-minutes.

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

Every figure comes from a simulation of the schematics, run as ``signoff sim sweeps/crossed.toml
BENCH --corner NAME --samples 0 --out build/crossed/RUN``. The stability, start-up and settling benches
ran at all six crossings, and the noise bench at the three crossings whose temperature is that of its
row (100 °C). The aperture bench ran at ss_cold_high and ff_hot_low only. The main bench was not run.
Run folders are under ``build/crossed``. The stability, settling and noise figures are from commit
c99cdf3, and so are the aperture figures, from the bench on gear integration with its rising and
falling steps in one transient. The start-up figures are from the deck as it is now, at
``rshunt=1e12``, on the circuits of c99cdf3 with the flash dither added.

=========  ====================  ============  =============  ============  ===================================  =========  ======================
Bench      Row                   Crossing      Figure         Limit         Status                               Label      Run folder
=========  ====================  ============  =============  ============  ===================================  =========  ======================
stability  opamp_gain            ss_cold_high  72.34 dB       ≥ 50 dB       met                                  schematic  stability_ss_cold_high
stability  opamp_phase_margin    ss_cold_high  82.2°          ≥ 60°         met                                  schematic  stability_ss_cold_high
stability  backend_phase_margin  ss_cold_high  68.88°         ≥ 60°         met                                  schematic  stability_ss_cold_high
stability  opamp_gain            ff_hot_low    66.39 dB       ≥ 50 dB       met                                  schematic  stability_ff_hot_low
stability  opamp_phase_margin    ff_hot_low    74.27°         ≥ 60°         met                                  schematic  stability_ff_hot_low
stability  backend_phase_margin  ff_hot_low    70.3°          ≥ 60°         met                                  schematic  stability_ff_hot_low
stability  opamp_gain            sf_cold_low   71.33 dB       ≥ 50 dB       met                                  schematic  stability_sf_cold_low
stability  opamp_phase_margin    sf_cold_low   77.66°         ≥ 60°         met                                  schematic  stability_sf_cold_low
stability  backend_phase_margin  sf_cold_low   66.24°         ≥ 60°         met                                  schematic  stability_sf_cold_low
stability  opamp_gain            fs_hot_low    67.67 dB       ≥ 50 dB       met                                  schematic  stability_fs_hot_low
stability  opamp_phase_margin    fs_hot_low    79.17°         ≥ 60°         met                                  schematic  stability_fs_hot_low
stability  backend_phase_margin  fs_hot_low    75.38°         ≥ 60°         met                                  schematic  stability_fs_hot_low
stability  opamp_gain            ss_hot_bcs    67.74 dB       ≥ 50 dB       met                                  schematic  stability_ss_hot_bcs
stability  opamp_phase_margin    ss_hot_bcs    74.99°         ≥ 60°         met                                  schematic  stability_ss_hot_bcs
stability  backend_phase_margin  ss_hot_bcs    69.66°         ≥ 60°         met                                  schematic  stability_ss_hot_bcs
stability  opamp_gain            ff_cold_wcs   72.82 dB       ≥ 50 dB       met                                  schematic  stability_ff_cold_wcs
stability  opamp_phase_margin    ff_cold_wcs   81.45°         ≥ 60°         met                                  schematic  stability_ff_cold_wcs
stability  backend_phase_margin  ff_cold_wcs   71.5°          ≥ 60°         met                                  schematic  stability_ff_cold_wcs
startup    startup               ss_cold_high  6 cycles       ≤ 16 cycles   met                                  schematic  startup_ss_cold_high
startup    startup               ff_hot_low    6 cycles       ≤ 16 cycles   met                                  schematic  startup_ff_hot_low
startup    startup               sf_cold_low   6 cycles       ≤ 16 cycles   met                                  schematic  startup_sf_cold_low
startup    startup               fs_hot_low    6 cycles       ≤ 16 cycles   met                                  schematic  startup_fs_hot_low
startup    startup               ss_hot_bcs    6 cycles       ≤ 16 cycles   met                                  schematic  startup_ss_hot_bcs
startup    startup               ff_cold_wcs   5 cycles       ≤ 16 cycles   met                                  schematic  startup_ff_cold_wcs
settling   settling              ss_cold_high  11.094 ns      ≤ 17 ns       met                                  schematic  settling_ss_cold_high
settling   settling              ff_hot_low    10.249 ns      ≤ 17 ns       met                                  schematic  settling_ff_hot_low
settling   settling              sf_cold_low   12.24 ns       ≤ 17 ns       met                                  schematic  settling_sf_cold_low
settling   settling              fs_hot_low    10.694 ns      ≤ 17 ns       met                                  schematic  settling_fs_hot_low
settling   settling              ss_hot_bcs    12.053 ns      ≤ 17 ns       met                                  schematic  settling_ss_hot_bcs
settling   settling              ff_cold_wcs   10.397 ns      ≤ 17 ns       met                                  schematic  settling_ff_cold_wcs
noise      noise                 ff_hot_low    0.3173 mV rms  ≤ 0.4 mV rms  met                                  schematic  noise_ff_hot_low
noise      noise_stretch         ff_hot_low    0.3173 mV rms  ≤ 0.3 mV rms  missed (stretch)                     schematic  noise_ff_hot_low
noise      noise                 fs_hot_low    0.3038 mV rms  ≤ 0.4 mV rms  met                                  schematic  noise_fs_hot_low
noise      noise_stretch         fs_hot_low    0.3038 mV rms  ≤ 0.3 mV rms  missed (stretch)                     schematic  noise_fs_hot_low
noise      noise                 ss_hot_bcs    0.318 mV rms   ≤ 0.4 mV rms  met                                  schematic  noise_ss_hot_bcs
noise      noise_stretch         ss_hot_bcs    0.318 mV rms   ≤ 0.3 mV rms  missed (stretch)                     schematic  noise_ss_hot_bcs
aperture   aperture              ss_cold_high  0.4033 Vref    ≤ 0.4 Vref    missed                               schematic  aperture_ss_cold_high
aperture   aperture              ff_hot_low    0.3528 Vref    ≤ 0.4 Vref    met                                  schematic  aperture_ff_hot_low
=========  ====================  ============  =============  ============  ===================================  =========  ======================

The noise stretch row gates nothing and is missed at all three crossings, by 0.004 to 0.018 mV rms.
The slowest block at start-up was op-amp A, except at ff_cold_wcs, where it was ``vtop``.

Misses and failures
-------------------

No circuit was changed for these runs. Each case below gives what the logs and waveforms showed. The
two start-up failures were met with the deck's earlier options (no ``rshunt``), and both crossings now
run through (see the last entry).

Aperture at ss_cold_high
   Gear integration at ``reltol=1e-4`` reads 0.4046 Vref here, so the miss is not an error of the
   bench's tolerance. Trapezoidal integration read 0.3544 Vref, because it moves tp1's edge against
   the latch strobe (design notes, Simulation speed). In the bench's own run the residue reached 0.3645 Vref at the landing of +0.449 ns, where the sub-ADC still decided
   0, and the bench carried that line to the next landing (+0.498 ns, decision 1), which gives 0.4033
   Vref. Both polarities give the same figure within 0.0001 Vref. The decision changes between -0.350
   and -0.305 ns and between +0.449 and +0.498 ns, while the residue crosses zero near 0 ns. The middle
   decision therefore spans about 0.80 ns against the 0.625 ns that the ±Vref/4 thresholds give at 0.32
   V/ns, and its upper edge lies 0.16 ns late. At ss_cold_high the stage-1 comparators thus decide as
   if they sampled the input about 0.07 ns after the MDAC, with thresholds about 28 % wider than
   ±Vref/4. At ff_hot_low the same span runs from about -0.43 to +0.28 ns (0.71 ns wide), and the worst
   residue (0.3528 Vref) sits at its lower edge.

Start-up at ss_cold_high
   ngspice stopped at 44.3 ns, during the supply ramp and before ``en`` rises at 130 ns, with a time
   step too small at ``refp``. In the last 1.5 ns before the stop the outputs of op-amp A moved by up
   to 0.12 V, and ``ib_a`` rose to 56 mV while the bias bank was still disabled. A copy of the same
   deck run outside signoff with ``method=gear`` reached 221.9 ns and stopped in the same way, 1.9 ns
   after a clock edge, 2.3 cycles after ``en``. Op-amp A's output common mode was then still falling
   (0.85 V at 180 ns, 0.69 V at 220 ns), so the record is too short to tell whether the converter
   starts.

Start-up at fs_hot_low
   ngspice stopped at 420.6 ns, 0.6 ns after a clock edge, with a time step too small at ``refp``,
   after six singular-matrix warnings at a node of the bias bank's reference ladder
   (``xadc.xbias.xladder5``). The saved waveforms showed nothing abnormal up to the stop. Over the last
   three cycles the output common modes of op-amps A, B and C moved by at most 7 mV, to 0.616, 0.597
   and 0.598 V, and every bias node by less than 0.4 mV. The same deck with ``method=gear`` outside
   signoff reached 580.9 ns and stopped in the same way, 0.9 ns after a clock edge, with no
   singular-matrix warning. On that partial record op-amp A's common mode settles within 5 mV 5.2
   cycles after ``en``, so the converter appears to start, but the row has no figure and counts as
   failed.

Both start-up failures name ``refp``, which the bench feeds through 5 ohm. The deck runs with
trapezoidal integration, ``reltol=1e-3``, KLU and ``chgtol=1e-13``. The gear runs are diagnostics and
give no row a figure.

Start-up with other solver options
   Run again without KLU, the start-up bench read 6 cycles at fs_hot_low and still stopped at
   ss_cold_high. With ``rshunt=1e12``, gear integration at ``reltol=1e-4`` or ``abstol=1e-9``, it ran
   through at ss_cold_high in some of these runs but stopped at other corners instead, among them
   ss_cold and ff_cold, every time at the start of a clock rise and mostly naming ``refp`` (design
   notes, Time step too small at a clock edge). Those runs still held ``chgtol=1e-13``.

   Rerun at commit c47385d, the two stops repeat to the step (44.3 ns at ss_cold_high, 420.6 ns at
   fs_hot_low). The saved decks without ``chgtol=1e-13`` ran through at ss_cold_high but stopped at
   140 ns at fs_hot_low, and a 7 Ω rsil resistor in series with each 10 pF decoupling MIM moved the
   ss_cold_high stop to 24.2 ns, so neither is a cure.

   Once the deck ran at the default charge tolerance, it stopped at ss_cold (30.9 ns) and
   ss_cold_high (260 ns) without KLU. With ``reltol=1e-3``, KLU and ``rshunt=1e12`` it ran through at
   the four locked corners and at all six crossings (6 cycles everywhere, 5 at ff_cold_wcs), so the
   deck now runs with these options.
