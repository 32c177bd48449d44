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
   because the bench read ngspice's exit status ahead of the log's stop line. The rerun was removed
   once every transient had a maximum step of 0.5 ns, and a transient that stops now fails the bench.

End codes missing below W1 = 63.5
   With W1 stored at 63.25, ``B + round(W1 d1) + 64`` topped out at 254 and read 1 at -0.5 V, and
   with W1 = 56.25 it read 8 there, because the clip acted only on the sum. The logic bench found both
   at stage-1 halves of 130.2/118.2 fF and 116/104 fF. The output now also reads 255 when d1 = +1 and
   the back end reads 127, and 0 when d1 = -1 and the back end reads 0, so an input beyond full scale
   reads an end code at any stored weight. The logic bench runs at W1 near 56, 63.3, 66.25 and 72.

Forced codes flagged valid after a short clear
   ``cal_done`` was a flop of the sequencer, cleared with it by ``rst_n & en``. A pulse on ``en`` too
   short to clear every flop could leave ``cal_done`` high over a sequencer that had restarted, so the
   codes of the forced levels were flagged valid. Every register is now cleared through one of two
   release synchronisers (``rst_n`` for the data path, ``rst_n & en`` for the sequencer), ``en``'s
   hold of ``code`` passes through a synchroniser of its own, and ``cal_done`` is loaded from the
   sequencer's state on every rise of ``clk``. The logic bench emulates a partial clear by holding one
   flop set through a glitch on ``en`` or ``rst_n``, 0.2 to 45 ns long at six phases of ``clk``. The
   earlier logic then flagged forced codes as valid. The present one recalibrates each time to the
   power-up W1 within a quarter code at 2^7 samples a level.

   Two-flop synchronisers had once moved the main record's time grid into a time-step stop at 4.3 µs,
   before every transient's step was capped at 0.5 ns. With the cap, the main record on the extracted
   stage 1 runs to its end with the synchronised logic: 0.667 LSB peak, 0.479 LSB rms agreement and
   W1 = 63.50 at tt, and 1.097 LSB peak, 0.483 LSB rms agreement and W1 = 63.50 at ss_cold
   (``signoff sim signoff/adc.toml main --corner tt`` and ``--corner ss_cold``, the tt figures read
   again from its record after the fix in Main record lost after the stability bench gained the
   common-mode loop), against 0.634 and 0.449, and 0.862 and 0.412, in CI-14. CI-16 read the same
   at those corners, and 0.639 LSB and 0.206 at ss_hot and 0.642 LSB and 0.346 at ff_cold. The logic's outputs to
   the analog part keep their timing, but ``code`` now starts two rises later, so its bridges switch
   at other instants and the time grid moves. Whether that alone moved the figures this far was not
   traced. On the layout of commit 3a45061 the agreement row missed at ss_cold, until stage 1's
   feedback switch was widened (Agreement at ss_cold).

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

Bootstrap bottom plate below ground at turn-on
   At each turn-on the lift charged the input switches' gates from the boost capacitor's top plate
   while the follower was still off. Both plates carry only junction capacitance to ground, so they
   fell together and the bottom plate reached -0.49 V at ff_cold and tt and -0.48 V at ss_hot. That
   forward-biased the junctions on the bottom plate and on x, and put 1.60 to 1.74 V across pullx
   and releasex, beyond the 1.65 V maximum gate-source voltage of the thin-oxide devices (SG13G2
   Process Specification, Rev. 1.2, sections 2.1 and 2.2) at ff_cold and tt.

   xstart (1.5 µm) now connects the bottom plate to the input as soon as ``ck`` rises, and xpreload
   (4 µm) gives the gates their first 0.7 V from avdd through the guard device. Two alternatives
   were run on copies of the deck at ff_cold and ss_hot. With xstart alone the bottom plate stayed
   above ground but rose before the gates did, so chargep conducted back into avdd with 1.5 V
   between the top plate and its gate, and the boost fell by 3 to 5 %. Added bottom-plate
   capacitance was rejected, because the follower ties the bottom plate to the input while
   tracking: 200 fF added 18 ps (ff_cold) to 23 ps (ss_hot) to the sampling network's lag.

   The figures below are from ``bench/bootstrap_stress.sp`` (schematic): one stage-1 input
   bootstrap driving its 12, 12 and 24 µm switches into their capacitors, over four cycles of a
   full-scale 6.25 MHz sine through 100 Ω. Timings are taken after p1 crosses half the supply. High
   and low are the cycles that start near +full scale and -full scale. The switch counts as on while
   its gate is 0.5 V above the input, and the lag runs from the source to the 125 fF capacitor at
   the sine's mid-scale crossings.

   ==========================================  ==============  ==============  ==============  ==============
   figure                                      ff_cold before  ff_cold after   ss_hot before   ss_hot after
   ==========================================  ==============  ==============  ==============  ==============
   lowest bottom plate, V                      -0.493          -0.013          -0.477          -0.013
   lowest x, V                                 -0.476          0.025           -0.469          0.029
   largest terminal voltage, V                 1.738 (pullx    1.316 (chargep  1.609           1.322 (guard
                                               Vgs)            Vgd)            (releasex Vds)  Vds)
   top plate below avdd, V                     0.526           0.204           0.502           0.163
   gate above input while tracking, V          1.045 / 1.069   1.046 / 1.073   0.980 / 1.000   0.982 / 1.004
   switch on, high / low, ps                   300 / 247       264 / 222       610 / 488       537 / 433
   switch off, high / low, ps                  117 / 127       116 / 129       209 / 225       209 / 228
   gate rise 10 to 90 %, high / low, ps        292 / 244       248 / 194       545 / 453       480 / 366
   gate fall 90 to 10 %, high / low, ps        121 / 116       123 / 121       207 / 191       210 / 200
   lag, falling / rising crossing, ps          57.1 / 57.5     57.4 / 57.9     73.9 / 74.4     74.1 / 74.6
   ==========================================  ==============  ==============  ==============  ==============

   At tt the bottom plate went from -0.495 V to -0.015 V and the largest terminal voltage from
   1.684 V (releasex) to 1.327 V (guard Vds, 1.329 V before). The guard's drain-source voltage at
   turn-off is the largest left at ss_hot and tt, and was there before. The switches turn off within
   3 ps of their old instants and the lag moved by 0.5 ps at most. They turn on 25 to 73 ps earlier,
   which only lengthens tracking. The aperture bench at ss_cold read 0.3479 Vref against 0.3473 Vref
   before, with the same sampling edge (0.634 ns after the clock), no changed decision, and no
   residue of a landing common to both runs moved by more than 0.0011 Vref.

   The preamps' bootstraps (9 µm, a 2 µm track switch) were checked on a copy of the deck with that
   load, still clocked from the deck's sample gates rather than from p1: the bottom plate went from
   -0.25 V to -0.08 V at ff_cold and -0.09 V at ss_hot, and the largest terminal voltage from 1.47 V
   to 1.39 V (releasex Vds at ff_cold). There the switch turns off up to 6 ps later and turns on
   16 to 60 ps later.

   The two devices in each bootstrap widen the decision part by 7 µm and move the sampler's clock
   logic 6 µm to the right, so stage 1 is now 232.4 × 94.9 µm.

   Runs: ``make bootstrap-stress`` (``signoff sim sweeps/bootstrap_stress.toml bootstrap_stress
   --corner ff_cold,ss_hot --samples 0``), the same at ``--corner tt``, and ``signoff sim
   signoff/adc.toml aperture --corner ss_cold --samples 0``, each on commit 005d335 and, for the
   figures before, with ``spice/bootstrap.sp`` of commit a506c96. A stress run takes about 32 s.

