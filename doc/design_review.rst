Design review
=============

The plan of the converter was reviewed before design started, a second review of the plan and the
specification followed, and the converter was reviewed again after its fourth landing. Each finding below is a failing case worked through the plan. The table gives
its severity, the fix that was made and the test or run that covers it. A finding whose part is not built
yet names the pending row under which it waits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A full-scale step landing 1 ns after the sampling edge reads 0.50 with an ideal stage, and the
       landings at 0 and 0.5 ns sample 100 mV away from the thresholds, so they never probe the
       comparators.
     - Blocks the aperture rows
     - 2 ns edge taken as 10 to 90 % of a 2.5 ns ramp, landed at its 50 % point. Stage-1 units of
       125 fF. Landings at ±1, ±0.5 and 0 ns, every 50 ps within 0.2 ns of each threshold crossing and
       every 100 ps elsewhere, in one transient (see C1).
     - ``aperture`` bench at every corner, ``aperture_mismatch`` over 20 samples
   * - R2
     - With a 4-cycle flush the first sample of each calibration level still belongs to the previous
       level, so W1 reads near 36 instead of 64.
     - Blocks the main rows and the model
     - Latency of 5 rises, flush of 6 cycles, N = 1 in the transistor run (32 cycles).
     - ``logic`` bench (distinct B at each level, first summed sample of each level, stored W1); ``main`` prints
       each level's mean and spread from the samples the logic accumulated, and W1 as the logic holds
       it and as computed from those samples
   * - R3
     - A forced half step lands on the middle flash threshold, so the noiseless calibration reads W1 = 63
       against 63.78.
     - Blocks the model SNDR, costs main margin
     - Flash thresholds at -3Vref/4, -Vref/4 and +Vref/4 so the forced levels sit mid-code. W1 kept with
       two fractional bits and ``round(W1 d1)`` taken half away from zero.
     - ``main`` bench; ``model`` bench (``model_sndr`` at every corner)
   * - R4
     - A model that repeats the noiseless calibration moves W1 by one code at a third of the corners and
       fails the agreement row.
     - Blocks the agreement row
     - The model takes the W1 that the logic computed on transistors.
     - ``agreement`` figure of ``main`` when the model lands (pending)
   * - R5
     - Tian's loop gain is Aβ with β near 0.45 once the op-amp input capacitance is counted, so a 56 dB
       op-amp reads 49 dB, and the stage-2 use is judged at the wrong β.
     - Blocks the op-amp rows
     - Cs trimmed in each use so that β is exactly 0.5 with the real load. DC gain reported as T(0)/β.
     - ``stability`` bench at every corner; op-amp A extracted alone in ``opamp_a.toml`` (see C2)
   * - R6
     - The comparator allowance left out op-amp A's offset and the skew between the top-plate switch and
       the latch strobe, which sum to 74 to 81 mV against 60.
     - Costs margin, likely fails the mismatch run
     - Top-plate switch and latch strobe driven from one edge through matched buffer chains. Op-amp A's
       input pair sized for 5 mV at 3 sigma.
     - ``aperture_mismatch`` over 20 samples; clock generator skew figure in the design notes
   * - R7
     - The plan had no CPU budget, and one start-up for each aperture landing would take hours.
     - Costs margin
     - All landings in one transient after one start-up. ``main`` allowed 60 minutes. Each bench's CPU
       time recorded.
     - CI wall time and bench times in the README
   * - R8
     - A configuration of kind models runs no DRC, LVS or extraction, so the layout fault has nothing to
       fail and a drawn stage 1 is never compared with its schematic.
     - Blocks the layout fault and the drawn core
     - ``signoff/stage1.toml`` of kind analog with one row on stage 1, and a layout key on stage 1 in
       ``signoff/adc.toml``.
     - ``stage1.toml`` (DRC, LVS, extraction, settling) and its layout fault; the layout keys of stage 1
       and op-amp A in ``adc.toml``, whose rows run on their extraction in CI (CI-14)
   * - R9
     - A sub-cycle ``en`` pulse powers the bias down but a two-flop synchroniser misses it, so the
       calibration goes on averaging during the restart.
     - Minor
     - ``en`` low and ``rst_n`` low clear the sequencer asynchronously, released synchronously.
     - ``logic`` bench (a sub-cycle ``en`` pulse, and ``en`` and ``rst_n`` each dropped during calibration,
       clear the sequencer and calibration repeats to the same count and W1)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Preamps that lag the MDAC by 0.22 ns decide wrongly for a step landing 0.6 ns before the edge and
       leave a residue of 0.425 Vref, while the nearest tested landings read 0.35 and 0.36.
     - Can hide an aperture failure
     - The aperture bench sweeps the whole ±1 ns every 100 ps, adds every 50 ps within 0.2 ns of each
       threshold crossing, and at each change of decision carries the residue line of each side to the
       neighbouring landing before taking the maximum. Within one decision the residue is linear in the
       landing, so the carried lines bound the residue between grid points.
     - ``aperture`` bench; ``tests/test_residue.py`` (extension across a decision change)
   * - C2
     - The op-amp rows are extracted figures, but op-amp A and its capacitors sit inside the drawn stage 1,
       so Tian's probe cannot be inserted nor Cs trimmed on the extracted cell.
     - Blocks the extracted op-amp rows
     - Op-amp A to be drawn as its own subcell with its own layout key, and the stability bench built on
       that extracted op-amp with the trimmed capacitors outside it.
     - ``opamp_a.toml``: the stability bench on the extracted op-amp A alone, Cs trimmed outside it
   * - C3
     - With 0.4 mV of noise against a 3.125 mV code, averaging cannot resolve W1's fractional bits, and a
       true W1 of 63.3 is stored as 63.75, costing about 1 dB of SNDR.
     - Costs the model SNDR row
     - The flash thresholds step through four offsets Vref/8 apart during each calibration sum, from a
       switched ladder of the flash's own, scheduled by the summed sample.
     - ``model`` bench: a stage 1 whose true W1 is 63.30 stores 63.25 with the dither and 63.00 without
       it (``w1_case_*`` figures); ``logic`` bench (a quarter of each level's samples at each offset)
   * - C4
     - Op-amp A is never reset, so a -Vref then +Vref input asks stage 1 to move 0.8 V, while a settling
       test started from balance moves only 0.4 V.
     - Can hide a settling failure
     - The settling bench runs stage 2 actively and applies -Vref and +Vref on successive samples,
       reporting the slower of the two directions.
     - ``settling`` bench

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The main record cost about 80 CPU-minutes a corner with gear integration, so CI cut it off at 30
       minutes and the main and power rows were unmet although the converter worked at tt.
     - Blocks the main and power rows in CI
     - Integration method, solver and tolerances chosen a bench by its result (design notes, Simulation
       speed). The transistor run's calibration waits 8 cycles, since start-up settles within 6. The
       settling and start-up records shortened to 10 and 18 cycles.
     - Each bench's CPU time and the CI wall time in the README
   * - F2
     - At ss_cold the sampling network lagged the input by 131 ps and a step landing +0.37 ns after the
       edge left 0.456 Vref.
     - Blocks the aperture row at ss_cold
     - Local inverters inside stage 1 drive the top-plate switches.
     - ``aperture`` at every corner
   * - F3
     - Mismatch sample 15 read 0.4001 Vref at tt.
     - Blocks ``aperture_mismatch``
     - F2's fix. The comparator and op-amp A offsets have not been checked against their 10 mV and
       6 mV budgets over the samples.
     - ``aperture_mismatch`` over 20 samples (0.312 to 0.365 Vref in the CI run of commit cb82d8b, samples 8 and 14 after one rerun)
   * - F4
     - Op-amp A shared the ``opamp`` cell with op-amps B and C, so it could not be drawn and extracted
       alone.
     - Blocks the extracted op-amp rows
     - ``opamp_a`` is a cell of its own, placed by stage 1, with its own configuration.
     - ``opamp_a.toml`` at every corner (69.5 to 82.2 degrees on the extraction in the CI run of commit cb82d8b)
   * - F5
     - The d_cosim wrapper sat in ``rtl/adc_logic.sv`` and stopped Yosys's reader.
     - Blocks the flow
     - The wrapper is in ``bench/adc_logic_cosim.sv``; ``rtl/`` holds only the synthesisable logic.
     - ``flow`` bench (Yosys reads ``rtl/adc_logic.sv`` alone)
   * - F6
     - Input noise read 0.388 mV at ss_hot against 0.4, with op-amp A at 0.248 mV.
     - Costs margin
     - After F10's correction the total reads 0.294 mV at ss_hot, 26 % under the row, so op-amp A is
       left as it is until the extracted figure is known.
     - ``noise`` at every corner, on the extracted stage 1 in CI (CI-14)
   * - F7
     - The plan kept the main bench's 30-minute limit with a 36-minute record.
     - Blocks the main rows
     - ``minutes = 60`` for main, raised to 90 once the capped records ran at about 80 % of a core
       in CI (design notes, CI time).
     - CI run
   * - F8
     - Reversed plates on one unit leave the same capacitor between the same nets, so an LVS that
       treats a MIM's terminals alike would pass the layout fault.
     - Blocks the layout fault
     - LVS tells a MIM's plates apart (checked on netgen's netlist), but reversing one unit's plates
       would mean moving its neighbours in this array, so the planted slip lands one unit's top plate
       on the other summing line.
     - The layout fault in ``stage1.toml``, caught by ``lvs``
   * - F9
     - The plan said both that kind models runs no extraction and that its rows run on extracted
       netlists.
     - Minor
     - Kind models extracts a cell with a layout key for simulation and judges no DRC or LVS there.
     - The layout keys in ``adc.toml``; signoff notes each row's cells simulated from the schematic
   * - F10
     - The sampling term read 0.2415 mV where kT/C gives 0.144 mV, because it read the top plates.
     - Costs margin, misleads F6
     - The estimate reads the voltage across the capacitors and must read 2kT/C for a lone switch
       within 5 %.
     - ``noise`` bench at every run (``lone_switch_mv`` against ``lone_switch_ktc_mv``)
   * - F11
     - The dither reached no summed sample, and forced samples reached ``code`` after ``cal_done``.
     - Minor, a product flaw
     - ``cal_dither`` set three rises ahead of the sample it dithers, and a final flush of 6 cycles, with
       W1 stored a rise ahead of ``cal_done``.
     - ``logic`` bench (dither shares, no code after ``cal_done`` from a forced sample, first flagged
       code corrected with the stored W1); ``model`` bench (``cal_cycles``)
   * - F12
     - A record with ``en`` low for 30 ns during calibration stopped with 'timestep too small' at
       6.18 µs.
     - Blocks a row at random
     - The stops are Newton failures into NaN after a step long enough to carry latches through their
       regeneration (G11). Every transient caps its step at 0.5 ns, and no bench reruns a stopped
       transient.
     - ``make en-drop``; every transistor row in CI

