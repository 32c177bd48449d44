Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was made. Figures are
schematic simulations at tt unless a corner is named.

Logic and co-simulation
-----------------------

Calibration finished four cycles early in d_cosim
   The Icarus side counted 15 wait cycles in 13 clock periods. The ``adc_bridge`` had an unknown band
   between ``in_low`` and ``in_high``, and a clock edge crossing it became 0 to X to 1, which Verilog
   counts as two rising edges. Every bridge now has one threshold at half the supply.

Reset test passed values that were known
   Icarus 13 returns 1 from ``$isunknown`` of a concatenation even when every bit is known. The logic
   testbench reduces the outputs with XOR and compares the result with ``1'bx``.

Array patterns and automatic variables in Icarus
   Icarus 13 rejected assignment patterns on unpacked arrays and ``automatic`` variables declared in
   ``always`` blocks, and forked calls of one task shared an automatic array. The alignment registers
   are plain vectors and the testbench keeps one decision history indexed by sample.

First code after cal_done corrected with the nominal weight
   The sequencer stored W1 and raised ``cal_done`` on the same rise, so the first code flagged valid
   was still corrected with W1 = 64, an error of round(W1) - 64 codes once a calibration. The logic
   bench found it with stage-1 halves 4 % above Cf (true W1 about 66.25). W1 is now stored in the last
   flush cycle, a rise ahead of ``cal_done``.

Aperture rerun reported as a failure
   The first aperture rerun printed ngspice's stop line on its way, and signoff read that line as the
   bench's failure although the rerun gave a figure. The bench now reports the rerun in its own words,
   and the stop line stays only in the first run's log. Before that, the rerun was never reached,
   because the bench read ngspice's exit status ahead of the log's stop line.

Op-amp
------

Shelf in the loop gain with fold-node compensation
   Compensating at the fold nodes left a flat -3 dB shelf between 180 and 320 MHz, 3 dB of gain
   margin and 330 MHz ringing (18.9 ns settling). The op-amp became two stages with Miller
   compensation and an rppd zero-nulling resistor: 19 dB of gain margin, 10.6 ns settling at tt.

Zero-nulling resistor in metres
   Its length was first written without a unit, which put the crossover at 2.7 MHz.

Mirror ratios off by 15 to 30 %
   The narrow-width effect differed between finger widths. Every mirror now has one finger width.

Common-mode feedback through the first stage
   Feedback through the fold sinks or loads would have been positive, because the second stage
   inverts. The switched-capacitor CMFB acts on the output NMOS, and cross-gated first-stage loads set
   the first stage's common mode.

Slow common-mode loop
   The output common mode converged slowly and settled 14 mV low. The refresh capacitors were
   enlarged to 75 fF and the pull-down trimmed.

Back-end op-amps at 50 degrees
   Op-amps B and C (scale 0.6) showed 50 degrees at a feedback factor of 0.5, because the zero-nulling
   resistor did not scale with the output stage's gm and the zero slid towards the right half-plane.
   The resistor now scales as 1/scale: 63 to 84 degrees over the corners.

Input capacitance above the stage-2 feedback capacitor
   At ff_cold op-amp A's input capacitance (130 fF) exceeded stage 2's Cf (114 fF), so no Cs could
   give a feedback factor of 0.5. The input pair was narrowed from 48 to 32 µm (gm still 0.99 mS).

Offset of op-amp A
   The fold sinks dominated the offset (5.5 mV at 3 sigma). They are now 40/1 µm: 4.85 mV at 3 sigma
   over 40 mismatch seeds at tt, so the 5 mV target is met with little margin.

Latches and clock generator
---------------------------

Decision memory in the latch
   A NAND hold on the latch nodes loaded them with a capacitance that depended on the held state,
   and the latch flipped on a constant input. Output drivers fed straight from the latch nodes gave
   ±2.5 mV of alternating decisions. Each output now has its own driver, pulled up two inversions and
   down one inversion from the latch nodes, with a weak keeper.

Skew between tp1 and st1
   The stage-1 top-plate drive and latch strobe were 27 ps apart at tt and 42 ps at ss_cold. Both now
   come from one complementary driver with a cap_cmim dummy on st1: 5 ps at every corner with the
   estimated loads of the clock generator's testbench (stage 1's own tp1 load was not simulated apart).

Top-plate switches at 0.3 V
   A PMOS barely conducts at vtop (0.3 V), so every top-plate switch is NMOS only.

Flash kickback
   Three latches on one 100 ohm source shift the -3Vref/4 threshold by more than 5 mV. This is left
   open, because it is small once referred to the converter's input.