Comparators deciding apart from the MDAC
   The preamps tracked the input through bootstrapped switches until ``p1`` fell, and the latches
   strobed on ``st1`` from the clock generator. A latch integrated for 70 to 170 ps after its strobe,
   and the preamp's output pole delayed the threshold crossed second by up to 200 ps, so the two
   comparators decided 110 to 173 ps apart, and at ss, 1.26 V, 0 °C the first decided 155 ps after
   the MDAC sampled (0.4033 Vref). No matching of delays could put both on the MDAC's instant.

   Each preamp now holds its input on capacitors of its own, as in the charge-distribution input of
   Low Noise High Speed Analog Video Frontends (section 4.4). A side has a quarter unit (25 fF) and
   three quarters (75 fF), whose bottom plates track the pin through bootstrapped switches of the
   MDAC's width per capacitance, and whose top plates sit on the preamp's gate and are held at
   ``vtop`` by switches on ``tpl``, of the MDAC's top-plate widths over five. The comparator's
   network thus opens on the MDAC's own gate signal, from the same source level, with the same time
   constant. One gate pair after ``tpl`` the bottom switches open, and the bottom plates move, the
   quarter to ``refp`` or ``refn`` and the three quarters to ``refn``, so the held difference is the
   input less (refp - refn)/4 whatever the parasitic capacitance at the gate. The pair is PMOS,
   because the held gates sit at ``vtop``. The output reset (2/4 µm) runs through the tracking
   phase and lets go with ``tp1``, one inverter ahead of the freeze, so nothing resets the preamp
   while a latch reads it. The latch strobe is ``tpl`` through four long-channel inverters and a
   driver, and the DAC enables wait for ``ready`` (next note).

   ``make comparator-timing`` (``akimbo_pipe/comparator_bench.py``, schematic) runs a stage-1 record
   with held inputs at ±0.06, ±0.14, 0.11, -0.09 and ±0.3 V and two 0.32 V/ns ramps through the
   sampling edge. Each comparator is timed on the ramp that passes its own threshold, from its held
   difference just before the strobe and the straight line fitted through the held inputs; the MDAC
   from the residue. Lags run from the effective sampling instant to ``tpl``'s fall, which is the
   freeze of both networks. Runs of commit 8938079:

   ======================================  ======  ======  =======  =======
   figure                                  tt      ss_hot  ss_cold  ff_cold
   ======================================  ======  ======  =======  =======
   ``tpl`` falls after ``clk``, ps          642     878     857      484
   MDAC lag, ps                            118     140     144      101
   high comparator lag, ps                 131     158     160      111
   low comparator lag, ps                  131     158     161      111
   high comparator after the MDAC, ps      -13.6   -17.9   -16.1    -9.8
   low comparator after the MDAC, ps       -12.9   -17.6   -17.5    -9.5
   thresholds, mV                          ±100.7  ±100.6  ±99.1    ±101.1
   strobe after ``tpl``, ps                405     567     494      313
   latest dac enable after ``tpl``, ps     1047    1443    1465     779
   least spare, decision to ``ready``, ps  155     219     214      114
   ======================================  ======  ======  =======  =======

   Both comparators sample 9 to 18 ps ahead of the MDAC, never after it. Measured on the ramp
   that passes the other comparator's threshold, far from its own, the same method reads 5 to 30 ps
   after the MDAC, because the held difference is no longer linear in the input there, where the
   decision does not depend on it. The aperture bench reads 0.3084 Vref at tt, 0.3109 at ss_hot,
   0.3343 at ss_cold and 0.3084 at ff_cold (``signoff sim signoff/adc.toml aperture``, schematic,
   commit da5026b), every decision change within 3 mV of ±0.25 Vref. With the bootstrap's turn-on devices and the DAC
   waiting on the set nodes, the same bench reads 0.298, 0.310, 0.314 and 0.308 Vref (commits
   d186379 and 4ad80af), and 0.304 to 0.332 Vref over mismatch samples 1 to 6 at tt (``--samples
   6``, commit d186379). CI-8 (commit 2b1e76b) gives the same corner figures and 0.298 to 0.332 Vref
   over all 20 samples.

   The enable and spare figures count inputs 40 mV or more from a threshold. Nearer one, a latch
   resolves later (the enable came 1602 ps after ``tpl`` at 0.11 V and ss_cold), and either decision
   lies within the redundancy. The held difference moves by 0.19 to 0.42 mV in the 0.3 ns
   after the strobe, and by 1.30 mV at ss_cold, above the 1 mV aimed for (1.9 mV at the input,
   inside the hold budget below). The preamp's output reset leaves under 0.0001 mV 0.3 ns before it
   lets go, after every held level (``held_change_mv`` and ``reset_residue_mv``, ``make
   comparator-timing`` on commit 8938079).

   Against the comparator budget (45 mV against 60, differential, at the input):

   =================================================  ======  ===========================================
   term                                               budget  measured (schematic)
   =================================================  ======  ===========================================
   time-constant mismatch                             6 mV    9 to 18 ps at 0.32 V/ns, 2.9 to 5.8 mV
   hold step and droop after auto-zero                4 mV    0.2 to 1.3 mV at the gates within 0.3 ns of
                                                              the strobe, 0.3 to 1.9 mV at the input
   preamp and latch offset after auto-zero, 3 sigma   10 mV   not measured apart; in the mismatch run
   op-amp A offset, 3 sigma                           6 mV    not measured apart; in the mismatch run
   clocks coupled in the drawn stage 1                4 mV    not measured; the layout is not redrawn
   pin step when the MDAC's top plates float          4 mV    none caught: both networks open on ``tpl``
   input moving on after the edge                     3 mV    inside the timing figures above
   threshold error                                    8 mV    0.6 to 1.1 mV
   =================================================  ======  ===========================================

Threshold switches at mid-rail
   The three-quarter capacitors first moved to ``vcm`` through a transmission gate. At ss_cold and
   1.14 V both of its devices are weak at 0.6 V, so the n side settled with a time constant of about
   300 ps while the p side, which started nearer, had settled, and the held difference at the strobe
   moved by 25 to 40 mV. Their bottom plates now go to ``refn`` through a 12 µm NMOS, and the
   quarter switches are 4/12 µm gates. The held difference settles well ahead of the strobe at every
   corner, and the threshold is unchanged because both sides move alike.

Strobe ahead of the held difference at ss_cold
   With the comparators' bottom switches clocked by ``p1`` and the threshold switches three gates
   later, the thresholds reached the bottom plates 260 ps after ``tpl`` at ss_cold, and the strobe,
   135 ps after them, caught the preamp output still at 0 mV or of the wrong sign for inputs 40 mV
   beyond a threshold. The bottom switches are now clocked from ``tpl`` through one gate pair, the
   threshold switches close as they open, and the strobe's inverters are 0.32 µm long.

Late decisions against a fixed ready delay
   ``ready`` was first the strobe through five long-channel inverters. Their delay grows with
   temperature while the latches are slowest cold, so the spare from a decision to ``ready`` ran
   from -80 ps at ss_cold to +370 ps at ss_hot. The latch now brings out its set nodes. ``ready``
   rises once a set node of each latch is high, through two NOR gates and two inverters, against the
   two stages from a set node to the latch's output, and the enables add two more stages.

Estimated wiring refused by lvs
   Plain capacitors for the estimated wiring, placed in ``spice/stage1.sp``, made ``lvs`` fail on ideal
   elements. They are now in ``spice/stage1_wiring.sp``, included beside the instance ``xstage1`` in
   ``spice/adc.sp`` and ``bench/front_end.sp``, and reach its inner nets by their hierarchical names.
   The figures are the first drawn stage 1's extracted wiring: 34 fF on ``tp1``, 12 fF on ``tpl``,
   10 fF on the strobe, 45 fF on each summing node and 33 fF between them. With them the settling
   bench reads 15.15 ns at ss_cold and 8.16 ns at ff_cold against 14.33 and 9.76 ns before (``signoff sim
   signoff/adc.toml settling``, schematic, commit 4ad80af).

Stage-1 layout carried to the new comparators
   The layout scripts draw the new preamps (input capacitors, bootstraps, top-plate and threshold
   switches, PMOS pair as two interleaved 8 µm halves per side, PMOS tail), the ``tpl`` drivers, the
   strobe and ready chains and the nand3 enables, in the rows and channels of the first drawn stage 1.
   With 8 to 14 µm between the mirrored halves of the decision part the channel router found no free
   column for the extra vertical connections, so the gap is 16 µm and stage 1 grew from 232.4 × 94.9
   µm to 248.62 × 104.13 µm. DRC is clean and LVS matches (``signoff run signoff/stage1.toml --only
   drc,lvs``), and the planted layout fault is caught again. The held gates sit on the input
   capacitors' bottom plates, because the script's capacitor drawing ties each hole to a plate, and
   exchanging them shorted nets in LVS. The bottom plate's capacitance to the substrate therefore
   loads the held node on the extraction. This layout is not yet the one on named, shielded,
   mirrored tracks, and ``spice/stage1_wiring.sp`` still holds the first layout's wiring figures.