Review after the fourth landing
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The latches integrated for 70 to 170 ps after a strobe taken from ``clkgen``, and the preamps
       tracked the input until ``p1`` fell, so the two comparators decided 110 to 173 ps apart and one
       decided 155 ps after the MDAC at ss, 1.26 V, 0 °C (0.4033 Vref).
     - Blocks the aperture rows on the extraction and at a crossed corner
     - Each comparator samples on ``tpl``: a charge-distribution input whose top plates ``tpl`` opens
       with the MDAC's, and whose bottom plates then move to the thresholds. The strobe is taken from
       ``tpl`` inside stage 1.
     - ``aperture`` at every corner and over 20 samples; ``make crossed``; ``make comparator-timing`` for both freeze instants. ``aperture`` and ``aperture_mismatch`` on the extraction in CI (CI-14)
   * - G2
     - ``tp1``, its local drive and ``tpl`` ran on adjacent Metal3 tracks, and the MDAC sampled 42 to
       61 ps later than on the schematic.
     - Blocks the aperture on the extraction
     - Stage-1 layout redrawn on shielded tracks, with the strobe derived from ``tpl`` beside the
       latches. The comparators and op-amp A's inputs are redrawn mirrored and shielded; the sampler's
       tracks are not.
     - ``make pairs``; ``make comparator-timing``, on the extraction since the layout keys are in ``adc.toml``; ``aperture`` on the extraction in CI (CI-14)
   * - G3
     - ``p2``, ``st1`` and ``sum1n``'s neighbour coupled into one side of differential nodes (13 mV at a
       comparator input, 26 mV of residue offset).
     - Blocks the aperture and costs the main row on the extraction
     - Mirrored, named and shielded tracks, and a pair list of the extraction. Done for the comparators
       and op-amp A's inputs; ``p1``'s spine moved from under the sum1p riser to halfway between the
       risers (P5); ``p2`` still meets one sampler bottom plate (9.17 fF), which a driven plate absorbs.
     - ``make pairs``; ``main`` and ``agreement`` on the extraction in CI (CI-14)
   * - G4
     - The agreement row ran the model with input noise, mismatch and random offsets against a noiseless
       transistor run.
     - Blocks the agreement at random
     - The main bench runs the model with none of them and with the transistors' W1.
     - ``agreement`` at every corner; ``tests/test_main_agreement.py``
   * - G5
     - The noise bench simulated a copy of the sampling network typed into the bench.
     - Blocks the noise row as specified
     - Noise decks built from the ``stage1`` and ``opamp_a`` netlists.
     - ``noise`` at every corner
   * - G6
     - Carrying a residue line across a decision change overstates the worst by up to 0.04 Vref, and
       the bench's linear edge crosses the thresholds slower than a smooth one.
     - Costs margin
     - CI keeps its grid and carried line. ``make aperture-bracket`` reruns each decision change at 5 ps
       outside CI, and ``make aperture-erf`` runs an error-function edge at ss_cold.
     - ``make aperture-bracket`` (tt, 0.3117 Vref on the grid, 0.3080 bracketed) and ``make aperture-erf`` (ss_cold, 0.3857 Vref), both run on the previous comparators (commit 6a89e30)
   * - G7
     - No bench broke the common-mode loops, and the hold forced 0.600 V where the CMFB settles 30 to
       35 mV away.
     - Blocks the stability of every feedback amplifier being shown
     - Common-mode loop broken at the CMFB, and a common-mode step on the extracted op-amp A.
     - ``stability`` bench at every corner in CI and at the six crossings (``make crossed``): each
       use's common-mode gain, crossover and margin where the loop can be cut, and an output kick and
       a ``cm_ctrl`` step in every use (design notes, Common-mode loop held away from its own level)
   * - G8
     - Of 14 one-line slips planted in the measurement code, the tests caught one.
     - Costs trust in every figure
     - Known-answer tests for every measurement, recorded against each slip.
     - ``tests/test_known_*.py`` in pytest; ``make slips`` applies the 14 slips, each to its own copy,
       and all 14 are caught (design notes, Measurement slips)
   * - G9
     - ``B + round(W1 d1) + 64`` tops out at 254 with W1 = 63.25 and reads 8 at -0.5 V with W1 = 56.
     - A product flaw
     - Saturation on the back end's end codes.
     - ``logic`` bench at stored W1 of 56.25, 63.25, 66.25 and 72.00, with inputs beyond full scale both
       ways
   * - G10
     - ``rst_n`` and ``en`` had no stated timing, and a short ``en`` glitch could leave ``cal_done`` high
       over a restarted sequencer.
     - A product flaw
     - Asynchronous pins with a minimum low time, every register cleared through a release
       synchroniser, ``cal_done`` registered from the sequencer's state.
     - ``logic`` bench (glitches on ``en`` and ``rst_n`` of 0.2 to 45 ns at six phases of ``clk``, with
       a partial clear emulated); ``flow`` bench with the pins' paths declared asynchronous
   * - G11
     - The time-step stops are Newton failures into NaN after a step long enough to carry latches through
       their regeneration; ``refp`` is only the first node in order.
     - Blocks rows at random
     - Every transient caps its step at 0.5 ns, and no bench reruns a stopped transient.
     - Every transistor bench in CI at every corner and sample, and ``make crossed``
   * - G12
     - The bootstrap's bottom plate was pulled to -0.44 V at turn-on, and its helper devices saw 1.53 to
       1.66 V.
     - Reliability
     - ``xstart`` ties the bottom plate to the input from the clock edge, and ``xpreload`` gives the switch gates their first 0.7 V from avdd.
     - ``make bootstrap-stress`` at ff_cold and ss_hot: bottom plate at -0.013 V, largest terminal voltage 1.32 V against the 1.65 V maximum (design notes)
   * - G13
     - The preamp's output reset left -9.7 mV at the latch input at the end of its phase at ss_cold.
     - Costs margin
     - The output reset now lasts through the tracking phase (about 19 ns) through a 2/4 µm gate.
     - ``make comparator-timing`` (``reset_residue_mv``)
   * - G14
     - The aperture bench loaded ``tp1``, the strobe, the top-plate drive and the summing nodes with no
       wiring.
     - Costs margin
     - ``spice/stage1_wiring.sp`` places the first layout's extracted wiring on those nets wherever the
       schematic of stage 1 is simulated.
     - ``aperture`` and every converter bench
   * - G15
     - ``clk`` was driven through 50 ohm into 2.2 to 2.7 fF.
     - Costs robustness
     - An estimated pad, protection and wire load of 200 fF on ``clk`` in the benches.
     - Every transient bench
   * - G16
     - The layout scripts held a channel router and a greedy track search.
     - Style, causes G3
     - Named tracks only. The router is left only in the decision part's logic rows and op-amp A's
       inner nets.
     - ``make pairs``
   * - G17
     - On the extracted stage 1 the main record read 1.05 to 2.24 LSB peak, with the fitted offset moved
       by 3 to 4 LSB.
     - Blocks main on the extraction
     - G1 to G3, then the main record on the extraction. The redrawn layout's records fit within 0.67 to
       1.21 LSB peak outside CI.
     - ``main`` on the extraction in CI (CI-14)
   * - G18
     - With a layout key the model's characterisation instantiated ``stage1_sampler``, which the flat
       extraction does not hold.
     - Blocks main on the extraction
     - Characterisation decks that instantiate listed cells only, on whichever view signoff hands over.
     - ``model`` at every corner; ``tests/test_views.py``
   * - G19
     - A strobe 0.6 ns after ``tpl`` would leave the latch deciding after ``p2`` began, with the
       auto-zero resetting what it reads and the DAC driving the previous decision.
     - Blocks main and aperture at ff_cold
     - The auto-zero runs through the tracking phase, so nothing resets the preamps while the latches
       decide, and the DAC enables wait for ``ready``, the strobe through a delay.
     - ``make comparator-timing`` (``least_spare_ps``, ``latest_enable_after_tpl_ps``); ``settling`` at every corner
   * - G20
     - A bootstrapped track switch on the preamp's gate turns off about 40 ps after ``tpl``.
     - Costs all the margin
     - The comparators' sampling switches are ``tpl``'s own, at the MDAC's source level and width per
       capacitance.
     - ``make comparator-timing``: 9.5 to 17.9 ps ahead of the MDAC on the schematic, and 8.8 to 25.1 ps
       ahead on the extraction (commit d98395b)
   * - G21
     - The CPU table's figures add up to about 83 minutes of CI against its 60-minute budget.
     - Blocks CI's aim
     - A ceiling of 100 minutes; transients started as cores come idle (P3); CI's time against its aim
       stays pending.
     - CI wall time and each bench's CPU in the README: 59 minutes in CI-14 and in CI-16 (pending ``ci_time``)