Flash dither on the bias ladder
   Tapping the bias cell's ladder for the dither offsets would have changed the bias cell's ports,
   which the aperture, noise and stability benches instantiate. The flash has a ladder of its own
   (rppd units of about 1.2 kΩ, taps at odd multiples of 12.5 mV above ``refn``), switched off by
   ``force_en`` so that it draws 20 µA from the references only during calibration. Each threshold
   input moves by half the offset and its partner by the other half, so the threshold common mode
   stays where the latch's gain to its threshold was set.

Kickback on the switched threshold inputs
   With 100 fF at each threshold input, 2.4 kΩ ladder units and 1 to 2 µm switches, every strobe
   pulled the threshold common mode down by about 12 mV, against 3 to 6 mV on the decoupled bias
   ladder nodes, because the switches cut the inputs off from that decoupling. The hold capacitors
   are now 200 fF and the ladder units and switch resistance were halved. The kick is 5.1 to 5.6 mV
   with ``force_en`` low, and every offset settles to 0.1 mV within 17.4 ns of a ``cal_dither`` step
   at ss_cold (14.3 ns at tt), inside the 20 ns before the flash strobe.

Stage 1
-------

Slow preamp input
   Transmission gates at the 0.6 V mid-rail gave a 160 ps input pole. The preamp now tracks through
   bootstrapped NMOS switches, with a 122 fF boost capacitor (37 fF gave only 0.64 V of boost).

Preamp tail current
   The 15x tail mirror sat at 0.12 V and gave 120 µA instead of 150 µA, so the preamp gain is about
   3 rather than 4 to 8.

Sampling lag and late comparator decisions
   The top-plate switches (56 µm of NMOS gate) loaded tp1 about three times more than the clock
   generator was sized for, so st1 rose 35 ps (tt) to 41 ps (ss_cold) before tp1 fell, and the MDAC's
   sampling network lagged the input by 100 ps at tt and 131 ps at ss_cold, 40 ps of it from the
   100 ohm pin. The aperture row missed at ss_cold (0.456 Vref), where decisions near +0.39 ns came
   late. Two local inverters (6/12 µm, then 16/32 µm) now drive all three top-plate switches from tp1.
   tp1 then carries about the load of st1, and the switches open one inverter pair later, about the
   network's lag. The aperture bench reads 0.311 Vref at tt and 0.347 at ss_cold
   (``signoff sim ... aperture``, schematic, commit 95b7475).

Benches
-------

Operating point of the whole converter
   ngspice found no operating point for the converter (latches, switched capacitors and bootstraps),
   fell back to a transient operating point and stopped with a time step too small. The main bench now
   starts from a power-up: supplies and references ramp from zero over 50 ns with ``uic``, then
   ``rst_n`` and ``en`` rise.

Feedback factor of the op-amp in the stability bench
   Trimming Cs to a feedback factor of 0.5 measured at 20 kHz drove Cs to zero. The op-amp's input
   capacitance is about 340 fF at low frequency and about 120 fF near crossover, because the fold
   nodes see the first stage's high impedance below the Miller pole. The bench now trims Cs so that
   the feedback factor is 0.5 at the loop's crossover, where the phase margin is read, and reports the
   DC gain as the loop gain over the feedback factor, both at 20 kHz.