Aperture on the carried layout, extracted
   With the layout carried to the new comparators, the aperture bench on the extracted stage 1 reads
   0.4749 Vref at ss_cold and 0.5921 Vref at ff_cold, both missed, in 26 to 27 CPU-minutes a run
   (``signoff sim sweeps/extracted.toml aperture``, commit 5e5d855; signoff prints the row as
   schematic because the rest of the converter is not drawn). The estimated wiring of
   ``spice/stage1_wiring.sp`` is still added there, so ``tp1``, ``tpl`` and the summing nodes carry
   their wiring twice. At ff_cold the falling step's residue crosses zero near -0.15 ns, while the
   high comparator changes its decision only between +0.50 and +0.60 ns, where the residue has reached
   0.51 Vref. The low comparator changes near -0.42 ns, at a residue of 0.25 Vref, as on the
   schematic. The high comparator thus decides as if its threshold lay about 0.1 V above +Vref/4 on
   this layout. The one-sided couplings of the first layout's routing (design review, G2 and G3) and
   the held gates on the bottom plates are the suspects; neither has been traced on this extraction.
   The redraw on named, shielded, mirrored tracks is the fix planned, and the converter's rows stay on
   the schematic until then (``extracted_rows`` in ``signoff/pending``).

High comparator's threshold moved on the extracted stage 1
   The extracted aperture at ff_cold read 0.5921 Vref against 0.308 on the schematic, with the high
   comparator deciding as if its threshold lay about 0.1 V too high (Aperture on the carried layout,
   extracted). The extraction showed each pair of the decision part loaded unequally: 67.9 against
   56.0 fF on the high comparator's held gates, 46.2 against 21.2 fF on its quarter plates, 61.6
   against 45.5 fF on its drains and 62.4 against 44.2 fF on its preamp outputs, of which 20.4 fF
   to ``vcm`` on one side alone. The p and n halves of each comparator stood one after the other in the rows, so the
   channel router gave each net of a pair its own reach, lane and neighbours.

   The comparator timing bench on that extraction at ff_cold (``make comparator-timing
   COMPARATOR_CONFIG=sweeps/comparator_extracted.toml``, here at ff_cold alone, layout of commit
   a1e0ad1) put the high comparator's held threshold at 125.9 mV against 101.1 mV on the schematic.
   Its preamp output also stood 59 mV negative at the strobe with no held difference, which is 0.11 V
   at the input at the extraction's held gain of 0.49, so the comparator decided high at +0.30 V but
   not at +0.14 V. The threshold switches' drive ``thr`` coupled 5.75 fF into ``preouthn`` and
   6.44 fF into the high preamp's ``drainn``, on one side only. With those two capacitors moved to
   ground in a copy of the extracted netlist, the output offset fell to 6.5 mV and the comparator
   decided high at +0.14 V, leaving the held threshold's 27 mV. Moving every clock coupling of the
   held gates, drains, preamp outputs and latch drains to ground instead gave held thresholds of 92.0
   and -124.4 mV, so the gates' own one-sided couplings moved each comparator by 20 to 30 mV.

   The decision part now draws each comparator's halves mirrored about its own axis (input,
   storage and boost capacitors, input and threshold switches, bootstraps, pair, loads, resets and
   both latch halves), and the low comparator as the mirror image of the high one. Both members of
   a pair share a lane at mirrored places, their vertical connections stand at mirrored columns,
   and a net shared by both halves runs over both alike. In each channel of the comparators the
   clocks and the bootstrap and latch outputs lie next to the lower row, the quiet nets (supplies,
   references, inputs, bias) in the middle and the held nets next to the upper row, with an avss
   shield lane between the groups. The held gates and the latch's cross-coupled nodes reach both
   halves, so each of these pairs takes two lanes between two shields. The pair devices keep to
   their own side without the interleave, because the auto-zero stores the offset that a gradient
   leaves. The held gates moved to the input capacitors' top plates (``spice/preamp.sp``), where the
   bottom plates screen them from the rows below. The channel router is kept only for the logic
   rows.

   ``make pairs`` prints the table below (``signoff extract sweeps/extracted.toml stage1``, commit
   1ff385f). Every pair is within 0.4 fF and every clock coupling within 0.1 fF, except the latch
   outputs ``seta`` and ``setb``. These leave the comparator for the ready gates in the logic rows,
   which are not mirrored, and there they pass beside ``st`` and ``thr`` on one side only (3.9 and
   5.8 fF apart, clock couplings 2.6 and 4.7 fF apart). They are driven nodes after the decision
   and load the latch only through its set inverters.

   =================  ===============  ================  ====================
   pair (fF)           high, p and n    low, p and n      largest clock, each
   =================  ===============  ================  ====================
   held gates          43.44, 43.49     43.27, 43.21      tpl 1.04
   quarter plates      27.80, 27.69     27.55, 27.52      thrb 0.41 to 0.42
   base plates         35.71, 35.54     35.39, 35.23      trk 0.28 to 0.33
   drains              30.52, 30.52     30.72, 30.72      st 0.09
   preamp outputs      20.60, 20.61     20.24, 20.21      tp1 0.28
   latch drains        9.46, 9.46       9.44, 9.44        st 0.65
   latch nodes         17.13, 16.73     16.79, 17.07      st 0.51 to 0.58
   pull-up nodes       7.05, 7.08       6.90, 6.78        st 0.01
   set outputs         26.80, 30.66     21.57, 27.33      see above
   =================  ===============  ================  ====================

   Stage 1 measures 252.02 × 103.50 µm (0.0261 mm²) against 248.62 × 104.13 µm. DRC is clean, LVS
   matches, both parts match their subcircuits (``make parts``) and the planted layout fault is
   still caught. ``signoff run signoff/stage1.toml`` ends SIGNOFF PASS with the extracted settling at
   12.63, 15.66, 15.50 and 11.30 ns (tt, ss_hot, ss_cold, ff_cold), as before. The aperture bench on
   the extracted stage 1 now reads 0.3353 Vref at ss_cold and 0.3812 Vref at ff_cold, both met, in 32
   and 31 CPU-minutes (``signoff sim sweeps/extracted.toml aperture --samples 0``, commit 1ff385f).
   The estimated wiring of ``spice/stage1_wiring.sp`` is still added there. What keeps ff_cold 0.07
   Vref above the schematic's 0.308 has not been traced.

   On the redrawn layout with op-amp A's mirrored inputs (commit 7aabdc8) the comparator timing bench
   at ff_cold reads held thresholds of +92.6 and -92.8 mV, a held gain of 0.49 and the preamp's gain
   from the held difference to its output at the strobe back at 2.0, as on the schematic. Each
   comparator decides as on the schematic at every level of the bench. The strobe now comes 796 ps
   after ``tpl`` against 313 ps on the schematic, because the four long-channel stages of the strobe
   delay each drive 7.2 to 7.9 fF of extracted load that the schematic's wiring estimate lacks. The
   latest DAC enable therefore comes 2.46 ns after ``tpl``, and the spare from a decision to ``ready``
   is 22 ps against 114 ps on the schematic. The comparators freeze 17 ps before and 2 ps after the
   MDAC, with lags of 190 and 189 ps against the MDAC's 182 ps.

   On the present layout at the four corners (``make comparator-timing`` on commit d98395b, stage 1
   and op-amp A extracted) both comparators freeze 8.8 to 25.1 ps ahead of the MDAC, never after it.
   The spare from a decision to ``ready`` stays positive by construction, because ``ready`` waits for
   the set node that drives the decision through two stages, and it is thinnest at ff_cold:

   ======================================  ======  ======  =======  =======
   figure                                  tt      ss_hot  ss_cold  ff_cold
   ======================================  ======  ======  =======  =======
   ``tpl`` falls after ``clk``, ps          732     1014    987      547
   MDAC lag, ps                            205     238     249      179
   high comparator lag, ps                 220     261     271      190
   low comparator lag, ps                  220     259     270      189
   high comparator after the MDAC, ps      -16.4   -22.4   -25.1    -11.4
   low comparator after the MDAC, ps       -14.3   -21.2   -19.0    -8.8
   thresholds, mV                          ±93.3   ±93.9   ±93.8    ±92.7
   strobe after ``tpl``, ps                1071    1551    1362     795
   latest dac enable after ``tpl``, ps     3392    4717    4418     2457
   least spare, decision to ``ready``, ps  34      59      84       25
   held change after the strobe, mV        0.044   0.035   0.085    0.102
   ======================================  ======  ======  =======  =======