Found since the fourth landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The sampler part's layout held the top-plate drive, which its subcircuit lacked.
     - Part boundary only
     - The drive moved into ``stage1_sampler``.
     - ``make parts``
   * - P2
     - With the whole stage 1 in the model bench's capacitor deck, the operating point turned to NaN at
       ss_cold, and each of its four AC analyses took minutes to fail (CI-10, 135 minutes).
     - Blocks main and model at ss_cold
     - A 1 TΩ shunt on every node, which adds nothing to the imaginary currents read.
     - ``model`` and ``main`` at every corner (CI-11)
   * - P3
     - The aperture bench ran four transients side by side among eight runs, and the oversubscribed
       cores took about twice the CPU for the same work (aperture runs 14 to 16 CPU-minutes, main 42 to
       44).
     - Blocks CI's ceiling
     - Its transients start as cores come idle (``ngspice.side_by_side``).
     - ``tests/test_side_by_side.py``; CI-11 in 54 minutes, with the same figures as CI-8
   * - P4
     - Magic writes each finger of a transistor as a device of its own, so the extracted stage 1 cost
       about twice the schematic's CPU.
     - Blocks the extracted rows in CI
     - ``make extracted`` writes parallel fingers as one device of ``m`` copies (``akimbo_pipe/fingers.py``).
     - ``tests/test_fingers.py``; stability and settling identical on both netlists (design notes)
   * - P5
     - On the extracted stage 1 ``p1`` coupled 0.83 fF more into ``sum1p`` than into ``sum1n``, an input
       offset of 0.58 LSB, and the agreement read 0.5072 LSB rms at ss_cold.
     - Blocks agreement on the extraction
     - ``p1``'s spine runs halfway between the summing risers.
     - ``main`` and ``agreement`` at every corner on the extraction (CI-14)
   * - P6
     - The top edge of op-amp A's switch row lies 20.04 µm from the substrate tie under ``avss``, beyond
       the 20 µm of the kit's latch-up rule LU.b, in op-amp A and in stage 1. The kit's deck, which
       signoff runs, reports LU.b only for a diffusion wholly beyond the reach.
     - Breaks a rule of the kit
     - A substrate tie on the axis of the switch row.
     - ``make layout`` prints the farthest any n+ diffusion outside NWell lies from a substrate tie:
       16.10 µm in op-amp A and in stage 1 (drawn, commit 3a45061)
   * - P7
     - At ss_cold stage 1's feedback switch read 10 kohm at mid-swing; mid-scale residues rang, and the
       transistors left the model by 0.585 LSB rms.
     - Misses agreement at ss_cold
     - Switch four times as wide; converged main record.
     - ``main`` every corner, ``make ramp-residue``
