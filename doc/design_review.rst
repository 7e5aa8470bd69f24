Design review
=============

Two reviews of the lane plan, made before design work from the requirements and the plan alone, worked concrete
cases through it by hand. Nothing was simulated in either one. The plan was fixed for each finding
below, and each one names the test or run that covers it, or says plainly that the part is not built yet.
Severity is serious where the case breaks a row or the link, and moderate where it moves a budget.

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
     - ``clkrep`` holds a one-eighth driver into a scaled copy of the far-end load, ``clkrx``'s amplifier and a
       buffer one stage shorter.
     - Row ``sample_offset`` for each slicer in the lane bench; benches ``clkrx`` and ``clkrep`` print the
       path delays at each corner.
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
     - ``tests/test_pvtmap.py`` (reset value 15, never 0). The lane's timing run starts every TX clock through
       ``clkrep`` at code 15, with no data driver in the deck, and prints ``bringup_ld_clk_edges``, held by
       the project's row ``bringup_tx_clock`` (8 edges in 40 ns at every corner). A logic bench case from reset is not built yet.
   * - B2
     - Eight dividers released by an unretimed reset can start one ``clk_dat`` edge apart. Pin 1 then sends
       each word 2 UI later, the slip search finds slips only modulo 16, and ``rx_data`` mixes adjacent words.
     - serious
     - One reset retimed into ``clk_dat`` (``rstsync``) releases every divider.
     - The lane bench drives all three serialisers from one ``rstsync`` and prints ``ld_clk_skew_ps``, held by
       the project's row ``serialiser_alignment`` (8 to 15 ps over the corners). The logic case on word order across pins is not built yet.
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

Changes since the reviews
-------------------------

The first transistor cuts moved the plan in three places. These changes have not been reviewed yet, and they
need the same review as the plan before the corners are closed.

* The replica's low-swing stage takes 283 ps at typical, not 40 to 65 ps, because the one-eighth pre-driver is
  slow. A buffer one stage shorter could not match it, so clkrx carries a 9-stage matching delay and its delay
  grows from about 150 ps to about 550 ps. More CMOS delay in the clock path sees supply noise that the data
  path does not.
* The driver unit is about 580 ohm (65 ohm at code 9), sized for the edge into the 1.2 pF far-end load, where
  the plan had 750 ohm and 80 ohm.
* The detector counts 13 stages at fast, not 14, so the map enables 7 units there instead of 6.
