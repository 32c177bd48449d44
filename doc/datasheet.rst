akimbo-pipe datasheet
=====================

akimbo-pipe is an 8-bit, 25 MS/s pipeline analog-to-digital converter for the IHP SG13G2 process
(sg13_lv devices). It digitises supply-droop waveforms beside a processor's power grid. Six 1.5-bit
stages and a 2-bit flash resolve a 0.8 Vpp differential input. The first stage samples the input
directly, with no sample-and-hold. The stage-1 comparators hold the input on capacitors of their own,
whose top plates the MDAC's top-plate drive opens, so the sub-ADC and the MDAC sample on the same edge.
Auto-zeroed resistive-load preamplifiers then amplify the held difference for the latches, and the
±Vref/4 redundancy absorbs what remains. At start-up the
logic measures the stage-1 weight W1 against the back end, with the flash thresholds dithered, and
uses it in the correction adder.

.. contents::
   :local:

Operation
---------

The converter samples on every fall of ``clk``. A sample reaches ``code`` on the fifth rise of
``clk`` after it is taken. When ``en`` rises, the bias bank starts, the logic waits 16 cycles, and the
calibration sequencer forces each half of the stage-1 sampling capacitor to ±Vref/2 with the input
shorted to ``vcm`` (levels A+, A-, B+ and B-). At each level it flushes 6 cycles and sums 2^7 back-end
codes, with the flash thresholds stepped through four offsets (-3, -1, +1 and +3 Vref/16) in equal
shares. W1 is kept with two fractional bits:

   W1 = (ΣA- - ΣA+ + ΣB- - ΣB+) / 2^8

After a last flush of 6 cycles the weight is stored and ``cal_done`` rises, 561 rises of ``clk``
after ``en`` (558 cycles of the sequencer, two of reset release and one to store W1). Until then the
output uses W1 = 64. The output is ``B + round(W1 d1) + 64``, clipped to 0 to 255, where B is the
back-end code and d1 the stage-1 decision, with ``round`` taken half away from zero. The output is
also 255 whenever d1 = +1 and B = 127, and 0 whenever d1 = -1 and B = 0, so an input beyond full
scale reads an end code at any W1. ``en`` low or ``rst_n`` low clears the sequencer at once, and
calibration starts again on the second or third rise of ``clk`` after both are high, depending on
where in the period the later one rises.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - pin
     - dir
     - description
   * - ``inp``, ``inn``
     - in
     - differential input, 0.6 V common mode, full scale ±0.4 V differential
   * - ``refp``, ``refn``, ``vcm``
     - in
     - references 0.8 V and 0.4 V and common mode 0.6 V, each with 10 pF of on-chip decoupling
   * - ``ibias``
     - in
     - 20 µA bias current, sunk by a diode-connected NMOS
   * - ``clk``
     - in
     - 25 MHz sample clock, 50 % duty
   * - ``rst_n``
     - in
     - reset of the logic, active low and asynchronous; its fall clears every register at once, and the registers are released on the second or third rise of ``clk`` after
       it rises
   * - ``en``
     - in
     - enable, asynchronous; low powers the bias down, clears the calibration and holds ``code``
   * - ``code[7:0]``
     - out
     - offset-binary output, registered on the rise of ``clk``
   * - ``cal_done``
     - out
     - high once the start-up calibration has finished
   * - ``avdd``, ``avss``, ``dvdd``, ``dvss``
     - supply
     - analog and logic supplies, 1.14 to 1.26 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.2 V (1.14 to 1.26 V)
   * - temperature
     - 0 to 100 °C
   * - Vref (``refp - refn``)
     - 0.4 V, so one LSB is 3.125 mV at the input
   * - input source
     - 100 Ω a pin, edges of 2 ns (10 to 90 %)
   * - clock source
     - 50 Ω, 0.2 ns edges, into the pin's pad, protection and wiring (about 200 fF, estimated)

Timing
------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - sample rate
     - 25 MS/s, period 40 ns
   * - sampling edge
     - the fall of ``clk``, delayed by the top-plate drive less the sampling network's lag: the MDAC
       samples 0.53 ns after it at tt, 0.78 ns at ss_hot, 0.74 ns at ss_cold and 0.37 ns at
       ff_cold, and the comparators 9 to 25 ps earlier (``make comparator-timing`` on commit d98395b,
       extracted)
   * - stage-1 decision and DAC drive
     - the DAC enables rise 2.46 ns (ff_cold) to 4.72 ns (ss_hot) after the top plates open, for
       inputs 40 mV or more from a threshold (same run); nearer one a latch may resolve later
   * - latency
     - 5 rises of ``clk`` from the sampling edge to ``code``
   * - start-up of the analog part
     - 6 cycles after ``en`` rises, at every corner
   * - calibration
     - 561 cycles from the rise of ``en`` to ``cal_done``
   * - ``rst_n`` and ``en`` low
     - at least 2 ns, about seven times the 0.28 ns minimum pulse that the slow Liberty gives the
       flops' clear at the routed transition
   * - ``code`` after ``en`` falls
     - ``cal_done`` falls at once. ``code`` is loaded on the next two or three rises of ``clk`` and
       then held until the second or third rise after ``en`` rises again. The held code may come from
       decisions made while the bias powers down, and it is never flagged by ``cal_done``.

