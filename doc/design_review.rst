Design review
=============

The plan of the converter was reviewed before design started, and a second review of the plan and the
specification followed. Each finding below is a failing case worked through the plan. The table gives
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
     - ``stage1.toml`` (DRC, LVS, extraction, settling) and its layout fault; the layout key in
       ``adc.toml`` is pending as ``extracted_rows``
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
     - ``noise`` at every corner; extracted once stage 1 is joined (pending ``extracted_rows``)
   * - F7
     - The plan kept the main bench's 30-minute limit with a 36-minute record.
     - Blocks the main rows
     - ``minutes = 60`` for main.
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
     - Rows labelled extracted, once the layout keys are in ``adc.toml``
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
     - The stops repeat exactly on a saved deck, so four were studied there (main at ff_cold, aperture
       sample 14, start-up at two crossed corners). Each follows a clock-edge breakpoint or a step that
       carried latches through their regeneration, and every option that removes one moves the time
       grid, so no device was found at fault (design notes, Time step too small at a clock edge). The
       aperture bench reruns a stopped transient once with ``rshunt=1e12`` and prints ``reruns``, and
       the start-up deck runs with ``rshunt=1e12``, which runs through at every locked and crossed corner.
     - ``make en-drop``; every transistor row in CI; the main record at ff_cold with a 0.5 ns maximum
       step or ``chgtol=3e-14`` ran past the stop