Simulation speed
   The kit's PSP model costs 8 to 30 µs of CPU for each transistor and Newton iteration here, the
   higher figure when every core is busy, and 80 to 90 % of a transient's time is spent loading the
   devices. About 80 % of the time points fall in the 2 ns after each clock edge, where latches
   regenerate and the phases switch. Cost follows the number of iterations, so the levers are the
   integration method, the solver and the tolerances, never a shorter record.

   Probes of the first 800 ns of the main deck at tt, five at a time on the machine:

   =========================================  ==========  ===============  ===========
   options                                    iterations  accepted points  rejected
   =========================================  ==========  ===============  ===========
   trapezoidal, ``reltol=1e-3``, KLU            29,779        5,635           2,128
   the same with ``vntol=1e-5 abstol=1e-10``    28,937        5,632           2,115
   the same with ``chgtol=1e-13``                9,900        1,560             490
   ``reltol=3e-3``, KLU                         20,134        3,659           1,193
   =========================================  ==========  ===============  ===========

   ``trtol`` and ``itl4`` changed nothing. The whole main record at tt with ``chgtol=1e-13`` took 40
   minutes of wall time (105,143 iterations) among eight busy processes and gave 0.714 LSB peak,
   0.270 LSB rms, W1 = 64.00 and 1.760 mW. The same record with the default charge tolerance took 76
   minutes (182,681 iterations) and gave 0.576 LSB peak, 0.280 LSB rms, W1 = 64.00 and 1.759 mW. Six
   of its 64 codes differ from the looser record's, each by one code. The main bench uses
   ``chgtol=1e-13`` because only that record fits CI's hour, and its peak error reads the higher of the
   two.

   The main bench does not use KLU. In CI the main record with KLU stopped at ff_cold, and in a later
   run of all four corners (``signoff sim``, eight records at once) it stopped at tt at 3.86 µs, while
   the records that ran through gave the same codes as Sparse (0.5605 LSB at ss_hot, 0.7677 at
   ff_cold). It saved only about 10 % of the time.

   With the step capped at 0.5 ns, the first microsecond of the main deck at tt took 40,935
   iterations and 808 s of CPU with the default charge tolerance, and 26,669 iterations and 525 s with
   ``chgtol=1e-13``, with the same codes and calibration samples. Adding ``rshunt=1e12`` changed
   neither the codes nor the count (40,964 and 26,682), so the main bench holds ``chgtol=1e-13``
   without ``rshunt``.

   The charge tolerance is not loosened where timing matters. In the aperture bench at ss_cold,
   ``chgtol=1e-13`` moved the sampling edges by 8 to 38 ps with gear integration and by 22 to 96 ps
   with trapezoidal integration, and read 0.385 Vref against 0.347 Vref with the default. With
   trapezoidal integration and KLU at ``chgtol=1e-13`` the record at tt stopped at 81 ns and a landing
   at ss_cold moved 53 ps past the reach (``abstol``, ``vntol`` and ``itl4`` saved nothing on a
   12-cycle probe).

   The aperture bench was first solved with gear integration at ``reltol=1e-3``. The saved decks of
   the CI run at tt and ss_cold were run again with other options, eight processes at once, and
   compared with gear at ``reltol=1e-4`` as the reference:

   ==============================  ========  =============  ====================  =============
   options                         tt, Vref  ss_cold, Vref  edge, tt and ss_cold  CPU-min at tt
   ==============================  ========  =============  ====================  =============
   gear, ``reltol=1e-4``            0.3082     0.3572        reference              22.7
   gear, ``reltol=1e-3``            0.3113     0.3472        4 and 6 ps late        10.6
   trapezoidal, ``reltol=1e-3``     0.3115     0.3682        10 and 29 ps late       7.8
   the same with KLU                0.3115     0.3682        10 and 29 ps late       7.4
   ==============================  ========  =============  ====================  =============

   Both methods at ``reltol=1e-3`` read within 0.011 Vref of the reference there, gear on the low side
   and trapezoidal on the high side, and the bench ran trapezoidal integration with KLU for a while.
   In the bench itself, with its own edge run, trapezoidal integration read 0.3834 Vref at ss_cold
   (``.ci/run`` on a clean clone of commit 2d2f7c4, stopped before its end). At the crossing
   ss/1.26 V/0 °C it read 0.3544 Vref, where gear at ``reltol=1e-3`` reads 0.4033 and gear at
   ``reltol=1e-4`` reads 0.4046. Trapezoidal integration moves tp1's edge against the latch strobe,
   which is the very timing that the bench measures, so the bench is back on gear at ``reltol=1e-3``.

   The rising and falling steps run as two transients side by side, each with its own start-up, which
   adds about 12 % of CPU (12.1 to 13.4 CPU-minutes a run in CI-6) but halves the time of a run when
   cores are free, as in the fault runs, where signoff gives each fault two of the eight cores. The two
   transients run at nice 5, so that a main record sharing a CPU with one of them keeps most of it.
   With eight main records at normal priority on the eight cores, an ss_cold run at nice 5 did not
   finish within the bench's 45 minutes, so the priority suits a machine shared with a few long
   records, as in CI.

   The settling deck runs gear at ``reltol=1e-4`` over 10 cycles and read 10.58 ns at tt, against
   10.71 ns with ``reltol=1e-5`` over 12 cycles. The start-up deck runs the whole converter for 18
   cycles with trapezoidal integration and KLU. With a 2 ns maximum step it stopped with a time step
   too small at one corner or another as ``chgtol=1e-13``, KLU and ``rshunt=1e12`` moved the time grid
   (Time step too small at a clock edge). With the step capped at 0.5 ns it read 6 cycles at tt and ss_cold with
   and without KLU and ``rshunt=1e12``, every common mode the same to 0.1 mV. KLU took 342 and 359 s
   of CPU against 401 and 428 s with Sparse at the same iteration count, and ``rshunt`` changed
   neither, so the deck holds KLU without ``rshunt``. Each accepted time point was capped at the print step until every transient bench set its own
   maximum step, because ngspice's default maximum step is the print step.