Results
-------

The rows below are the specification's, with the figure at each corner, its label and the run
that made it. "Extracted" means stage 1 and op-amp A drawn and extracted (Magic's extraction with each
transistor's parallel fingers written as one device of ``m`` copies, ``make extracted``) and the rest
of the converter from its schematics. Model figures take their block parameters from simulations of
the same netlists at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 24 10 34 10 12 10

   * - row
     - limit
     - figure (tt, ss_hot, ss_cold, ff_cold)
     - label
     - run
     - status
   * - main_typical: peak code error of the 64-sample sine at -1 dBFS after calibration, tt
     - ≤ 1.5 LSB
     - 0.733 (rms 0.323, W1 = 63.50)
     - extracted
     - S2
     - met
   * - main: the same at every corner
     - ≤ 1.5 LSB
     - 0.733, 0.510, 1.092, 0.672 (W1 = 63.50, 63.75, 65.00, 63.50); 0.712, 0.523, 0.607, 0.621 on
       the schematic (CI-11)
     - extracted
     - S2
     - met
   * - power: converting, tt, every supply and reference
     - ≤ 6.5 mW
     - 1.932 (1.866 at ss_hot, 1.626 at ss_cold, 2.110 at ff_cold)
     - extracted
     - S2
     - met
   * - aperture: stage-1 residue for a 2 ns edge landing within 1 ns
     - ≤ 0.4 Vref
     - 0.325, 0.302, 0.329, 0.340; 0.298, 0.310, 0.314, 0.308 on the schematic (CI-11)
     - extracted
     - CI-16
     - met
   * - aperture_mismatch: the same over 20 fixed-seed samples at tt
     - ≤ 0.4 Vref
     - 0.324 to 0.388 (sample 4 the worst; 0.297 to 0.332 on the schematic, CI-11)
     - extracted
     - CI-16
     - met
   * - noise: input-referred, 100 °C, estimate from ``.noise``
     - ≤ 0.4 mV rms
     - 0.324, 0.345, 0.345, 0.327
     - extracted
     - CI-16
     - met (stretch 0.3 missed)
   * - opamp_gain: op-amp A DC gain at a feedback factor of 0.5
     - ≥ 50 dB
     - 71.0, 67.7, 70.8, 73.0
     - extracted
     - CI-16
     - met
   * - opamp_phase_margin: op-amp A, worse of its two uses
     - ≥ 60°
     - 74.8, 78.8, 79.7, 69.1; 74.8, 79.4, 80.9, 68.1 in ``opamp_a.toml`` on Magic's own extraction
     - extracted
     - CI-16
     - met
   * - backend_phase_margin: op-amps B and C in their four uses
     - ≥ 60°
     - 70.0, 76.5, 73.3, 63.6
     - schematic (op-amps B and C are not drawn)
     - CI-16
     - met
   * - settling: -Vref then +Vref on successive samples, to 0.25 LSB, timed from the rise of φ2
     - ≤ 17 ns
     - 12.76, 15.70, 15.43, 11.46 (CI-16); 12.59, 14.29, 14.97, 11.55 in ``stage1.toml`` on Magic's own
       extraction (S2)
     - extracted
     - CI-16
     - met
   * - startup: cycles from ``en`` until every op-amp and bias has settled
     - ≤ 16 cycles
     - 6 at each corner
     - extracted
     - CI-16
     - met
   * - model_sndr: 11.9 MHz at -1 dBFS after calibration, 4096 samples
     - ≥ 47 dB
     - 48.14, 48.07, 48.15, 48.15
     - model
     - CI-16
     - met (stretch 48 met)
   * - model_calibration: cycles from the rise of ``en`` to ``cal_done``
     - ≤ 1024 cycles
     - 561 at each corner
     - model
     - CI-16
     - met
   * - agreement: model against transistors, rms of the difference of their code errors
     - ≤ 0.5 LSB rms
     - 0.393, 0.263, 0.364, 0.373
     - model, extracted
     - S2
     - met
   * - logic_bench: failures of the self-checking bench around the model
     - 0
     - 0 of 94,370 checks, at stored W1 of 56.25, 63.25, 66.25 and 72.00
     - model
     - CI-16
     - met
   * - logic_reset: unknown outputs after reset in Icarus
     - 0
     - 0 of 1,405 checks
     - model
     - CI-16
     - met
   * - flow_routing, flow_setup, flow_hold: the logic through the stock OpenROAD flow, slow and fast, 5 % derate
     - 0, ≥ 0 ns, ≥ 0 ns
     - 0 violations, 1.91 ns setup, 0.126 ns hold
     - extracted (routed logic)
     - CI-16
     - met

Other figures of CI-16: the logic's power from the flow is 0.54 mW (typical Liberty, vectorless). In
the model bench a stage 1 whose true W1 is 63.30 stores 63.25 with the dither and 63.00 without it. With ``en`` held low from 1480 to
1510 ns during calibration, the main record at tt recalibrated to W1 = 64.00 and read 0.704 LSB peak
and 0.243 LSB rms agreement (``make en-drop``, recorded in commit 64edbf0 on the earlier comparators,
schematic; not rerun since). The three planted faults of ``adc.toml`` were caught in CI-16: the
preamp fault, drawn in the layout as well, reads 0.613 to 0.699 Vref of aperture. Each op-amp's
common-mode loop is shown in the stability bench. Op-amps B and C, cut at their CMFB, have 16.2 to
18.5 dB of common-mode loop gain, 34.7 to 44.1 MHz crossover and 125.5 to 128.4° of margin
(schematic). Op-amp A's extraction cannot be cut, so it is stepped: an output kick returns with no
overshoot within 7.0 to 11.1 ns, and a 2.5 fC step onto ``cm_ctrl`` overshoots by at most 0.16 % and
settles to 1 % within 15.4 to 21.0 ns.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - run
     - what
   * - CI-11
     - ``.ci/run`` on a clean clone of commit e5efbc7 with an empty HOME, every converter row on the
       schematic: pytest, ``make parts``, and ``signoff/adc.toml``, ``signoff/stage1.toml`` and
       ``signoff/opamp_a.toml`` each SIGNOFF PASS, in 54 minutes
   * - CI-16
     - ``.ci/run`` on a clean clone of commit 2ed3fe3 with an empty HOME, stage 1 and op-amp A
       extracted in ``signoff/adc.toml``: pytest, ``make parts``, and the three configurations each
       SIGNOFF PASS, in 59 minutes
   * - S2
     - single runs on the circuit of commit 5d98a5c, which widens stage 1's feedback switch four times,
       with the main bench integrating with the default ``chgtol``: ``signoff sim signoff/adc.toml
       main`` at each corner and ``signoff run signoff/stage1.toml`` (SIGNOFF PASS). The rows that
       name CI-16 were not rerun on this circuit; the record before it, and how the integration moved
       the codes, are in the design notes (Agreement at ss_cold)

Plots
-----

The sine below is the main bench's 64-sample record at -1 dBFS after calibration at tt (extracted, CI-16),
folded onto one period with its best-fit sine, and its code error at each sample against the
±1.5 LSB limit.

.. image:: sine_tt.png
   :alt: sine and code error at tt

The stage-1 residue at the sampling edge against the landing time of a 2 ns full-scale step, rising
and falling, is shown at each corner (extracted, CI-16). Open markers show each residue line carried to
the next landing where the stage-1 decision changes. Every point stays below the 0.4 Vref limit. The bench's
edge is a 2.5 ns linear ramp. An error-function edge of the same 2 ns from 10 to 90 %, which crosses
the thresholds about 25 % faster, gives 0.312 Vref at ss_cold against 0.314 with the ramp (``make
aperture-erf``, schematic, commit d186379).

.. image:: aperture_corners.png
   :alt: residue against landing at each corner

SNDR and SFDR against input frequency come from the behavioural model at tt, with block parameters
from schematic simulations, calibrated once, 4096 samples at -1 dBFS (``make model-sweep``). SNDR stays
at 48.2 dB, 0.7 dB below an ideal 8-bit converter. The model has no front-end bandwidth or aperture
error, so this curve does not predict a loss at high input frequency.

.. image:: model_sndr.png
   :alt: model SNDR and SFDR against input frequency

Layout
------

Stage 1 with op-amp A is drawn with the kit's PCells in KLayout (``layout/``, ``make layout``):
252.0 × 103.5 µm, 0.0261 mm², DRC clean and LVS matched. Every n+ diffusion outside NWell lies
within 16.10 µm of a substrate tie, where the kit's latch-up rule LU.b allows 20 µm (printed by
``make layout``, drawn, commit 3a45061). The sampling capacitors form a common-centroid
array with a ring of dummies, and op-amp A's input pair is common-centroid. Each comparator's two
halves are mirrored about its own axis, with both nets of every pair on one track and avss shields
between the clocks and the held nets. tp1 enters at the top edge of stage 1 and reaches the farthest
gate of the top-plate drive over 161.0 µm of wire. The drive sits in the sampler, and the comparators take tpl from it.
The rest of the converter is not drawn yet.

.. image:: stage1_layout.png
   :alt: stage 1 layout