Main record on the redrawn extracted stage 1
   The main record on the extracted stage 1 of the earlier layout gave a peak code error of 1.94 LSB
   at ff_cold (``signoff sim sweeps/extracted.toml main --corner ff_cold``, commit a1e0ad1). On the
   layout with the mirrored comparators and op-amp A's shielded inputs (commit 7aabdc8) the same
   sweep gave 0.714, 0.672, 1.209 and 0.777 LSB peak and 0.276, 0.325, 0.574 and 0.319 LSB rms at tt,
   ss_hot, ss_cold and ff_cold. In both runs the bench then stopped in its model step, which still
   instantiated ``stage1_sampler``, so these figures were fitted to the record's codes
   (``sine_codes.txt``) with the bench's own ``fit_sine``, and no W1, power or agreement was printed.
   The estimated wiring of ``spice/stage1_wiring.sp`` was still added on top of the extraction in
   these runs. The aperture on the same layout read 0.3435 Vref at ff_cold in 31 CPU-minutes.

Top-plate drive drawn in the sampler part but placed beside it
   The sampler layout script draws both inverters of ``stage1_topdrive`` beside the top-plate
   switches, while ``spice/stage1.sp`` placed the drive in ``stage1`` beside a ``stage1_sampler``
   subcircuit with no ``tp1`` port. Stage 1 matched as a whole, because lvs compares it flat, but an
   extraction of the sampler part held an inverter pair whose input nothing drove and whose output
   drove ``tpl``. ``make parts`` (``layout/parts.toml``) now matches each drawn part against its own
   subcircuit; before the fix it reported 54 NMOS and 35 PMOS in the sampler's layout against 52 and
   33 in its subcircuit (parallel ones as one), with the extra source/drain on ``tpl``. The fix puts
   the drive inside ``stage1_sampler``, which takes ``tp1`` as a port; the layout did not change and
   stage 1's flattened devices are the same. Both parts now match. ``signoff run
   signoff/stage1.toml`` ends SIGNOFF PASS with the extracted settling unchanged (12.63, 15.67, 15.51
   and 11.30 ns), and the model bench, whose capacitor deck instantiates the sampler, reads 48.158 dB
   at tt as before (``signoff sim signoff/adc.toml model --corner tt``, schematic).

One-sided coupling on op-amp A's inputs
   On the extracted stage 1 ``sum1n`` carried 86.92 fF against 77.54 fF on ``sum1p``, with 5.45 fF
   from ``p2`` and 6.34 fF from ``sum2p`` on ``sum1n`` alone. ``sum2p`` carried 16.91 fF against
   5.42 fF on ``sum2n``, and ``outn`` 95.44 fF against 84.19 fF on ``outp``. Op-amp A's script had
   placed both switches of ``gate_p`` at the left of the switch row and both of ``gate_n`` at the
   right, so ``ina_n`` and ``inb_p`` crossed the whole row to their edges on adjacent searched
   tracks, ``ina_n`` beside the ``pa`` gate track. In the pull-down row ``outn`` crossed to the left
   edge beside the ``avss`` track.

   Stage 1's switches now sit at the left edge of the row and stage 2's at the right. Each input pair
   enters at its own edge on two named tracks (``NAMED`` in ``layout/opamp_a.py``), the same two for
   both stages, and ``avss`` lines part the inputs from the clock gate tracks and from the gate lines,
   and the gate lines from each other. The gate lines and the outputs run matched lengths on named
   tracks between ``avss`` lines, the shorter of each pair carried on as a stub. The clock spines no
   longer stand beside the bank plates' spines, which had put 0.65 fF of ``p2`` on ``top_ap`` alone.

   Each net's capacitance is the sum of its coupling capacitors in the extracted netlist
   (``signoff extract sweeps/extracted.toml stage1``), in fF, for commit a1e0ad1 and the fix:

   ===============================  ===============  ===============  ================================
   pair                             before           after            largest clock difference, after
   ===============================  ===============  ===============  ================================
   ``sum1p``, ``sum1n``             77.54, 86.92     78.48, 76.73     ``p1`` 0.99, 0.16
   ``sum2p``, ``sum2n``             16.91, 5.42      5.63, 5.65       ``p1`` 0.02, 0.02
   ``outp``, ``outn``               84.19, 95.44     98.20, 98.58     ``p2b`` 0.21, 0.41
   ``gate_p``, ``gate_n``           11.58, 13.29     20.26, 21.47     ``p1`` 0.14, 0.04
   ``first_p``, ``first_n``         33.87, 34.02     34.60, 34.07     ``p2b`` 0.05, 0.24
   ``top_ap``, ``top_an``           8.05, 7.60       9.05, 9.81       ``p1b`` 0.02, 0.06
   ``bottom_ap``, ``bottom_an``     13.01, 12.55     13.77, 13.43     ``p2`` 0.31, 0.01
   ``upper_p``, ``upper_n``         6.80, 8.30       6.74, 8.23       ``p2b`` 0.02, 0.09
   ``bap``, ``ban`` (sampler)       71.17, 69.12     71.17, 69.12     ``p2`` 9.17, 0.24
   ``bbp``, ``bbn`` (sampler)       70.03, 64.77     70.03, 64.77     ``p2b`` 0.26, 0.10
   ``bfp``, ``bfn`` (sampler)       90.25, 85.27     90.25, 85.27     ``p2`` 0.74, 0.70
   ===============================  ===============  ===============  ================================

   Op-amp A's other pairs (``comp``, ``fold``, ``top_b`` and ``bottom_b``) differ by 0.6 fF or less.
   The pairs outside 2 fF of each other or 0.5 fF of clock coupling are all drawn by the sampler part,
   whose own extraction (``signoff extract layout/parts.toml stage1_sampler``) gives the same
   figures, 0.99 fF of ``p1`` on ``sum1p`` included. Its bottom-plate tracks on Metal4 are not
   mirrored (``bap``, ``bfn``, ``bbp``, ``bbn``, ``bfp``, ``ban`` from left to right), and where
   ``p2`` meets ``bap`` has not been traced. They are left to the sampler's redraw.

   With the gate lines across the row and the outputs' stubs and shields, the extracted op-amp A's
   phase margin is 68.11 to 81.22 degrees against 69.49 to 82.24 before (``signoff run
   signoff/opamp_a.toml``), and stage 1's extracted settling reads 12.78, 15.75, 15.49 and 11.48 ns
   at tt, ss_hot, ss_cold and ff_cold against 12.63, 15.67, 15.51 and 11.30 ns (``signoff run
   signoff/stage1.toml``, which ends SIGNOFF PASS with the planted layout fault still caught by lvs).
   Op-amp A grew from 52.00 × 39.91 µm to 52.00 × 42.01 µm, and stage 1 keeps its size.

Substrate ties in op-amp A
   The kit's latch-up rule LU.b (SG13G2 layout rules, section 7.2) keeps every part of an n+
   diffusion outside NWell within 20 µm of a substrate tie. Op-amp A's tie under ``avss`` runs along
   its bottom edge only, and the top edge of the twenty switch and refresh devices in the switch row
   lies 20.04 µm from it. The kit's KLayout deck reports LU.b only for a diffusion that lies wholly
   beyond the reach, so signoff's drc does not flag that edge. A second tie, 0.36 × 2 µm with one
   column of contacts on the row's ``avss`` track, stands in the switch row on the axis of symmetry
   (``Tie`` in ``layout/opamp_a.py``). ``make layout`` prints the farthest any n+ diffusion outside
   NWell lies from a substrate tie: 16.10 µm in op-amp A and in stage 1 (drawn, commit 3a45061).
   Op-amp A and stage 1 keep their size.

   The tie moves the switch row's devices 0.58 µm outwards on each side of the axis. In the merged
   extractions of op-amp A and stage 1 (``make extracted``, commits 2f66eab and 3a45061) no net's
   summed coupling capacitance moved by more than 0.84 fF (``bottom_bp`` and ``avss``).
   ``bottom_bp`` and ``bottom_bn`` now differ by 0.92 fF (15.21 and 16.13 fF) against 0.43 fF; the
   difference within every other p/n pair of op-amp A moved by 0.11 fF or less, and within
   ``sum1p``/``sum1n`` by 0.002 fF.
   ``signoff run signoff/opamp_a.toml`` reads 74.8, 79.4, 80.9 and 68.1 degrees, as in CI-16, and
   ``signoff run signoff/stage1.toml`` reads settling of 12.73, 15.69, 15.42 and 11.44 ns
   (extracted, commit 3a45061), against 11.45 to 15.70 ns in CI-16.