CI time
   CI's hour holds about 480 CPU-minutes on the eight cores. A main record takes 35 to 37 and an
   aperture run 12 to 13, so the four main records and the 24 aperture runs alone fill about 450.
   signoff starts the runs eight at a time in the order of the locked rows, so the main records and the
   aperture runs start first and the flow last, whatever the order of the benches in the
   configuration. It runs the planted faults after the rows, each on two of the eight cores, so the
   preamp fault's four aperture runs take two rounds. What was tried:

   * Trapezoidal integration and ``chgtol=1e-13`` for the main record, which cut it from 76 to 40
     minutes of wall time and is kept.
   * Trapezoidal integration with KLU in the aperture bench, which saved a third of its CPU but moved
     the sampling edge against the latch strobe, so it was dropped (Simulation speed).
   * KLU in the main bench, which saved about a tenth but stopped the record at tt in one run and at
     ff_cold in another, so it was dropped (Time step too small at a clock edge).
   * The aperture bench's rising and falling steps as two transients side by side at nice 5, which
     halves the time of the fault's runs on their two cores and adds about 12 % to each run's CPU. At
     nice 5 a half that shares a CPU with a main record still takes a quarter of it, so the records
     ran at 75 to 80 % of a core; a larger niceness was not tried.
   * The benches listed with the longest records first, which changed nothing, because signoff follows
     the rows.

   CI-6 (``.ci/run`` on a clean clone of commit cb82d8b) passed in 83 minutes: 69 for the rows, with
   the main records done at 38 and the last aperture sample at 53, and 15 for the faults, against 20
   in CI-3 with the aperture bench in one transient.

Subcircuits shared between blocks
   The bootstrap sat inside ``preamp.sp`` and was used by ``stage1.sp`` too, and signoff refused stage
   1 because its subcircuits must come from a listed cell. The bootstrap is now its own leaf cell.

Aperture landings off by the power-up
   During the supply ramp tp1 fell once early, and the edge offset taken from the first edges was
   0.13 ns wrong at ss_hot, which moved every landing. The offset is now the median over the edges
   after the first period.

Aperture landings at the reach
   The sampling edge moves from cycle to cycle with the input by up to 10 ps (ss_cold, gear), so a
   landing planned 5 ps inside ±1 ns could be measured outside it and was dropped, which failed the
   bench for a missing landing. Such a landing is now kept, because it is the slightly harder case,
   and the bench fails only if an edge drifts by more than 25 ps.

Extracted stage 1 in the aperture bench
   With the extracted stage 1 at ss_cold, the bench stopped in its edge run at 26.5 ns with a time
   step too small on ``refp``. The supplies are then near 0.6 V, where the clock generator and the DAC
   logic switch for the first time. The step after the point at 26.48 ns failed to converge, and with
   KLU every retry failed as well, down to a step of 2.5e-21 s, on a node that holds 10 pF. Sparse took
   exactly the same time points up to 26.48 ns and went on, and KLU ran through with ``reltol=1e-4``
   or with trapezoidal integration. The extraction holds no fault there. Removing one parasitic
   capacitor of a few attofarads far from ``refp`` could make the run pass or fail, and tying the six
   floating metal pieces of the extraction to avss left it failing. At tt, ss_hot and ff_cold the
   edge run passed with KLU.

   The bench now solves with Sparse (``method=gear reltol=1e-3``). On the schematic at ss_cold it
   read 0.3472 Vref against 0.3473 with KLU, every extended residue within 0.0011 Vref, in 10.2
   CPU-minutes. The extracted stage 1 then ran to its end at ss_cold in 18.0 CPU-minutes and read
   0.4651 Vref, with the sampling edge 22 ps later than on the schematic and the comparator decisions
   near -0.5 and +0.44 ns changed, so the row is missed on the extracted stage 1. With the tp1 and
   st1 wires matched and trapezoidal integration, the extracted stage 1 reads 0.4571 Vref at ss_cold
   (``signoff sim sweeps/extracted.toml aperture --corner ss_cold``), still missed.

