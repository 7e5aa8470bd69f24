Lane control logic
==================

The controller ``bsl_ctrl`` serves the TX and the RX halves of one die's lane. It holds three blocks:
``bsl_tx`` (gear, PRBS7 generators, frames, sequencer and the detector-to-segment map ``pvt_map``),
``bsl_rx`` (deserialiser with bit-slip alignment, PRBS7 checkers, slicer calibration, skew scan and
sequencer) and ``bsl_regs`` (APB registers). It is synthesisable SystemVerilog and reads clean in Icarus
(``-g2012``), ``verilator --lint-only`` and Yosys ``read_slang`` with ``synth``.

Clocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Clock
     - Source
     - Logic on it
   * - ``tx_clk``
     - ``ld_clk`` of ser8to1, 250 MHz
     - TX sequencer, frames, gear, ``pvt_map``
   * - ``tx_wclk``
     - ``tx_clk`` / 2
     - words from the core (``tx_data``, ``tx_ready``, ``tx_enable``)
   * - ``rx_clk``
     - clkrx, 1 GHz
     - only the shift registers that take ``rx_q``
   * - ``rx_wclk``
     - ``rx_clk`` / 8
     - word alignment, PRBS checks, calibration, skew scan, words to the core
   * - ``pclk``
     - APB clock, 100 MHz
     - RX sequencer, every time-out, registers

Every RX time-out counts ``pclk``, because it runs without the link. Single control bits cross into
``tx_clk`` through two-flop synchronisers inside ``bsl_tx``. The RX sequencer's commands cross into
``rx_wclk`` as levels that hold for a whole state, and its results come back with each result set two
word clocks ahead of its done flag. Multi-bit values that are quasi-static (``wake_frames``,
``scan_words``, ``min_width``, and in the other direction the trims, ``rx_skew``, ``seg_code``,
``det_count`` and ``tx_state`` for the status registers) pass ``bsl_sync``: two flops a bit, and the bus
is taken only when two samples in a row agree. The saturating ``error_count`` crosses by a toggle
handshake.

TX half
-------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - State
     - What the TX does
   * - OFF
     - Drivers off (``tx_en`` low). ``tx_enable`` from the core raises ``det_start`` through one gate, and
       the first count is applied at once.
   * - DETECT
     - Four word clocks of zeros with the drivers on, so that ``mux_en`` has reached the serialisers
       before the first training word.
   * - TRAIN
     - Training frames, repeated until ``tx_go`` and at least ``wake_frames`` frames (never fewer than
       two) have been sent, then one start word.
   * - MISSION
     - ``tx_data`` from the core while ``tx_ready`` is high, or PRBS7 when ``prbs_mission`` is set.
   * - SLEEP
     - ``mux_en`` falls five ``tx_clk`` edges after the sleep decision, which parks every pad low after a
       low clock phase. ``tx_clk`` keeps running. The fall of ``tx_sleep`` leads back through DETECT.

The detector runs once every word clock from OFF on. ``pvt_map`` takes a count two or more stages away
from the applied one at once, and a count one stage away only on its 64th equal read in a row, so a
count that dithers between two values never moves the code. A code change enables the old and new
codes together for one ``tx_clk`` cycle (make before break). ``seg_code`` resets to 15 and is never 0.

Frame format
~~~~~~~~~~~~

