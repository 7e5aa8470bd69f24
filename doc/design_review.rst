Design review
=============

Two reviews of the lane plan, made before design work from the requirements and the plan alone, worked concrete
cases through it by hand. Nothing was simulated in either one. Two more reviews followed the first transistor
cut and its fixes, a fifth read the lane as built before the logic, and a sixth read the controller, its
models and the faster slicer. The plan was fixed for each finding below, and each one names the test or run
that covers it, or says plainly that the part is not built yet. Severity is serious where the case breaks a
row or the link, and moderate where it moves a budget.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The edge-time load left out the mutual capacitance to the neighbours, the driver junctions and the line
       resistance. The median far end sees about 1.2 pF behind 18 to 24 ohm, so a 110 ohm driver gives about
       190 ps against 170 ps.
     - serious
     - Aim for 80 ohm (a unit of about 750 ohm at typical); the map enables round(90 / n) units.
     - Row ``edge_time`` in the lane bench (both aggressors switching); bench ``txout`` prints the far-end edge
       at every code into the 1.2 pF load.
   * - R2
     - The NMOS pull-up is a source follower. At 80 percent of a rising edge its overdrive is about half the
       pull-down's, so equal widths give a rise of 230 to 290 ps.
     - serious
     - Size the pull-up unit apart from the pull-down unit, for rise and fall within 10 percent.
     - Lane bench prints rise and fall as two ``edge_time_ps`` values; bench ``txout`` prints both at every code.
   * - R3
     - Samplers clocked on every falling edge read a settled line, so the count is 16 at every corner and the
       map enables 6 units everywhere.
     - serious
     - Retime ``start``, strobe the samplers once, on the falling edge after launch, and hold until ``start``
       falls, which also resets the line.
     - Bench ``detector`` prints the count at each corner and a second measurement after the reset; the lane's
       code comes from that count through ``pvt_map``.
   * - R4
     - Read at the next ``tx_wclk`` edge, the code reached the drivers 8.4 to 8.9 ns after ``det_start``.
     - serious
     - Capture the count on the ``tx_clk`` edge 4 ns after ``det_start``.
     - Row ``code_valid``: not built yet (the logic's part is missing); bench ``detector`` prints the
       transistor part, ``start_to_held_ns``.
   * - R5
     - A code frozen after DETECT lets a link brought up cold and run hot drift to a 200 ps edge.
     - serious
     - Run the detector every word clock; apply the first count at once and later counts only after a move of
       two stages or four equal reads.
     - ``pvt_map`` hysteresis cases in ``tests/test_pvtmap.py`` (RTL in Icarus). Logic bench case
       ``detector_sweep`` (model, typical): with the stage delay stepped up by 60 percent and back, the code went 7, 8, 9, 11 and back to 7, with no turn back and no data error.
   * - R6
     - Gating the serialiser in SLEEP stopped ``ld_clk``, which is the TX sequencer's own clock.
     - serious
     - ``mux_en`` gates only the 500 MHz and 1 GHz stages; the divider keeps running.
     - Bench ``ser8to1`` prints ``mux_en_parked`` and keeps counting ``ld_clk`` with ``mux_en`` low. Logic bench
       case ``sleep_wake`` (model, typical) counts ``tx_clk`` edges in SLEEP: it kept running for 3 us with ``mux_en`` low on both dies, and both links came back to READY and MISSION.
   * - R7
     - With the clock pad floating, the RX divider could lose phase and deliver rotated words as valid after a
       wake.
     - serious
     - Park every pad low in SLEEP; PAUSE on a stopped clock; ALIGN on its return; two training frames after a
       wake.
     - Logic bench case ``sleep_wake`` (model, typical): both TXs slept for 3 us in MISSION and woke. No word with ``rx_valid`` high differed from the word sent; 2 and 3 words accepted before SLEEP were still in the far RX's pipeline when its clock stopped and were not delivered.
   * - R8
     - A fixed training window made bring-up depend on the reset skew between the chiplets.
     - serious
     - Train until ``tx_go``; a clock-present detector starts SETTLE; NO_CLOCK after ``CLOCK_TIMEOUT``.
     - Logic bench cases ``reset_rx_late``, ``reset_rx_early`` and ``no_clock`` (model, typical): die B released 20 us after die A reached READY at 48 and 51 us; die B's RX released 150 us before the clocks started waited without failing and reached READY at 180 us; with no clock, both RXs reported FAIL(NO_CLOCK) at 200.2 and 200.3 us, read in STATUS.
   * - R9
     - The sampling-offset budget left out the low-swing stage in front of the replica, about 0.30 UI at slow.
     - serious
     - ``clkrep`` held a one-eighth driver into a scaled copy of the far-end load, ``clkrx``'s amplifier and a
       buffer one stage shorter. Superseded by C1: the replica is removed and the ``rx_skew`` trim centres the
       clock.
     - Row ``sample_offset`` for each slicer in the lane bench; bench ``clockpath`` with the rails split.
   * - R10
     - The lane deck holds about four lanes of transistors, so 300 bits would cost 20 to 25 min a corner.
     - serious
     - Two ngspice processes side by side at each corner, each comparing one PRBS7 period after a 16-bit
       preamble.
     - Row ``prbs7_bits``; the lane bench prints ``seconds_per_bit`` and the README records the CI time.
   * - R11
     - The energy table left out ``clkrep`` and understated the driver and pre-drivers.
     - moderate
     - Table corrected to 0.73 pJ a bit.
     - Row ``energy`` at typical, with each group's share printed by the lane bench.

Second review: bring-up
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - From reset, ``seg_code`` at 0 made the replica's driver high impedance, so ``clk_dat``, ``ld_clk`` and
       ``tx_clk`` never ran and DETECT could never start.
     - serious
     - ``clkrep`` has no enable, and ``seg_code`` resets asynchronously to 15 and is never 0.
     - ``tests/test_pvtmap.py`` (reset value 15, never 0). The replica has since been removed (C1), so the TX
       clocks no longer depend on the code at all. The lane's timing run counts ``ld_clk`` edges from reset
       (``bringup_ld_clk_edges``, held by the project's row ``bringup_tx_clock``). Logic bench case
       ``from_reset`` (model, typical, ``tx_clk`` from the serialiser model): both dies reached READY at 74 us and delivered every word checked.
   * - B2
     - Eight dividers released by an unretimed reset can start one ``clk_dat`` edge apart. Pin 1 then sends
       each word 2 UI later, the slip search finds slips only modulo 16, and ``rx_data`` mixes adjacent words.
     - serious
     - One reset retimed into ``clk_dat`` (``rstsync``) releases every divider.
     - The lane's timing run drives two serialisers from one ``rstsync`` and prints ``ld_clk_skew_ps``, held
       by the project's row ``serialiser_alignment``. Logic bench case ``word_order`` (model, typical):
       counting words arrived in order on all eight pins of both dies (1276 and 200 words).
   * - B3
     - Training words reach the core as valid data, and neither core can tell where MISSION starts.
     - serious
     - End training with a start word on every pin; ``rx_valid`` from the next word; a ``tx_ready`` output.
     - Logic bench case ``start_word`` (model, typical): no word was taken before MISSION, and word 0 was the first word delivered on both dies.
   * - B4
     - The code budget counted from ``det_start``, but the requirement counts from enable, through a
       synchroniser into ``tx_clk``; the code arrived at 8.6 to 16.6 ns.
     - serious
     - An enable input synchronous to ``tx_wclk`` raises ``det_start`` directly; ``code_valid`` is measured from
       that input.
     - Not built yet (row ``code_valid`` pending; rule in ``doc/logic.rst``).
   * - B5
     - READY carried back over the reverse link deadlocks, because both links stay in TRAIN until ``tx_go``.
     - serious
     - Carry the local RX's READY in the training frame and decode it at the far RX.
     - Logic bench case ``ready_in_frame`` (model, typical): with only ``auto_go`` and the frames joining the dies, each ``far_ready`` rose after the far RX was READY, and both TXs left TRAIN. Case ``late_ready`` (model,
       typical, logic bench on commit 00c59d0): with die B's RX READY 17 us after die A's, both
       TXs reached MISSION, each after its own READY had been sent. Before the TRAIN exit rule of
       ``doc/logic.rst`` it hung with die A's TX in TRAIN.
   * - B6
     - An RX released more than ``CLOCK_TIMEOUT`` before the far clock starts enters FAIL(NO_CLOCK) and never
       leaves it.
     - serious
     - Keep the clock detector armed in FAIL(NO_CLOCK); an arriving clock enters SETTLE.
     - Logic bench case ``clock_late`` (model, typical; both clocks start 210 us after reset):
       both RXs reported FAIL(NO_CLOCK) at 200.2 and 200.3 us and reached READY at 242 and 240 us with no register written.

Third review: the first transistor cut
--------------------------------------

The first transistor cut moved the plan in three places: a 9-stage matching delay in clkrx (about 550 ps), a
580 ohm driver unit, and 13 detector stages at fast. A third review worked cases through those changes and
the clock path as built, and the fourth review below checked the fixes. Both reviews are recorded in full
with their failing cases. The changes of the first cut are reviewed by the third, and the fixes below by the
fourth.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - About 550 ps of clock delay was matched across two dies on separate 1.2 V rails. With the TX rails at
       1.14 V and the RX rail at 1.26 V the replica error moved from +13 to +104 ps at typical.
     - serious
     - The replica is removed. clkrx has no matching delay and carries the ``rx_skew`` trim, set by a scan
       of the PRBS eye, so nothing is matched across the dies.
     - Bench ``clockpath`` with the rails split both ways at every corner, row
       ``sample_offset_split_rails`` (-0.060 to +0.023 UI in the CI run of commit 8e6a464, offsets from a
       fine-step run at the chosen setting). The lane chooses its setting from its own eye
       (``skew_setting``).
   * - C2
     - The data clock split drove eight serialisers and the Q-phase split one ser_mux, which moved both
       sampling offsets by up to -48 ps at slow.
     - serious
     - ``clkdummy`` copies the clock-loaded cells of the data split's load onto the Q split.
     - Bench ``clocksplit`` (all eight serialisers as transistors): within 1.9 ps at every corner. The lane
       prints ``split_skew_ps``, held by the project's row ``clock_split_match``.
   * - C3
     - At slow the odd decision settles about 90 to 108 ps after the next ``rx_clk`` rising edge.
     - serious
     - ``rxcap``: the odd decision passes a latch open while ``clk`` is high, then a flop on ``clk`` rising.
     - Bench ``capture`` at slow, hot and cold (rows ``capture_errors`` and ``capture_bits``); the lane reads
       every decision through ``rxcap`` at every corner.
   * - C4
     - No map constant held both edges in 100 to 170 ps at every die.
     - serious
     - Pull-up ratio 1.6 and a map written per count.
     - Row ``edge_time`` in the lane at every corner; rows ``edge_time_ss_cold`` and ``edge_time_ff_hot``.
   * - C5
     - RX rail noise becomes sampling jitter through the CMOS clock delay.
     - moderate
     - Not fixed. The delay that noise acts on is now the trim chain's, which is longer than the old
       matching delay.
     - Bench ``clkrx_noise`` at typical, setting 48: a 30 mV, 123 MHz tone on the clkrx rail gives 213 ps
       peak-to-peak and 76 ps rms of clock jitter. Open: the trim chain's CMOS delay (about 2.2 ns at that
       setting) needs a supply-independent bias or a filtered local rail. Listed in ``signoff/pending`` as
       ``review_c5_rail_jitter``.
   * - C6
     - A source resistance near 2.6 Z0 (about 99 ohm) puts the far-end 80 percent point on a riser.
     - moderate
     - Every code of the map stays below that resistance.
     - Bench ``txout`` into the channel model prints the edge at every code.
   * - C7
     - The code hysteresis is a filter, not a dead band.
     - moderate
     - A one-stage move is taken only on its 64th equal read in a row.
     - Logic bench case ``random_reads`` (model, typical): 10^4 reads at random between counts 9 and 10 (5023 and 4977 reads) held code 7 throughout.
   * - C8
     - The detector does not see temperature, while the driver's pull-down does.
     - serious
     - Count 7 gets code 9, which holds the hot rise and the cold fall at ss.
     - Rows ``edge_time_ss_cold`` and ``edge_time_ff_hot`` (bench ``txout`` at the crossings).
   * - C9
     - The lane deck cost 25 to 29 CPU seconds a simulated bit.
     - serious
     - Stand-in loads for parts that only load a net, a 20 ps largest step and reltol 2e-3, checked against
       the reference deck.
     - The lane prints ``seconds_per_bit`` (4.6 to 7.0 in the CI run of commit 8e6a464; 5.6 to 8.6 in the CI
       run of commit b65bb62, where the fast corner missed the 8 asked under load). At typical and one
       ``rx_skew`` setting the fast deck agrees with ``make lane-reference`` within 1.9 mV, 0.004 UI, 0.6 ps,
       0.006 UI and 0.85 percent (commit d1f68a5), and the stand-in runs (benches ``lane_real_slicers`` and
       ``lane_real_serialisers``) hold each stand-in inside the same bounds (design notes, Run history, fast
       deck against the reference deck). CI took 2132 s on commit 8e6a464.
   * - C10
     - The txout bench sized the driver into a lumped load.
     - moderate
     - Bench ``txout`` drives the channel model.
     - Bench ``txout`` at every corner and crossing.

Fourth review: the fixes
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The skew scan counts alignment words as errors.
     - serious
     - Only PRBS words are counted; the scan needs no first ALIGN (E3), and ALIGN runs at the chosen setting.
     - Logic bench case ``from_reset`` prints the errors at every setting of both scans: at 64 words a setting the errors were zero between the crossings and in the thousands at them, with no setting failed by the alignment words, and both dies chose 47, the middle of 36 to 58.
   * - D2
     - A delay-only trim can't cover both die orders unless its centre is matched on the TX die.
     - serious
     - The trim spans one UI plus an eye width at the fast RX die; a late clock moves on to the next eye.
     - The lane's clock search prints the range at each corner (1014 ps at fast, mean step 27.2 ps at slow).
       Bench ``clkrx`` at slow walks all 95 steps: the largest is 29.5 ps against UI/16 = 31.25 ps. Case
       ``skew_dies`` of bench ``model`` at fast puts die A on the fast set and die B on a slow set made in the
       same run, so link AB runs an ff TX into an ss RX and link BA the reverse. In
       bench ``model`` at fast (commit e8ab072, model) both dies reached MISSION with no word in
       error. Die B chose 14 in 8 to 19 of a trim that spans 5.15 UI, and die A chose 36 in 18 to 54 of a trim
       that spans 2.02 UI, more than one UI plus its 0.79 UI eye. Neither range reached an end of ``rx_skew``,
       and ALIGN took even slips (4 and 10) with no even/odd swap. In the clean-clone CI run of c4b4cb9
       (model), with the input-copy trim and the wider txout pull-up, die B chose 32 in 26 to 38 and die A 36
       in 17 to 55, neither at an end. ALIGN slipped link AB by 3 bits on every pin, so its even and odd
       slicers swap places in the word, and both dies still reached MISSION with no word in error. The model
       takes the clock pad delay from the
       TX die's set and clkrx from the RX die's set. clkrx's delay was found against the RX corner's own TX,
       so the TX die's skew between data and clock before the pads comes with the RX set. Logic bench case
       ``corners`` runs the same pairs on the committed sets.
   * - D3
     - Model errors go straight into the transistor rows.
     - serious
     - The model's parameters are made in the same run, at the bench's own corner: the count from the
       detector's own deck, and the clock delay, step and even/odd spread from clock decks with the lane's
       clock loads at the corner's rails.
     - The lane's rows on the logic's codes at every corner: the model's detector count equal to the lane's,
       each slicer's sampling offset within 0.05 UI of the lane's at the logic's setting, the even/odd clock
       spread within 10 ps of the lane's, and rows ``rnm_eye_error`` and ``rnm_edge_error`` on the lane's own
       pattern. In the clean-clone CI run of d6ea828 (schematic and model) the counts were equal at every
       corner, the offsets agreed within 0.035 UI, the spreads within 4.9 ps, the eye heights within 4.6
       percent and the edges within 3.3 percent.
   * - D4
     - A large trim step on the running clock makes a runt phase.
     - serious
     - One unit per step, segments of four units, and the logic moves one step at a time.
     - Bench ``clkrx_walk`` at slow prints the narrowest pulse for one step and for a walk across the range
       against the kit flop's minimum pulse width: 347 ps against 214 ps on the final chain, no pulse
       lost.
   * - D5
     - A flop on ``clkb`` feeding ``rx_clk`` is a half-cycle path that fails at slow.
     - serious
     - ``rxcap`` keeps the odd decision in a latch open while ``clk`` is high.
     - Bench ``capture`` at slow, hot and cold. The flow's slack is not built yet.
   * - D6
     - The trim drifts after the scan and through PAUSE.
     - moderate
     - Rescan on every exit from PAUSE.
     - Logic bench cases ``temp_swing`` and ``rail_step`` (model, typical): trained at -40 C and run at 105 C, and the RX rails stepped by -20 and +20 mV after training, every word was delivered right (codes 7 cold and hot). The rescan after PAUSE runs in ``sleep_wake`` and ``one_asleep``.
       Bench ``model`` steps the RX rail by 20 mV after training at every corner with the slope of the set
       made at that corner (case ``rail_step``), and at slow it scans at -40 C and runs at 105 C on sets made
       fresh at both temperatures (case ``scan_cold``). In the clean-clone CI run of d6ea828 (model)
       ``rail_step`` passed at typical and fast and ``scan_cold`` passed at slow (codes 9 cold and hot);
       ``rail_step`` at slow did not train (F5, ``signoff/pending``).
   * - D7
     - The dead band still toggles or lags.
     - moderate
     - A one-stage move only on its 64th equal read in a row; two stages at once.
     - ``tests/test_pvtmap.py`` and logic bench case ``random_reads`` (model, typical): 10^4 reads at random between counts 9 and 10 (5023 and 4977 reads) held code 7 throughout.
   * - D8
     - LOCK's time leaves no room for the scan.
     - moderate
     - Time-out and training budget cover the scan.
     - Logic bench case ``from_reset`` with every register at its default: READY at 74 us with the default 64-word scan, against the default LOCK time-out of 100 us from LOCK, and MISSION after the default eight frames.
   * - D9
     - Equal clock loads cost energy.
     - moderate
     - Accepted.
     - Row ``energy`` at typical.

Fifth review: the lane as built, before the logic
-------------------------------------------------

One reviewer read the landed clock path, capture stage, driver, map and benches against the plan for the
logic, by hand arithmetic and one short slicer run. E6 waits for the datasheet's edge table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The slicer decides about 135 ps after its clock edge at ss and -40 C, so an error-based scan puts the
       clock edge early by that much, and the odd edge sits 0.09 to 0.14 UI earlier than the even one at slow.
     - serious
     - A faster slicer (skewed clock inverter, 10 um tail, 4 um pair, lighter latch). Each slicer clock made
       by its own trim chain from one of clkamp's outputs, so both sampling edges are rising edges of equal
       chains.
     - Bench ``slicer_timing`` (schematic): decision delay 148.4 to 82.9 ps at slow, 152.9 to 88.2 ps at ss
       and -40 C, 101.1 to 59.1 ps at typical, still above 40 ps, so row ``slicer_decision_delay`` stands
       open with the attempts in the design notes. Bench ``clkrx_static`` (schematic): odd edge within
       -14.9 to +13.5 ps of half a period at every corner and crossing run, held by row ``clock_even_odd``.
       Since the bench drives clkrx through the lane's own clock pin (commit 7fa0bf1), the row reads +2.44,
       -1.70 and +3.78 ps at slow, typical and fast. The lane at ss and -40 C still puts the odd edge 0.106 UI early, from the TX clock pin's duty error.
   * - E2
     - The RX clock path moves about 3 ps for each mV of its rail.
     - serious
     - Two clock samplers on the clock pad and a loop that steps ``rx_skew`` to hold them on the forwarded
       clock's crossings, so a slow move of the rail or temperature after training is followed.
     - Row ``sample_offset_drift`` (bench clockdrift, schematic); logic cases ``rail_drift``, ``temp_drift``
       and ``drift_worst``. Rail noise stays open as ``review_c5_rail_jitter``.
   * - E7
     - The lane deck at ss, 1.14 V and -40 C failed its operating point at high ``rx_skew`` settings.
     - serious
     - The circuit has one operating point. The kit tie cells hold an inner node only through a device at zero
       current, so at -40 C the matrix is nearly singular and gmin and source stepping fail. Every deck with
       clkrx carries ``rshunt=1e12`` (1 pA at the rail) and the nodeset on ``en``.
     - Lane at ss, 1.14 V and -40 C (schematic, two-chain clkrx, slicer before its change): 0 errors in 254
       bits, eye 311 mV and 0.879 UI, offsets -0.015 and -0.106 UI.
   * - E3
     - The first ALIGN at the middle setting can sit on a crossing. With the rails split, setting 48 lay 13
       steps after the chosen 35, where the alignment word is read with errors and no bit slip is found.
     - serious
     - The scan needs no alignment. Each slicer's own bits pass a self-synchronising PRBS7 check with the
       alignment and READY words masked, and ALIGN runs once, at the chosen setting.
     - Logic bench cases ``clock_offset_0_4`` to ``clock_offset_3_7`` (model, typical), with the clock path
       offset by each eighth of a UI on one link or the other: every run reached READY at 30.7 us, with settings 15 to 58.
   * - E4
     - With one link asleep and the reverse link in MISSION, no frame carries READY back, and the far RX's
       rescan outlasted the two wake frames.
     - serious
     - ``far_ready`` is frozen once data flows. The TX trains for ``wake_frames`` frames after every DETECT
       (default 8, about 70 us), and the rescan after PAUSE walks 20 settings either side of the kept one at a
       quarter of ``scan_words``.
     - Logic bench case ``one_asleep`` (model, typical; 3 wake frames against an 8-word scan): die B's RX was READY again at 60.9 us and die A's TX re-entered MISSION at 74.1 us, link BA kept delivering, and no word differed.
   * - E5
     - ``pvt_map`` flipped between codes 8 and 7 about every 30 reads for a die reading 9 and 10, and a code
       change floated every pad for 90 to 150 ps.
     - moderate
     - A one-stage move is taken only on its 64th equal read in a row, and a code change enables the old and
       new codes together for one ``tx_clk`` cycle.
     - Logic bench case ``random_reads`` (model, typical): 10^4 reads at random between counts 9 and 10 (5023 and 4977 reads) held code 7 throughout. Every case checks
       that each change of ``seg_code`` only adds or only removes units. Bench ``txout`` stepping the code at
       eight data phases is not part of the logic.

Sixth review: the controller, its models and the faster slicer
--------------------------------------------------------------

One reviewer read the landed controller, real-number models, parameter generator, faster slicer and two-chain
clkrx against the plan, worked cases by hand and ran the logic bench with cases of its own. Runs made for the
review added the lane at ff, 1.26 V, 105 C and bench txout at ff at both ends of temperature.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The logic's scan centres the slicer's decision on the eye, and the decision follows the clock edge by
       83 ps at slow and 88 ps at ss, 1.14 V, -40 C (bench ``slicer_timing``). The clock edge then lands about
       0.17 UI before the eye centre at slow, and the odd one a further 28 to 46 ps earlier. The lane held at
       setting 29, about where such a scan would put it, gave offsets of -0.175 UI (even) and -0.232 UI (odd).
       CI showed the row met only because the lane chose ``rx_skew`` by a geometric search.
     - serious
     - The slicer must decide within 40 ps of its clock edge at every corner and at ss, 1.14 V, -40 C, and the
       even and odd slicer clocks must rise within 20 ps of half a period apart at the slicer pins. The lane
       takes ``rx_skew`` and the trims from the logic's training run on the model at its corner. No fixed
       bias is added after the scan, because it would move the decision off the eye centre. The slicer and
       clock path changes are in the design notes (Slicer decision delay, and RX clock: even and odd edges).
     - Row ``sample_offset`` for both slicers at the setting that the logic finds on the model at every
       corner: -0.026 / -0.050 UI (typical), -0.021 / -0.078 (slow) and -0.043 / -0.054 (fast) in the
       clean-clone CI run of d6ea828 (schematic), with a sampling switch ahead of each slicer input. Project
       row ``slicer_decision_delay`` (bench ``model``'s characterisation): 7.9, 3.1 and 7.3 ps, and 18.3 ps at
       ss, 1.14 V, -40 C (bench ``slicer_timing``). Project row ``lane_even_odd`` on the lane's slicer pins:
       -15.4, -33.1 and -8.3 ps, open at slow (``signoff/pending``).
   * - F2
     - Bench ``clockpath`` ran only the split-rail pairs, and ``model_params.clock_path`` interpolated to the
       corner's RX rail and ignored the TX rail. The model at slow took the pair with the TX at 1.26 V and at
       fast the pair with the TX at 1.14 V, so its even/odd spread was -6.0 ps at slow and -32.2 ps at fast
       against -28.5 and -3.5 ps in the lane.
     - serious
     - The clock path's delay at setting 0, its step and the even/odd spread come from clock decks with both
       dies at the corner's own rails and the lane's full clock loads, made in the same run as the bench that
       uses them (``bigslope.characterise``). Two more decks with only the RX rail 5 percent up and down give
       the RX-rail slope of the delay and the step.
     - The lane's project rows at every corner: the model's even/odd spread within 10 ps of the lane's at the
       slicer pins, and each slicer's sampling offset, model against lane, within 0.05 UI. In the clean-clone
       CI run of d6ea828 the model's spread was -13.5, -28.3 and -5.6 ps against the lane's -15.4, -33.1 and
       -8.3 ps, and the offsets agreed within 0.035 UI.
   * - F3
     - A 2 us stall of one die's clock in MISSION, or a 1 us reset of one die, left the far RX in FAIL(SKEW)
       for good. It rescanned on core data, only TRAIN sent PRBS, a TX in MISSION never went back to TRAIN, and
       FAIL held until reset. The reset also dropped ``rx_skew`` from 53 to 0 in one step on a running clock.
     - serious
     - A TX leaves MISSION only through a run of 8 stop words. An RX that leaves READY other than into a
       planned pause raises ``rx_lost``, whose rising edge sends its own TX through the stop run into TRAIN.
       The far RX sees the stop run followed by frames, loses its link too, and the far TX retrains. An RX
       that is READY again before the start word and decodes a status block without READY raises it as well,
       because after a planned pause the far TX may be in MISSION while the far RX can't train.
       FAIL(SKEW), FAIL(ALIGN) and FAIL(LOCK) retry after ``retry_time`` (RETRY, 20 us), counted in STATUS.
       The TX counts the accepted words of its last 64 word edges in ``unsure_words`` (LOSS) on a retrain, or
       every word taken since its RX went blind in a planned pause, where that is more.
       ``rx_skew`` is cleared only by ``preset_n`` and moves one step every eight words (doc/logic.rst,
       Recovery).
     - Logic bench (model, typical, ``python3 -m bigslope.logic`` on commit f9b1017). ``clock_stall``: both dies in MISSION again
       by 62.2 us, 26 us after the stall, die A missed 7 of die B's words against die B's ``unsure_words`` of
       64. ``die_reset``: both in MISSION by 79.6 us, die A missed 4 words (the reset's own pipelines, bound
       10) and die B 23 (bound 64). ``stall_asleep`` (die A asleep while die B's clock stalls): both in MISSION
       by 94.7 us, die A missed 2577 words against die B's 2698 counted while blind. Every delivered word
       matched. The reset test counted no move of
       ``rx_skew`` through a lane reset on a running clock (row ``reset_skew_hold``). On the controller before
       the recovery both cases failed as the finding says (logic bench of commit 19ea652 on the controller of 7290f70).
   * - F4
     - SLEEP parked the clock about three quarters of a word after the last data, while the far RX pipeline
       still held two or three accepted words, and the bench passed only because its core could skip words
       across a pause.
     - serious
     - The stop run of 8 words flushes the far RX pipeline before the clock parks (``mux_en`` falls 84 ns
       after the decision in the TX testbench on commit a559dda). The RX drops ``rx_valid`` on the first stop word (five of eight pins) and delivers
       every word before it. A clock lost after a stop run is a planned pause, which keeps the reverse link in
       MISSION.
     - Cases ``sleep_wake`` and ``one_asleep`` (logic bench on commit f9b1017, model, typical): no word missing,
       one stop run counted at each RX whose far TX slept, no retrain. The TX testbench checks the stop run and
       the park on ``ser_d``, and the RX testbench counts every word delivered before the stop word.
   * - F6
     - The rescan after PAUSE covered 20 settings either side of the kept setting, 0.43 UI at fast against a
       44-setting eye, so a 20 mV droop of 3.1 settings was corrected by 1.
     - moderate
     - The rescan window is centred on the last chosen setting with a half-width of the last full scan's
       passing width (at least 4), so the eye can move by half its width with both ends in view. A first
       half-width of three quarters of the width cut both rescan ranges at slow, where the step moves the eye
       by up to 5.3 settings (committed slow set, logic bench on a trial merge of the TX, RX and scan branches that was not kept as a commit, model).
     - Case ``rail_step`` on the fast set (logic bench on commit f9b1017): die A moved from 33 to 37 against
       +4.14 predicted and die B from 32 to 29 against -3.84, both ranges inside their windows. On the sets of
       the CI run of 0dc676a it passed at typical, slow and fast (logic bench on commit 39f8de3), and bench
       ``model`` runs it at every corner (row ``model_cases``).
   * - F7
     - The model's slicer trim moved 7.97 mV a code, while the transistor slicer at typical moves 6.1, 9.4,
       19.2, 66.7 and 59.1 mV at codes 1, 2, 4, 15 and 16 and is not monotonic at the top bit.
     - moderate
     - The model's correction is a table of threshold against trim code for both banks, measured on the
       transistor slicer at the corner in the same run and written into ``params.svh``.
     - Bench ``model`` calibrates every slicer on that table in its ``from_reset`` case at every corner (row
       ``model_training``), and its overrange case must end in FAIL(CAL_RANGE) (row ``model_overrange``). Both
       were met at typical and fast in the clean-clone CI run of d6ea828. At slow that table showed the
       capacitive trim's raise range at 16.9 mV, so calibration on the assumed 9.6 mV sigma ended in
       FAIL(CAL_RANGE). The trim now switches copies of the input devices, with at least 53.1 mV each way at
       every corner and at ss, 1.14 V, -40 C (bench slicer_search, schematic), and both rows were met at every
       corner in the clean-clone CI run of c4b4cb9 (model). The co-simulated residual against the model's (row
       ``slicer_residual``) is not built.
   * - F8
     - ``min_width`` was 6 settings, which accepted 64 ps (0.13 UI) at fast and needed 163 ps at slow.
     - moderate
     - ``min_width`` is in 1/64 UI, converted by the eye period that the full scan measures (the mean distance
       between like edges of its passing ranges). A scan with no measurable period or a split eye fails. The
       default of 31/64 UI is the specification's 0.6 UI eye less the 0.12 UI that the slicer's aperture
       takes from it at slow (lane eye 0.872 UI in the CI run of c4b4cb9, schematic, against a model passing
       range of about 0.75 UI from the logic bench with a monitor in ``skew_scan`` on commit 2d80aec).
     - Case ``narrow_eye`` (logic bench on commit f9b1017): 60 ps rms of clock jitter leaves die B about a third
       of a UI, its RX ends in FAIL(SKEW) twice, each retried 20 us later, and with the jitter restored the
       link is in MISSION by 139.5 us. The ``skew_scan`` testbench checks the period at 30 and 47 settings and
       ranges just either side of the converted width.
   * - F10
     - The detector counts 13 at ff at both ends of temperature, so the hot fast die got the cold die's code
       5, and the lane at ff, 1.26 V, 105 C fell in 186.4 ps against 170. The crossing row sat at ff, 105 C
       with the rails low, which is not the worst fast point, on bench ``txout_own``, which read 15 to 20 ps
       faster than the lane. At the other end the lane at ss, 1.26 V, -40 C fell in 100.3 ps.
     - serious
     - Bench ``txout_own`` drives txout as the lane does (its drive, switching neighbours and far-end load),
       so that its edge agrees with the lane's within 5 ps. The code chosen for each count must hold the
       lane's rise and fall inside 100 to 170 ps at ff and ss at both ends of temperature and of the rails.
       The map and its runs are in the design notes (Driver).
     - Counts 12 to 16 now take code 6. Bench ``txout_own`` agrees with the lane within 1 ps at three points.
       With txout's pull-up at 1.7 times the pull-down, the clean-clone CI run of c4b4cb9 gave 128.9 / 155.8 ps
       at ff, 1.26 V, 105 C and 114.3 / 103.4 ps at ss, 1.26 V, -40 C on that bench (project edge rows), and
       the lane 104.5 / 114.8 ps at fast (ff, 1.26 V, -40 C) and 157.9 / 145.8 ps at slow (ss, 1.14 V, 105 C),
       schematic. The lane at ss, 1.14 V, -40 C gave 167.6 / 119.6 ps on commit 0fc535b, before the wider
       pull-up. The lanes at ff, 1.26 V, 105 C (135.2 / 151.1 ps) and ss, 1.26 V, -40 C (121.2 / 100.4 ps)
       ran with the new map before the slicer's sampling switches and were not run again (``make
       lane-extremes``).
   * - F11
     - With VDD and VDDQ at opposite ends the edge left the window (89.6 to 178.8 ps).
     - serious
     - ``railcmp`` reads VDDQ against 0.3175 VDD, and the pull-up and pull-down take separate codes.
     - ``make edge-crossings`` and eight edge rows.
   * - F12
     - Clock samplers trimmed at a setting the scan never picks, on a racing data eye.
     - serious
     - Train at the scan's setting, inputs mid-phase.
     - Rows ``clock_sampler_trim_spare``, ``clock_sampler_calibration``.
   * - F13
     - Just above the rail comparator's threshold, 1.26 V, -40 C, the rail-high pair rose in 99.6 ps (ff).
     - moderate
     - Pull-up unit 2.68 um, 1.675 times the pull-down.
     - Threshold rows: 102.0 ps (ff), 102.8 ps (tt); mismatch band pending.