Agreement at ss_cold
   On the layout with op-amp A's substrate tie (commit 3a45061) the main record at ss_cold read
   1.002 LSB peak and differed from the model by 0.5069 LSB rms, against the agreement row's 0.5
   (``signoff sim signoff/adc.toml main --corner ss_cold``, extracted), with the bench's
   ``reltol=1e-3 chgtol=1e-13``. Both best-fit sines centred within 0.02 LSB of code 128 and their
   amplitudes agreed within 0.1 %, so no offset or gain set the figure.

   Integration. Copies of that deck at ss_cold, run outside signoff and read with the bench's own
   analysis, gave one record with ``reltol=1e-4 chgtol=1e-13`` (62 minutes of wall time) and with
   ``reltol=1e-3`` and the default ``chgtol`` (50 minutes): 0.950 LSB peak and 0.5849 LSB rms of
   agreement, with 15 of the 64 codes unlike the bench's. So the bench's ``chgtol=1e-13`` moved a
   quarter of the codes at ss_cold, and the row had been met there in CI-14 (0.412) and CI-16 (0.483)
   only on records of that looseness. With the default ``chgtol`` tt, ss_hot and ff_cold read 0.377,
   0.351 and 0.383. These runs changed only the integration, so they are measurements, not attempts.
   The main bench now runs with ``reltol=1e-3`` and the default ``chgtol``, which the reltol 1e-4 record
   showed converged in its codes at ss_cold on the circuit of commit 3a45061; on the circuit with the
   wider feedback switch no tighter record was run.

   Cause. ``make ramp-residue`` runs stage 1 and stage 2 (the settling bench's front end) on a slow
   ramp over the whole input range and compares what stage 2 holds at the fall of ``p2e`` with the
   ideal residue, after one best-fit gain and offset, which calibration takes. On the extraction of
   commit 603cde7 it read 0.21 LSB rms at tt and 0.40 at ss_cold (0.98 peak), and at ss_cold the
   op-amp's output settled to 0.25 LSB a median 16.9 ns after the rise of φ2 (17.8 at worst), and in
   the one mid-scale residue looked at it undershot by 19 % of its step, against 4 % on the
   schematic (a copy of the deck; the figures of commit 603cde7 come from that copy, with the same
   nodes and analysis). The
   settling row times only the -Vref to +Vref step, whose outputs lie near 0.4 and 0.8 V a side. A
   mid-scale residue leaves op-amp A's outputs near 0.6 V, where both devices of the feedback switch
   (``stage1_gate``, 2/4 µm) see 0.54 V of gate drive at ss and 1.14 V: 10.2 kohm at 0 C against
   1.3 to 1.8 kohm at the full-scale levels, and 2.35 kohm at tt (an operating point of the gate at
   each level). With the 250 fF Cf that pole, 2.5 ns, sits in op-amp A's loop, so mid-scale residues
   rang and settled late, by an amount that depends on the level, which calibration can't take and
   the model's one pole doesn't hold. The gate's comment had called it a 250 ohm switch.

   Copies of the extracted netlist of commit 603cde7 at ss_cold, run with the ramp deck, told the two
   networks apart: the stage-1 feedback switch four times as wide gave 0.28 LSB rms, stage 2's
   sampling and feedback switches three times as wide alone gave 0.98, and both gave 0.27. On the
   schematic at ss_cold, without wiring, the deck read 0.17.

   Attempt 1 (commit 5d98a5c): the feedback switch is its own ``stage1_feedback_gate``, 8/16 µm, 2.6
   kohm at mid-swing at ss_cold (a 0.65 ns pole with Cf), drawn as four and eight fingers in the
   sampler's switch row; stage 2 is unchanged. signoff's drc and lvs of ``signoff/stage1.toml`` pass,
   and so does ``make parts``. On the new extraction ``make ramp-residue`` reads 0.20 LSB rms at tt
   and 0.28 at ss_cold (0.60 peak), and the output settles a median 12.8 ns after the rise of φ2 at
   ss_cold (15.8 at worst) and 7.9 ns at tt (12.0 at worst). ``signoff run signoff/stage1.toml`` reads settling of 12.59, 14.29, 14.97 and 11.55 ns at tt,
   ss_hot, ss_cold and ff_cold (12.73, 15.69, 15.42 and 11.44 before). The main record with the
   bench's new integration (``signoff sim signoff/adc.toml main``, one run a corner on the circuit
   of commit 5d98a5c, extracted) reads 0.733, 0.510, 1.092 and 0.672 LSB peak, W1 63.50, 63.75,
   65.00 and 63.50, and agreement 0.393, 0.263, 0.364 and 0.373 LSB rms at tt, ss_hot, ss_cold and ff_cold,
   so the row is met at every corner. Each record took 80 to 83 CPU-minutes (CI time).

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

Common-mode loop held away from its own level
   The stability bench held each op-amp's ``cm_ctrl`` with an ideal servo that forced the output
   common mode to 0.600 V, and no bench broke the common-mode loop. The switched-capacitor CMFB
   settles where ``cm_ctrl`` equals ``ib`` plus the output common mode less ``vcm``, 4 to 27 mV
   above 0.6 V on op-amp A and 24 mV below to 2 mV above on the back-end op-amp over the four
   corners. A run of op-amp A's schematic alone, clocked for 40 cycles with its own CMFB at the four
   corners, settled within 1 mV of that level. The bench now holds ``cm_ctrl`` there through a 1 MH inductor,
   because ``cm_ctrl`` leaks about 17 pA and the earlier 1 GΩ would leave it 17 mV away. The
   transient switches the inductor to 1 H, since 1 MH stopped the first step at ff_cold.

   Where the netlist holds the schematic's pull-down devices, the bench cuts a copy of the op-amp
   between the sense and bank capacitors and the pull-down gates and reads the loop there by double
   injection. On the schematic that gives 15.0 to 18.5 dB of loop gain, 35 to 65 MHz crossover and
   124.5 to 132.8° of margin at the four corners, near the second review's 15 dB, 34 to 60 MHz and
   125°. The extraction of op-amp A cannot be cut, so every use is also stepped: a 0.1 V kick through
   the load's far plate and 2.5 fC onto ``cm_ctrl``. The kick alone says little about the margin,
   because the Miller loops absorb most of it within 1 ns. With an ideal pole added inside the cut
   loop, a margin falling from 123 to 35° raised the kick's overshoot only from 0 to 5.4 %, but the
   ``cm_ctrl`` step's from 0 to 32 %. The kick's overshoot also depends on the time step (2.7 % at a
   0.5 ns maximum step against 0.04 % at 0.1 ns), so the step record runs at 0.1 ns.

Main record lost after the stability bench gained the common-mode loop
   The model's characterisation, which the main bench runs after its transistor record, reads each
   op-amp's loop through the stability bench's ``measure``. Once that bench cut and stepped the
   common-mode loop, ``measure`` needed a set of cut op-amps that only the stability bench's own
   report makes, so a whole main record at tt ended in a ``KeyError`` after 26 CPU-minutes. The
   common-mode analyses now run only when asked for, and the model bench reads the differential loop
   alone, with the common-mode hold at the CMFB's own level as in the stability bench.