A word is 16 bits on each of the eight pins, bit 0 first. Each pin runs its own PRBS7 (x^7 + x^6 + 1)
from its own seed, and the generators hold through the alignment words, so each pin sends one unbroken
sequence.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Words
     - Content
     - Use
   * - 0 to 1023
     - PRBS7
     - calibration checks, skew scan, LOCK
   * - 1024 to 1071
     - ``ALIGN_WORD`` (``16'h06B7``)
     - bit slip; its sixteen rotations all differ
   * - 1072 to 1087
     - ``READY_WORD`` (``16'h09D7``) while the local RX is READY, else ``ALIGN_WORD``
     - carries READY to the far RX, which decodes ``far_ready`` at the end of the block
   * - once, at the end
     - ``START_WORD`` (``16'hFF00``)
     - ends training; ``rx_valid`` rises with the word after it

A frame lasts 1088 words, 8.7 us.

RX half
-------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - State
     - What the RX does, and how it leaves
   * - WAIT_CLOCK
     - Waits for the clock-present detector (four toggles of a ``rx_wclk`` / 8 signal seen on ``pclk``).
       FAIL(NO_CLOCK) after ``clock_timeout``.
   * - SETTLE
     - Waits ``settle_time`` for vref.
   * - CAL
     - Ties every slicer to vref and trims all sixteen at once by successive approximation on the
       majority of 15 decisions a step. A decision that has not flipped at full trim ends in
       FAIL(CAL_RANGE).
   * - LOCK
     - Walks ``rx_skew`` one setting at a time over 0 to 95, eight settling words a step, and counts PRBS7
       errors on each slicer's own bits for ``scan_words`` words a setting with a self-synchronising
       check, alignment and READY words masked. It walks to the middle of the widest passing range, or
       ends in FAIL(SKEW) if that range is narrower than ``min_width``.
   * - ALIGN
     - Finds each pin's bit slip from four alignment words in a row at one rotation, and sets the word
       order across the pins from the end of the alignment block. Then 512 PRBS words in a row must pass
       on every pin.
   * - READY
     - Delivers words from the one after the start word, with ``rx_valid`` high.
   * - PAUSE
     - Entered from READY when the clock stops (12 ``pclk`` cycles without a toggle). ``rx_valid``
       drops at once and the trims are kept. The returning clock leads to a rescan of 20 settings either
       side of the kept one at a quarter of ``scan_words``, then ALIGN.
   * - FAIL
     - Holds its cause until reset, except NO_CLOCK, which the detector leaves armed: an arriving clock
       clears it and enters SETTLE.

LOCK's time-out runs on through ALIGN, so it covers the scan, the alignment and the error-free run
together. With the default 64 words a setting the scan takes about 55 us.

Leaving training
~~~~~~~~~~~~~~~~

The TX leaves TRAIN when its ``tx_go`` is high, which is the OR of the core's ``tx_go`` port, the
register bit ``tx_go`` and (``auto_go`` AND ``far_ready``). The register part is retimed on ``pclk``
before the OR. With ``auto_go`` set, which is its reset value, the two dies come up without software:
each RX reports READY in its own die's frames, and the far RX decodes it. ``far_ready`` is frozen once
data flows, so a TX that wakes while the reverse link stays in MISSION keeps it and trains for
``wake_frames`` frames (default 8, about 70 us), which covers the far RX's exit from PAUSE.

Registers
---------

APB on ``pclk``, 32-bit, no wait states. An unmapped address answers with ``pslverr``.

.. list-table::
   :header-rows: 1
   :widths: 9 17 10 44 20

   * - Offset
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - RW
     - [0] ``auto_go``, [1] ``tx_go``, [2] ``sleep``, [3] ``prbs_mission``, [15:8] ``wake_frames``
     - ``auto_go`` 1, ``wake_frames`` 8, others 0
   * - 0x04
     - STATUS
     - RO
     - [2:0] ``rx_state``, [6:4] ``fail_cause``, [10:8] ``tx_state``, [12] ``rx_ready``, [13]
       ``link_fail``, [14] ``far_ready``
     -
   * - 0x08
     - CODE
     - RO
     - [3:0] ``seg_code``, [12:8] ``det_count``
     -
   * - 0x0C
     - SKEW
     - RO
     - [6:0] ``rx_skew``
     -
   * - 0x10 to 0x1C
     - TRIM0 to TRIM3
     - RO
     - slicer 4n + k in [8k+5:8k] of TRIMn; bit 5 selects the pad-side bank, bits 4:0 its size
     -
   * - 0x20
     - ERRORS
     - RO
     - [15:0] ``error_count`` (PRBS errors in READY with ``prbs_mission``, saturating), [23:16] entries
       into FAIL, [31:24] entries into PAUSE (both saturating)
     - 0
   * - 0x24
     - CLOCK_TIMEOUT
     - RW
     - [23:0] ``pclk`` cycles
     - 20000 (200 us)
   * - 0x28
     - SETTLE_TIME
     - RW
     - [15:0] ``pclk`` cycles
     - 200 (2 us)
   * - 0x2C
     - LOCK_TIMEOUT
     - RW
     - [23:0] ``pclk`` cycles, from LOCK to READY
     - 10000 (100 us)
   * - 0x30
     - SCAN
     - RW
     - [7:0] ``scan_words``, [14:8] ``min_width`` (settings)
     - 64, 6

States and causes are coded as in ``rtl/bsl_pkg.sv``: RX 0 WAIT_CLOCK to 7 FAIL in the order of the
table above, TX 0 OFF to 4 SLEEP, and causes 1 NO_CLOCK, 2 CAL_RANGE, 3 SKEW, 4 ALIGN and 5 LOCK.

The scan's chosen range is not in SKEW, because ``bsl_rx`` has no port for it. The logic bench reads it
from ``skew_scan`` directly.

Verification
------------

Logic bench
~~~~~~~~~~~

The logic bench (``rtl/tb/bsl_link_tb.sv``) holds two dies, A and B, each with its own ``bsl_ctrl``, its own
1 GHz PLL clock and ``pclk`` at unrelated phases, its own resets, a core model and an APB master. One
``link_model`` joins A's TX to B's RX and another B's TX to A's RX, at full eight-pin width. Each core sends
words whenever ``tx_ready`` is high and checks that every word delivered with ``rx_valid`` high equals the far
core's next word on every pin. Across a pause, where the words in flight are lost, it may skip up to 64 words,
but a word that matches none is an error. The bench also checks that ``seg_code`` is never 0 and that each
change only adds or only removes units, that ``rx_skew`` moves one setting at a time, that ``tx_ready`` is high
only in MISSION, that ``rx_valid`` is high only in READY, and that no RX enters FAIL unless the case expects it.

Each case is a separate run, selected by ``+case=``, and prints one line with its verdict, its failed checks,
the bits it checked and a reason. ``python3 -m bigslope.logic`` compiles the bench with Icarus, runs the cases
at most four at a time in folders of their own, and reads their lines strictly: a missing or garbled line, a
crash or a simulated-time limit is a failure. It prints ``failures``, ``bits_checked`` and
``overrange_flagged``, and the CPU and wall seconds of each case. Except where a case says otherwise, the
model is at its typical parameters, and the cases write ``scan_words`` = 8 and ``wake_frames`` = 2, which
only shorten the simulation. Case ``from_reset`` keeps every register at its default. A pseudo-case,
``scan_words``, checks that the settings chosen with 8 words (case ``word_order``) lie inside the eye
measured with the default 64 words (case ``from_reset``), at least a quarter of the passing run's width from
each end.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Case
     - Covers
     - What it does and checks
   * - ``from_reset``
     - B1, D1, D8
     - Both dies from reset with the registers at their defaults. Prints the errors at every ``rx_skew``
       setting of both scans and the chosen ranges, and reads STATUS, CODE, SKEW and TRIM0 to TRIM3 against
       the controller. Writes the training trace.
   * - ``word_order``
     - B2
     - Counting words that carry their index, so a pin one word early or late fails.
   * - ``start_word``
     - B3
     - No word is taken before MISSION, and the first word delivered is word 0 on both dies.
   * - ``ready_in_frame``
     - B5
     - Only ``auto_go`` and the frames join the dies. Each ``far_ready`` rises after the far RX is READY, and
       each TX leaves TRAIN after its ``far_ready``.
   * - ``clock_late``
     - B6
     - Both PLLs start at 210 and 212 us. Both RXs report FAIL(NO_CLOCK) 200 us after reset, then reach READY
       with no register written.
   * - ``reset_rx_late``
     - R8
     - Die B is released 20 us after die A.
   * - ``reset_rx_early``
     - R8
     - Die B's RX is released 150 us before die A and the clocks start.
   * - ``no_clock``
     - R8
     - Neither PLL starts. Both RXs report FAIL(NO_CLOCK) in STATUS.
   * - ``sleep_wake``
     - R6, R7
     - Both TXs sleep for 3 us in MISSION with ``tx_clk`` running and ``mux_en`` low, then wake.
   * - ``one_asleep``
     - E4
     - Die A's TX sleeps and wakes while die B's TX stays in MISSION. Die B's RX must be READY before die
       A's TX re-enters MISSION, and link BA keeps delivering.
   * - ``detector_sweep``
     - R5
     - The detector's stage delay on link AB is stepped up by 60 percent and back in MISSION. The code must
       follow each way without turning back and end where it started.
   * - ``random_reads``
     - C7, E5
     - 10^4 reads at random between two adjacent counts across a code boundary of ``pvt_map``, through the
       whole controller. The code must not change.
   * - ``clock_offset_k_k+4``
     - E3
     - Link AB's clock path gets k eighths of a UI (62.5 ps each) and link BA k + 4, for k = 0 to 3, so
       the four runs cover every eighth. Every run must reach READY.
   * - ``corners``
     - C1, D2
     - Link AB with a slow TX and a fast RX, link BA with a fast TX and a slow RX. Prints the chosen settings
       and whether the passing range reached an end of the trim.
   * - ``temp_swing``
     - D6
     - Trained at -40 C, then both dies warm to 105 C in MISSION.
   * - ``rail_step``
     - E2
     - The RX rails step by -20 mV (die B) and +20 mV (die A) after training.
   * - ``overrange``
     - over-range row
     - 250 mV on die B's slicer 5. Die B must end in FAIL(CAL_RANGE), read in STATUS, while die A's RX is
       READY.

Results
~~~~~~~

The run below is ``python3 -m bigslope.logic --jobs 3`` on commit d0eec0b (run folder
``/work/runs/logicfast/bench2``), with the real-number model and Icarus 13, three cases at a time. It printed
failures = 0, bits_checked = 5462912 and overrange_flagged = 1, and took 2476.8 s of CPU time and 18.1 min
of wall time on a machine loaded to about 9 on 8 cores. The clean-clone CI run of commit 328d164, with the
model as it stood before, took 7094.7 s for the same cases. The bits are checked against the words sent, so
a short run like this proves no low error rate.

.. list-table::
   :header-rows: 1
   :widths: 20 7 9 64

   * - Case
     - Result
     - CPU (s)
     - Reason printed
   * - ``from_reset``
     - pass
     - 237.1
     - READY at 74.2 us (A) and 74.1 us (B), 96 and 96 settings scanned.
   * - ``word_order``
     - pass
     - 112.1
     - 1276 and 200 words in order on all eight pins.
   * - ``start_word``
     - pass
     - 108.5
     - No word taken before MISSION, word 0 delivered first on both dies.
   * - ``ready_in_frame``
     - pass
     - 111.7
     - Far_ready at 35.2 us (A) and 35.1 us (B) after the far READY, MISSION at 43.8 and 35.2 us.
   * - ``clock_late``
     - pass
     - 121.5
     - FAIL(NO_CLOCK) at 200.2 and 200.3 us, then READY at 242.4 us (A) and 240.4 us (B) without a register write.
   * - ``reset_rx_late``
     - pass
     - 123.5
     - Die B released 20 us after die A, READY at 50.6 us (A) and 48.0 us (B).
   * - ``reset_rx_early``
     - pass
     - 119.1
     - Die B released 149.8 us before the clocks start, READY at 180.4 us (A) and 180.4 us (B).
   * - ``no_clock``
     - pass
     - 2.0
     - FAIL(NO_CLOCK) at 200.2 us (A) and 200.3 us (B), read in STATUS.
   * - ``sleep_wake``
     - pass
     - 162.6
     - Both asleep 3 us with tx_clk running, awake again; words lost in flight 2 (A) and 3 (B).
   * - ``one_asleep``
     - pass
     - 189.6
     - Die B READY again at 60.9 us, die A in MISSION at 74.1 us; link BA kept delivering.
   * - ``detector_sweep``
     - pass
     - 150.1
     - Code 7, 3 moves up and 3 down with no turn back, back to 7.
   * - ``random_reads``
     - pass
     - 227.4
     - 10^4 reads: count 9 5023 times, count 10 4977 times, code 7 held.
   * - ``clock_offset_0_4``
     - pass
     - 103.3
     - Offset 0.0 ps on AB and 250.0 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 19 (B) and 33 (A).
   * - ``clock_offset_1_5``
     - pass
     - 105.2
     - Offset 62.5 ps on AB and 312.5 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 15 (B) and 58 (A).
   * - ``clock_offset_2_6``
     - pass
     - 106.6
     - Offset 125.0 ps on AB and 375.0 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 40 (B) and 55 (A).
   * - ``clock_offset_3_7``
     - pass
     - 105.4
     - Offset 187.5 ps on AB and 437.5 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 37 (B) and 22 (A).
   * - ``corners``
     - pass
     - 103.0
     - AB corners 1 to 2: die B rx_skew 26 range 9 to 43; BA corners 2 to 1: die A rx_skew 25 range 18 to 31.
   * - ``temp_swing``
     - pass
     - 115.7
     - Trained at -40 C, 100 words a way at 105 C; codes 7/7 cold, 7/7 hot.
   * - ``rail_step``
     - pass
     - 101.6
     - RX rails stepped by -20 mV (B) and +20 mV (A) in MISSION.
   * - ``overrange``
     - pass
     - 69.3
     - Die B FAIL(CAL_RANGE) at 2.9 us, read in STATUS; die A READY on link BA.
   * - ``scan_words``
     - pass
     - 
     - Settings chosen with fewer words lie inside the default scan's eye: die A 18 in 8 to 29, die B 19 in 8 to 29.

In ``from_reset`` both dies scanned 0 to 95 with 64 words a setting. Die B's errors were zero at 8 to 29, 36
to 58 and 65 to 87, and in the thousands at the crossings between them, so the eye repeats every 29 settings
at typical. Both dies chose 47, the middle of 36 to 58, and reached READY at 74 us, as in the CI run. Die A's
first passing run ends at 29 here and at 28 in the CI run, where setting 29 had 3 errors. In ``corners`` link
AB's fast RX has two passing runs of about the same width (9 to 43 here, 55 to 90 in the CI run, 35 and 36
settings), and the noise at their edges decides which is the widest.

.. figure:: training_trace.png

   Case ``from_reset`` of the run above (real-number model, typical): RX states, ``seg_code``, die B's trims
   (positive for the pad-side bank) and ``rx_skew`` against time.

Reset test
~~~~~~~~~~

``python3 -m bigslope.logic --reset`` runs ``rtl/tb/bsl_reset_tb.sv`` in Icarus on ``bsl_ctrl`` alone with its
inputs quiet. It checks all 383 output bits for X or Z in reset before any clock edge, in reset with the die's
own clocks running, after release before the forwarded clock arrives, and with the forwarded clock running,
and it reads every register. It prints ``unknown_outputs`` (bits unknown at any of these points) and
``outputs_checked``.

On commit 90424be it counts 128 unknown bits of 383. All of them are ``rx_data``, which stays unknown from
reset until the forwarded clock runs, because the output register of ``rx_deser`` has no reset. Every other
output bit is known at every point, and ``rx_data`` is known once the forwarded clock has run. The row
``reset_unknown`` is listed open for it.

Planted fault
~~~~~~~~~~~~~

``tests/faults/logic_trim_bank.patch`` makes ``slicer_cal`` write the trim bank with the opposite convention,
a slip of the sign convention in the trim code. Every slicer is then trimmed away from its switching point.
The fault is held to the row ``logic_failures``. In ``signoff run signoff/bigslope.toml --only faults`` on
commit d0eec0b the patched bench printed failures = 20: every case ended in FAIL(CAL_RANGE) at the end of
calibration, except ``no_clock``, where no clock ever runs, and the pseudo-case ``scan_words`` failed for want
of a chosen setting (166.6 s of CPU time).
