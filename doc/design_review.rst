Design review
=============

Two reviews of the lane plan, made before design work from the requirements and the plan alone, worked concrete
cases through it by hand. Nothing was simulated in either one. Two more reviews followed the first transistor
cut and its fixes. The plan was fixed for each finding below, and each one names the test or run that covers
it, or says plainly that the part is not built yet. Severity is serious where the case breaks a row or the
link, and moderate where it moves a budget.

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
     - ``pvt_map`` hysteresis cases in ``tests/test_pvtmap.py`` (RTL in Icarus). The logic bench case with
       the detector's delay swept in MISSION is not built yet.
   * - R6
     - Gating the serialiser in SLEEP stopped ``ld_clk``, which is the TX sequencer's own clock.
     - serious
     - ``mux_en`` gates only the 500 MHz and 1 GHz stages; the divider keeps running.
     - Bench ``ser8to1`` prints ``mux_en_parked`` and keeps counting ``ld_clk`` with ``mux_en`` low. The logic
       bench sleep and wake case is not built yet.
   * - R7
     - With the clock pad floating, the RX divider could lose phase and deliver rotated words as valid after a
       wake.
     - serious
     - Park every pad low in SLEEP; PAUSE on a stopped clock; ALIGN on its return; two training frames after a
       wake.
     - Not built yet (logic bench sleep and wake case).
   * - R8
     - A fixed training window made bring-up depend on the reset skew between the chiplets.
     - serious
     - Train until ``tx_go``; a clock-present detector starts SETTLE; NO_CLOCK after ``CLOCK_TIMEOUT``.
     - Not built yet (logic bench cases with skewed resets and a missing clock).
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
       (``bringup_ld_clk_edges``, held by the project's row ``bringup_tx_clock``). A logic bench case from
       reset is not built yet.
   * - B2
     - Eight dividers released by an unretimed reset can start one ``clk_dat`` edge apart. Pin 1 then sends
       each word 2 UI later, the slip search finds slips only modulo 16, and ``rx_data`` mixes adjacent words.
     - serious
     - One reset retimed into ``clk_dat`` (``rstsync``) releases every divider.
     - The lane's timing run drives two serialisers from one ``rstsync`` and prints ``ld_clk_skew_ps``, held
       by the project's row ``serialiser_alignment``. The logic case on word order across pins is not built
       yet.
   * - B3
     - Training words reach the core as valid data, and neither core can tell where MISSION starts.
     - serious
     - End training with a start word on every pin; ``rx_valid`` from the next word; a ``tx_ready`` output.
     - Not built yet (rule in ``doc/logic.rst``).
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
     - Not built yet (rule in ``doc/logic.rst``).
   * - B6
     - An RX released more than ``CLOCK_TIMEOUT`` before the far clock starts enters FAIL(NO_CLOCK) and never
       leaves it.
     - serious
     - Keep the clock detector armed in FAIL(NO_CLOCK); an arriving clock enters SETTLE.
     - Not built yet (rule in ``doc/logic.rst``; the early-release case must exceed ``CLOCK_TIMEOUT``).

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
     - Belongs to the logic, which is not built yet.
     - Not built yet (pvt_map test with random reads between two counts).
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
       ``lane_real_serialisers``) hold each stand-in inside the same bounds (README, fast deck against the
       reference deck). CI took 2132 s on commit 8e6a464.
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
     - A first ALIGN at the middle setting; only PRBS words are counted; ALIGN again after the scan.
     - Not built yet (logic bench from reset).
   * - D2
     - A delay-only trim can't cover both die orders unless its centre is matched on the TX die.
     - serious
     - The trim spans one UI plus an eye width at the fast RX die; a late clock moves on to the next eye.
     - The lane's clock search prints the range at each corner (1014 ps at fast, mean step 27.2 ps at slow).
       Bench ``clkrx`` at slow walks all 95 steps: the largest is 29.5 ps against UI/16 = 31.25 ps. The
       model cases with the dies crossed are not built yet.
   * - D3
     - Model errors go straight into the transistor rows.
     - serious
     - The model takes its count and clock delays from the benches.
     - Not built yet (the model).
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
     - Not built yet (logic bench and model case).
   * - D7
     - The dead band still toggles or lags.
     - moderate
     - Hysteresis on the code boundaries.
     - Not built yet (pvt_map test).
   * - D8
     - LOCK's time leaves no room for the scan.
     - moderate
     - Time-out and training budget cover the scan.
     - Not built yet (logic bench from reset).
   * - D9
     - Equal clock loads cost energy.
     - moderate
     - Accepted.
     - Row ``energy`` at typical.