Measurement slips
   The second review planted 14 one-line slips in the benches' measurement code, and the tests then
   in place caught one. Every measurement now has known-answer tests (``tests/test_known_*.py``) on records
   that the tests write, each failing on a factor of 2, a swapped sign or edge, or a best taken for
   the worst, and on a missing or garbled input. ``make slips`` applies each slip in ``tests/slips``
   to its own copy of the repository and runs pytest there. All 14 are caught:

   ==============================  ==========================================================
   slip                            caught by
   ==============================  ==========================================================
   settling band halved            ``test_known_settling`` (band, p2 edge, slowest phase)
   settling from the wrong edge    ``test_known_settling`` (p2 edge, slowest phase)
   settling's best for its worst   ``test_known_settling`` (slowest phase in either order)
   start-up tolerance times 10     ``test_known_startup`` (op-amp common mode slowest)
   op-amp noise referred by 4      ``test_known_noise`` (referral by the gain of two)
   phase margin formula            ``test_known_stability`` (margin, Cs trim)
   landing's sign swapped          ``test_known_aperture`` (each landing from its own edge)
   residue read 0.5 ns late        ``test_known_aperture`` (landing, read before the reset)
   ramp twice as slow              ``test_known_comparator`` (ramp slope, sampling instants)
   sampling delay's sign swapped   ``test_known_agreement`` (model at the transistors' instant)
   sine at -2 dBFS                 ``test_known_agreement`` (deck and model at -1 dBFS)
   wrdata columns shifted by one   ten tests of waveform, aperture, settling and start-up
   kT/C without its factor of 2    ``test_known_noise`` (four tests)
   residue halved                  ``test_known_aperture`` (two tests), ``test_residue``
   ==============================  ==========================================================

   The tests also showed that the sine fit took a record of one code as a sine of no amplitude and no
   error, so a stuck output could pass the main row. The fit now refuses an amplitude below one code.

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

   The aperture transients have a maximum step of 0.5 ns, as every transient bench does (Time step too
   small at a clock edge). A whole run at tt then took 13.2 CPU-minutes, edge run and both halves
   included, and read 0.3117 Vref, against 12.1 to 13.4 CPU-minutes and 0.311 Vref with the 2 ns step
   in CI-6. With the cap, ``rshunt=1e12`` moved no landing by more than 0.1 ps and no residue by more
   than 0.0001 Vref, in the same CPU. ``chgtol=1e-13`` cut the run to 8.8 CPU-minutes but moved
   landings by up to 16 ps and residues by up to 0.013 Vref, and read 0.3090 Vref. The bench therefore
   keeps gear at ``reltol=1e-3`` with neither option (``signoff sim signoff/adc.toml aperture --corner
   tt --samples 0``, schematic, one run each).

   The rising and falling steps run as two transients side by side, each with its own start-up, which
   adds about 12 % of CPU (12.1 to 13.4 CPU-minutes a run in CI-6) but halves the time of a run when
   cores are free, as in the fault runs, where signoff gives each fault two of the eight cores. The two
   transients run at nice 10 (nice 5 until the main record was integrated to convergence, CI time),
   so that a main record sharing a CPU with one of them keeps most of it. With eight main records at
   normal priority on the eight cores, an ss_cold run at nice 5 did not finish within the bench's 45
   minutes, so the priority suits a machine shared with a few long records, as in CI.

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

   With every transient capped at 0.5 ns, the main record took 38.9 to 49.3 CPU-minutes a corner
   (``signoff sim ... main`` on the present circuit, ss_hot the longest, with 10 to 18 processes on the
   eight cores), against the 40 a corner budgeted, and an aperture run 11.2 to 15.1
   (``chgtol=1e-13`` would save a third of it but moves the landings, Simulation speed). The
   comparators that sample on ``tpl`` add about 200 devices to stage 1.

   The main bench's time-out was raised from 60 to 90 minutes of wall time. In the whole CI run on
   commit 2165b77 the four records ran beside the aperture runs at about 80 % of a core each, so the
   ss_hot record, about 47 CPU-minutes, would end within a minute or two of 60, and a record at tt
   started beside that CI run was stopped by the 60-minute time-out. The records themselves are
   unchanged.

   The landing of commit 22a040b, the first whole CI with the 90-minute time-out, passed in 6592 s
   (110 minutes): over the 100-minute ceiling and under the landing's 120. Its log was not kept, so
   its split between the rows and the faults is not known.

   CI-8 (``.ci/run`` on a clean clone of commit 2b1e76b) passed in 102 minutes: 83 for the rows
   (4996 s), with the main records done 44 to 47 minutes after the start, and 19 for the faults (1116 s). The main
   records took 42.1 to 44.1 CPU-minutes and the aperture runs 14.1 to 16.0. Through the faults'
   19 minutes the load stood near 4: the preamp fault's four aperture runs went two at a time, each
   as two transients, and the other two faults were done within minutes. Splitting each polarity's
   landings over two transients would halve those rounds for about a tenth more aperture CPU (three
   more settling cycles a transient).

   Each polarity's landings now run as two transients, four side by side (commit 857cced). At tt on
   the schematic the bench reads 0.298 Vref as before (``signoff sim signoff/adc.toml aperture
   --corner tt --samples 0``).

   CI-10 (``.ci/run`` on a clean clone of commit 29c4c75) failed after 135 minutes: the capacitor
   deck's operating point at ss_cold (see Capacitor deck's operating point at ss_cold) cost the main
   and model benches minutes of failing stepping in the rows and again under the feedback-capacitor
   fault. The landing of that work did not finish within its 120 minutes.

   Oversubscription. The aperture bench started its four transients at once, so among signoff's eight
   runs the machine held about twenty simulations. 24 copies of the aperture bench's edge deck run
   together took 23.5 CPU-seconds each, 16 took 24.8, and 8 took 18.5 to 20.7, against 18.9 alone. In
   CI the effect was larger: an aperture run took 14 to 16 CPU-minutes in CI-8 and 6.4 to 6.8 on an
   idle machine (``signoff sim ... aperture --corner tt``). The bench now starts each transient when a
   core is idle, by the kernel's count of runnable tasks (``ngspice.side_by_side``), and the first at
   once; only the order in time depends on the load, and each transient is the same, so the landings
   at tt were identical to the byte. CI-11 (clean clone of commit e5efbc7, schematic) then passed in
   54 minutes: 48 of rows (2908 s) and 6 of faults (379 s), the main records in 23.1 to 24.0
   CPU-minutes and the aperture runs in 7.5 to 8.7, every figure equal to CI-8's.

   Extracted rows. With stage 1 and op-amp A extracted and their fingers merged (Transistors extracted
   finger by finger), CI-13 (clean clone of commit 6a3658c) took 63 minutes, with the agreement row
   pending, and CI-14 (clean clone of commit a51c0e9, after the p1 spine moved) passed in 59 minutes:
   52 of rows (3138 s) and 7 of faults (410 s), the main records in 26.4 to 27.0 CPU-minutes and the
   aperture runs in 9.1 to 11.6. The preamp fault's four aperture runs took four cores each.

   CI-16 (clean clone of commit 2ed3fe3, with the synchronised logic, the common-mode loop in the
   stability bench and the model bench reading the loop at the CMFB's own level) passed in 59
   minutes: 53 of rows (3158 s) and 7 of faults (413 s), the main records in 27.1 to 27.9
   CPU-minutes and the aperture runs in 9.6 to 11.4.

   CI-18 (clean clone of commit 603cde7, with op-amp A's substrate tie) took 71 minutes.

   Converged main record. With the default ``chgtol`` in place of ``chgtol=1e-13`` (Agreement at
   ss_cold) the main record took 80 to 83 CPU-minutes a corner (``signoff sim ... main``, four corners
   side by side with up to eight processes on the eight cores), against 27 to 28 in CI-16, so the main
   bench's time-out was raised from 90 to 120 minutes of wall time. A main record is now the longest
   single run, so CI takes at least that long. CI-19 (clean clone of commit a93e527) was stopped after
   24 minutes: with sixteen processes on the eight cores its main records had reached 0.64 to 0.88 µs
   of their 4.67, about 105 minutes a record and 115 for the whole CI, near the landing's 120. With
   ``chgtol=1e-13`` on the circuit of commit 5d98a5c, 9, 8, 9 and 6 of the 64 codes moved at tt,
   ss_hot, ss_cold and ff_cold (agreement 0.482, 0.318 and 0.340 at tt, ss_hot and ff_cold, 44
   CPU-minutes a record; single runs), so the bench keeps the default.

   The landing of commit b639ee1 did not finish within its 7200 s. Its log holds nothing of the rows,
   because ``make signoff`` prints each configuration's log once all have ended, so how far they had
   come is not known.

   Cheaper integrations, measured on that circuit (``signoff sim signoff/adc.toml main``, one run a
   corner from a copy of the bench with only the option changed, eight runs side by side on the eight
   cores, against the default's single runs):

   * ``chgtol=3e-14``: 0, 1, 2 and 1 of the 64 codes moved at tt, ss_hot, ss_cold and ff_cold, for 3
     to 7 % less CPU (74.9, 75.9, 80.0 and 74.5 CPU-minutes). Agreement read 0.393, 0.234, 0.355
     and 0.359 LSB rms.
   * ``trtol=2``: ngspice lowers ``trtol`` from 7 to 1 for the whole circuit when XSPICE devices are
     present ('Reducing trtol to 1 for xspice 'A' devices' in the log), and ``set xtrtol=2`` sets it
     to 2. 0, 0, 2 and 3 codes moved, for 1 to 15 % less CPU (69.1, 79.4, 81.9 and 79.2
     CPU-minutes). Agreement read 0.393, 0.263, 0.355 and 0.383.

   Neither keeps the codes, and neither saves much, so the bench keeps the default. At ss_cold both
   moved the same two codes the same way, samples 10 and 27 by one code each (1.090 LSB peak,
   agreement 0.355). No record tighter than the default was run on this circuit.

   Where the time goes. ``perf record`` over the first 300 ns of the main deck at tt put 46 % of the
   samples in PSP's evaluation and about 20 % more in the maths library's ``pow``, ``log`` and ``exp``
   and PSP's loads, and most of the rest in ngspice itself. Over the first microsecond at tt the default
   took 48,868 iterations at 13,659 time points in 867 CPU-seconds (17.7 ms an iteration), KLU 49,027 in
   812, ``chgtol=1e-13`` 30,200 in 628 and ``chgtol=3e-14`` 38,331 in 761 (copies of the deck run
   outside signoff, four side by side).

   Priority. A main record, about 80 CPU-minutes, is CI's longest single run, so it bounds CI's time
   from below. In CI-19 the records ran at about half to two thirds of a core among sixteen processes
   (0.64 to 0.88 µs 24 minutes after CI started, the build included; four copies of the deck side
   by side ran their first microsecond in 14.5 CPU-minutes each).
   The aperture bench's transients now run at niceness 10 (5 before), and ``make signoff`` starts
   ``signoff/stage1.toml`` and ``signoff/opamp_a.toml`` at niceness 5, so that a main record sharing
   a core keeps about 90 % of it by the scheduler's weights (1024 against 110). The adc.toml benches that signoff runs itself stay at normal
   priority, and the results of no bench depend on its priority.

   CI-20 (``.ci/run`` on a clean clone of commit e5c7235, empty HOME) passed but took 132 minutes,
   over the landing's 120: adc.toml, stage1.toml and opamp_a.toml each ended SIGNOFF PASS, and the
   planted faults took 747 s. The four main records ran at 97 to 99 % of a core and took 81.5 to
   87.5 CPU-minutes, with codes equal to the single runs at every corner. The aperture runs took
   17.7 to 24.1 CPU-minutes each, against 9.6 to 11.4 in CI-16, and held four of signoff's eight
   runs while the main records ran, so the last of the 24 ended nearly two hours after the start,
   and the short rows after them. With ``chgtol=1e-13`` a main record took 44 CPU-minutes in the
   single runs on the wider feedback switch, against 27 to 28 in CI-16 and CI-18 on the narrower
   one, but measured on one machine the wider switch costs nothing (machine speed, below). Its
   figures: aperture 0.305 to 0.340 Vref at the corners and 0.324 to 0.381 over the 20 mismatch
   samples (sample 4), noise 0.305 to 0.315 mV rms, settling 11.56 to 14.95 ns, start-up 6 cycles,
   op-amp A's margin at least 69.13 degrees.

   Machine speed, not the wider switch. Measured side by side on one machine (copies of the main deck
   run outside signoff over its first 600 ns at tt, four at once), the circuits before and after the
   wider feedback switch took 18,004 and 18,099 iterations with ``chgtol=1e-13`` and 29,473 and 29,520
   with the default, in the same CPU to within 7 %. An aperture run at tt (``signoff sim
   signoff/adc.toml aperture --corner tt --samples 0``, one worktree of commit 603cde7 and one of
   commit affcf47, side by side) took 20.4 and 18.4 CPU-minutes. So the switch costs nothing
   measurable, and the rise against CI-16 comes from the machines: 600 ns with ``chgtol=1e-13`` took
   349 CPU-seconds here, which puts a whole record near 45 CPU-minutes against 27 to 28 in CI-16.
   Eight copies side by side took 142 to 180 CPU-seconds over the first 150 ns, against 133 alone.
   CI's rows are bound by the total CPU: about 930 CPU-minutes in CI-20, over 119 minutes of rows on
   the eight cores.

   KLU in the aperture bench. With gear and KLU, an aperture run took 744, 759, 800 and 884
   CPU-seconds at tt, ss_hot, ss_cold and ff_cold, against 987, 901, 992 and 953 with Sparse, and read
   0.3259, 0.3050, 0.3232 and 0.3400 Vref, against 0.3259, 0.3050, 0.3231 and 0.3400. No landing
   moved by more than 0.1 ps, no residue by more than 0.003 Vref (at ss_cold) and no decision
   changed. Those runs had one transient a polarity, the four corners side by side. The edge run that
   stopped with KLU at ss_cold (Extracted stage 1 in the aperture bench) was on an earlier extraction;
   here every corner ran to its end, with two transients a polarity too (0.3259, 0.3050, 0.3231 and
   0.3400 Vref), and so did the 20 mismatch samples at tt, at 0.3243 to 0.3812 Vref
   (sample 4), against 0.324 to 0.381 in CI-20 (``signoff sim signoff/adc.toml aperture --corner
   tt``).

   CI-21 (``.ci/run`` on a clean clone of commit 6a15fc1, KLU in the aperture bench, empty HOME)
   took 113 minutes, 19 fewer than CI-20: the rows took 6202 s against 7152, every row was met with
   the figures of CI-20 (aperture 0.305 to 0.340 Vref, 0.3243 to 0.3812 over the mismatch samples,
   main and agreement unchanged), and the aperture runs took 16.4 to 18.2 CPU-minutes at the
   corners. But adc.toml ended SIGNOFF FAIL: under the planted preamp fault, the aperture transient
   at ss_hot stopped at 203.5 ns with a time step too small on ``refp`` (6.25e-22 s), so that run
   gave no value and the fault was not caught, while tt, ss_cold and ff_cold read 0.634, 0.614 and
   0.700 Vref. KLU stopped in the same way before, in an edge run on an earlier extraction
   (Extracted stage 1 in the aperture bench), and a bench that stops at any corner fails. The bench
   is back on Sparse (commit cf605f5), whose commands equal those of CI-20; a whole CI on it (clean
   clone of commit 0b6dc66) was started 40 minutes before the session's end, too late for its end to
   be read. A copy of that faulted deck, run outside signoff to 206 ns with ``set ngdebug``, stops
   the same way with KLU (non-convergence, ``refp`` NaN, which names the last finite node and not
   the culprit) and runs through with Sparse in 7,001 iterations; the node that turns NaN first was
   not traced.

   One transient a polarity. Running each polarity's landings as one transient saved 10.7 % of a run at
   tt (987 against 1,105 CPU-seconds, Sparse). Its landings lay within 0.2 ps, and its residues within
   0.001 Vref, of the two-part run. But signoff runs a planted fault's four corner runs two at a time,
   so after the rows the preamp fault's runs would take about twice as long, which cancels the saving.
   The bench keeps two transients a polarity.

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

   The bench then solved with Sparse (``method=gear reltol=1e-3``; KLU tried again in CI time). On the
   schematic at ss_cold it read 0.3472 Vref against 0.3473 with KLU, every extended residue within
   0.0011 Vref, in 10.2 CPU-minutes. The extracted stage 1 then ran to its end at ss_cold in 18.0
   CPU-minutes and read 0.4651 Vref, with the sampling edge 22 ps later than on the schematic and
   the comparator decisions near -0.5 and +0.44 ns changed, so the row is missed on the extracted
   stage 1. With the tp1 and st1 wires matched and trapezoidal integration, the extracted stage 1
   reads 0.4571 Vref at ss_cold (``signoff sim sweeps/extracted.toml aperture --corner ss_cold``),
   still missed.

Aperture between grid points
   On the 50 ps grid each side's residue line is carried across a decision change to the
   neighbouring landing, which can overstate the worst by up to 0.04 Vref. ``make aperture-bracket``
   runs the bench and then, in a second pair of transients, the landings around each decision change
   5 ps apart, from one step before it to one step after it. The lines are then carried across that
   5 ps bracket only. The run prints the grid's figure (``residue_vref``) and the bracketed one
   (``bracketed_vref``). At tt the grid reads 0.3117 Vref, a line carried 50 ps from -0.35 ns, and
   the bracket reads 0.3080 Vref at -0.390 ns. In both polarities the decisions change between -0.395
   and -0.390 ns and between +0.315 and +0.320 ns. Both pairs of transients took 24.1 CPU-minutes
   (``make aperture-bracket CORNER=tt``, schematic, commit 6a89e30).

Aperture with an error-function edge
   The bench's edge is a linear ramp of 2.5 ns, 2 ns from 10 to 90 %. An error-function edge with the
   same 10 to 90 % time is 28 % steeper at its middle (0.41 V/ns differential) and crosses ±Vref/4
   at ±0.249 ns from its middle instead of ±0.313 ns. ``make aperture-erf`` runs the bench with such
   an edge, cut at 4 sigma, and centres the fine landings on those crossings. The edge is a B source
   that follows a PWL of the erf in 25 ps steps, because every corner of a voltage source's PWL is a
   breakpoint, after which ngspice cuts the step to a tenth of the spacing. At ss_cold it reads
   0.3857 Vref in 14.1 CPU-minutes, against 0.347 with the ramp in CI-6 (``make aperture-erf``,
   schematic). The worst is the rising step's line carried 57 ps from +0.343 ns, where the residue is
   -0.331 Vref and the decision still 0, to +0.400 ns, so up to 0.04 Vref of it may come from the
   carried line.

   Both figures above are from the comparators that tracked until ``p1`` fell. With the comparators
   that sample on ``tpl`` the error-function edge reads 0.3115 Vref at ss_cold, worst at -0.248 ns,
   against 0.3144 with the ramp (``make aperture-erf`` and ``signoff sim ... aperture``, schematic,
   commits d186379 and 4ad80af, 12.5 and 13.5 CPU-minutes). The bracket has not been rerun on them.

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

Benches on either view of stage 1
   The flat extraction of stage 1 holds no subcircuit but ``stage1``, and its inner nets are named
   ``x1_n``. The model bench's capacitor deck therefore places the whole ``stage1`` with its DAC code
   forced (``fen``), holds ``sum1p`` and ``sum1n`` by ``xstage1.sum1p`` and ``xstage1.sum1n``, and
   takes the current of op-amp A alone in the same state from the summing node's, because the
   stability bench gives the op-amp's own input. The operating point needs dynamic gmin stepping with
   the latches strobed, so the deck costs about 40 CPU-seconds more a corner (and a 1 TΩ shunt since
   it failed at ss_cold; see Capacitor deck's operating point at ss_cold). On the schematic at tt
   every printed figure is unchanged (48.158 dB, 561 cycles).

   The estimated wiring of ``spice/stage1_wiring.sp`` is now the subcircuit ``stage1_wiring``, placed
   beside ``xstage1`` in ``spice/adc.sp`` and ``bench/front_end.sp``. Where stage 1 is extracted, an
   empty ``stage1_wiring`` (``spice/stage1_drawn_wiring.sp``) comes first and ngspice keeps it: the
   command benches include it when the netlist's ``stage1`` instantiates no subcircuit, and a deck
   bench gets it from the configuration's ``[spice] include``, now in ``signoff/adc.toml``,
   because signoff tells a plain deck nothing of the view. On the schematic at tt the settling and
   start-up records are identical to those before, and the main bench reads 0.7121 LSB and 1.8416 mW.

   The stability bench still measures op-amp A alone in its own flip-around network, so with op-amp
   A's layout key it runs on that extraction. Injecting in stage 1's own loop would need the net
   between op-amp A's output and the feedback switches, or the summing node, split inside stage 1,
   and neither is a port.

   The noise bench builds stage 1's sampling and op-amp A's amplification on the ``stage1`` netlist.
   The sampled charge is read over the bottom plates of the four units a side, and the boosted gates
   are held at vin + vdd, because no operating point charges the bootstrap capacitors. Stage 1's
   sampling reads 0.1355 mV at tt against 0.1363 mV from the copy. Op-amp A now amplifies through stage
   1's own network, and reads 0.2780 mV at tt against 0.2476 mV. In the old deck, 45 fF on each summing
   node (stage 1's switches and plates, from the capacitor deck) and 250 Ω in series with Cs and Cf
   raise it to 0.2581 mV, so the rest is read as the noise of the real feedback and DAC gates. The
   input-referred total is 0.326, 0.343, 0.343 and 0.330 mV at tt, ss_hot, ss_cold and ff_cold,
   against 0.301, 0.294, 0.294 and 0.313 mV before (``signoff sim signoff/adc.toml noise``,
   schematic), within the 0.4 mV row, and the 0.3 mV stretch is now missed at every corner.

Capacitor deck's operating point at ss_cold
   With the whole ``stage1`` in the model bench's capacitor deck, the operating point failed at
   ss_cold: dynamic gmin stepping, true gmin stepping and source stepping each failed, the transient
   operating point stopped with a time step too small, and every node of stage 1 was NaN. Each of
   the deck's four AC analyses repeats the operating point and took minutes to fail, so in CI-10
   (``.ci/run`` on a clean clone of commit 29c4c75) the main bench at ss_cold failed after its record
   and the model bench failed at ss_cold, in the rows and under the feedback-capacitor fault, and the
   run took 135 minutes. A 1 TΩ shunt from every node to ground (``rshunt=1e12``) lets dynamic gmin
   stepping finish: the deck now takes 9 CPU-seconds at ss_cold, and the model bench reads 48.172 dB
   and 561 cycles there (``signoff sim signoff/adc.toml model --corner ss_cold``, schematic). The
   shunt is real, so it adds nothing to the imaginary currents that the deck reads; at tt every
   figure moved by less than 1e-8 of itself.

Transistors extracted finger by finger
   Magic writes each finger of a transistor as a device of its own. The extracted stage 1 holds 801
   MOS devices, and op-amp A 175, where their schematics hold about 440 and 54, and the PSP model is
   evaluated once a device at every Newton iteration. ``make extracted`` now rewrites each extraction
   (``akimbo_pipe/fingers.py``): fingers with the same gate, bulk, length, finger width and pair of
   diffusion nets become one finger with ``m`` the count, and each diffusion's area and perimeter
   the mean of the fingers' on that net. The junctions are linear in area and perimeter, so this is
   the fingers' sum; the kit's mismatch draw scales with 1/sqrt(m·l·w), so one draw has the fingers'
   combined spread. Stage 1 becomes 441 devices and op-amp A 54, with every capacitor kept.
   ``signoff/adc.toml`` names these files as the extracted netlists of its two drawn cells.

   Checks, each against Magic's own netlist at tt: an 18-finger output driver of op-amp A alone
   read the same drain current, conductance and gate and drain capacitances to ten digits. The
   stability bench on op-amp A printed every figure the same (74.883° and 70.924 dB) in 1.9 against
   7.1 CPU-seconds. The settling deck on stage 1 read 12.773 ns both ways, in 102 against 160
   CPU-seconds (``signoff sim ... settling --corner tt``, with ``stage1.toml`` and a copy naming the
   merged file). Written instead as one device with ``ng`` the count and the summed width, the driver
   read 8 % less gate capacitance (137.8 against 149.7 fF) and 18 % less drain capacitance, because
   PSP shares edges between the fingers of one device. The schematic's multi-finger transistors are
   written that way, so part of the difference between schematic and extracted figures comes from the
   model's view of the fingers, not from wiring.

Input offset from p1 under the sum1p riser
   On the extracted stage 1 the main record at ss_cold read 1.043 LSB peak and differed from the
   model by 0.5072 LSB rms, against the agreement row's 0.5 (``signoff sim`` of the main bench on
   the netlists of commit 3c2b07a). Its best-fit sine sat 0.58 LSB above the model's, where on the
   schematic both fits centre within 0.002 LSB of code 128 at every corner (CI-11), so the drawn
   stage 1 carried an input offset that the model does not hold, and the quantisation errors of the
   two records no longer line up. Of the nets that switch while the top plates are open, ``p1``
   coupled 0.99 fF into ``sum1p`` and 0.16 fF into ``sum1n``: its Metal4 spine in the sampler ran for
   56 µm under the edge of the sum1p riser on TopMetal1. Its fall, after ``tp1`` has opened the top
   plates, puts 0.83 fF × 1.14 V on one summing node, 3.4 mV across Cf, or 1.7 mV at the input
   (0.54 LSB). The spine now runs halfway between the two risers, and the static ``cal_short`` takes
   its old place: ``p1`` couples 0.36 fF into ``sum1p`` and 0.48 fF into ``sum1n`` (``make parts``'s
   extraction of the sampler). Moving it 0.2 µm either way changed that by under 0.01 fF, so the
   rest comes from elsewhere in its run.

   With the spine moved, the main record at ss_cold reads 0.862 LSB peak and 0.4117 LSB rms of
   agreement, W1 63.50, and its best-fit sine centres at code 128.001, as the model's does
   (``signoff sim signoff/adc.toml main --corner ss_cold``, extracted, on the layout of commit
   822257a). In CI-13 (``.ci/run`` on a clean clone of commit 6a3658c, before the move) the fits of all
   four corners sat 0.58 to 0.81 LSB above the model's.