Calibration samples read from the output code
   The main bench first took each calibration level's samples from the output code less 64, and
   reported spreads of 128. The stage-1 preamps follow the live input during calibration (the short
   to vcm acts on the MDAC's sampling switches), so d1 moved the code by ±64 while the logic
   accumulated the back-end code alone. W1 itself was right (64.00 both ways). The co-simulated logic
   now prints each accumulated sample, and the bench reads those.

Agreement row decided by the model's seeds
   The main bench compared the transistor record with the model as the model bench runs it, with
   0.4 mV of input noise, capacitor mismatch and random comparator offsets, none of which the
   transistor record has. Changing the noise seed alone moved the model's code error by 0.42 to 0.50
   LSB rms, against a limit of 0.5. The agreement model now runs with those four entries at zero, and
   the bench refuses to run it otherwise. It keeps the W1 that the transistors computed, and the model
   bench's SNDR keeps its noise and mismatch.

Designing with ``signoff sim``
   ``signoff sim`` on the aperture bench also ran the 20 mismatch samples of the
   ``aperture_mismatch`` row, which swamped the machine. Runs while designing use ``--samples 0``.

Common-mode hold that missed the op-amp
   The stability and noise benches hold the op-amp's output common mode through 1 Gohm on its inner
   node ``cm_ctrl``, because the switched-capacitor CMFB has no dc path. Once op-amp A became the cell
   ``opamp_a`` wrapping ``opamp``, that node moved to ``xamp.xcore.cm_ctrl``, and ngspice took the old
   name as a new, floating node without a warning. The output common mode sat near 1.05 V and the dc
   gain read 64.4 dB instead of 70.9 dB at tt. The node's name also changes once the cell is
   extracted, so op-amp A is now a netlist of its own with ``cm_ctrl`` at its top, and the noise bench
   fails if the output common mode is more than 50 mV from vcm.

Sampling noise read on the top plates
   The estimate read the differential noise of the top plates in the track state, which is the noise
   of the top-plate switches, not the charge that they freeze: 0.2415 mV for stage 1 at 100 C, against
   0.144 mV of kT/C for 0.5 pF a side. It now reads the differential voltage across the capacitors.
   The same deck with a lone switch and capacitor a side must read 2kT/C within 5 %, taken at the
   capacitance of the bottom-plate node at the corner (638 fF a side at ss_hot, junctions included,
   0.1301 mV against 0.1270 mV), or the bench fails. Stage-1 sampling now reads 0.131 mV and the
   input-referred total 0.294 mV at ss_hot, against 0.388 mV before.

Time step too small at a clock edge
   Records stopped with 'timestep too small' at a clock edge or in the supply ramp: the main record at
   ff_cold (4.06 µs), aperture mismatch sample 14 (0.98 µs), start-up at two crossed corners (44 ns
   and 421 ns) and the main record on the extracted stage 1 at tt (4.5 µs). Each stop repeats exactly
   when its deck is rerun.

   The stop is a Newton failure, not a rejection by the truncation test. With ``set ngdebug`` the log
   reports a node that is NaN: the solution has overflowed, every retry starts from it, and the step is
   cut down to 2.5e-21 s. The kit's PSP103 and r3_cmc models limit no Newton step, so one wide
   excursion can overflow. ngspice raises any ``itl4`` below 100 to 100, which is why ``itl4=40``
   changed nothing, and the 1313 iterations at the last point are 13 attempts of 101. The node named
   in the message is only the last one still finite in node order. It is ``refp`` because the
   references come first in the deck.

   A step long enough to carry the latches or the clock generator through their whole switching sets
   it off, such as 1.5 ns steps in the supply ramp or the first step after a clock-edge breakpoint
   with a 2 ns maximum step. Options that move the time grid (``rshunt``, ``abstol``, ``vntol``,
   ``chgtol``, KLU, ideal decoupling capacitors, two-flop synchronisers in the logic) moved a given
   stop elsewhere and cured nothing. Every transient bench now caps its step at 0.5 ns. That cap ran
   the short stopping cases through in less CPU than the runs that stopped, and the main record on the
   extracted stage 1 to its end at all four corners. No bench reruns a stopped transient.

Stage 1's settling row judged on the schematic
   ``signoff/stage1.toml`` ran the converter's settling deck, which places the undrawn clock
   generator, bias bank and stage 2 beside the extracted stage 1, so signoff judged the row on the
   schematic. Its own deck, ``bench/stage1_settling.sp``, now drives stage 1 from bench sources alone:
   phases with the edges and delays that the clock generator gives in the whole converter at each
   corner, through 50 Ω, the bias bank's currents into the consumers' diodes, the bank's reference
   ladder and decoupling, and stage 2's capacitors, switches and sub-DAC written out at
   ``unit=9.13u``. It reads 12.55 ns at tt on the extraction against 10.73 ns on the schematic
   (10.58 ns in the converter's settling bench). The extraction adds about 80 fF of wiring on each
   summing node and 90 fF on each output and Cf bottom plate, which lowers the feedback factor and
   loads op-amp A; that cause is read from the extracted capacitances, not simulated apart.
