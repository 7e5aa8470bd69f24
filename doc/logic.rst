Lane control logic
==================

The controller ``bsl_ctrl`` serves the TX and the RX halves of one die's lane. It holds three blocks:
``bsl_tx`` (gear, PRBS7 generators, frames, sequencer and the map ``pvt_map`` from the detector and rail
comparator to the driver codes),
``bsl_rx`` (deserialiser with bit-slip alignment, PRBS7 checkers, slicer calibration, skew scan,
clock-edge tracking and sequencer) and ``bsl_regs`` (APB registers). It is synthesisable SystemVerilog and reads clean in Icarus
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
     - only the shift registers that take ``rx_q`` and ``rx_edge_q``
   * - ``rx_wclk``
     - ``rx_clk`` / 8
     - word alignment, PRBS checks, calibration, skew scan, tracking, words to the core
   * - ``pclk``
     - APB clock, 100 MHz
     - RX sequencer, every time-out, registers

Every RX time-out counts ``pclk``, because it runs without the link. Single control bits cross into
``tx_clk`` through two-flop synchronisers inside ``bsl_tx``. The RX sequencer's commands cross into
``rx_wclk`` as levels that hold for a whole state, and its results come back with each result set two
word clocks ahead of its done flag. Multi-bit values that are quasi-static (``wake_frames``,
``scan_words``, ``min_width``, and in the other direction the trims, ``rx_skew``, ``up_code``,
``down_code``, ``det_count``, the rail bit and ``tx_state`` for the status registers) pass ``bsl_sync``: two flops a bit, and the bus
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
     - Training frames, repeated until at least ``wake_frames`` frames (never fewer than two) have been
       sent and the exit rule below is met at the end of a frame, then one start word.
   * - MISSION
     - ``tx_data`` from the core while ``tx_ready`` is high, or PRBS7 when ``prbs_mission`` is set. A sleep
       decision or a retrain request leads to STOP on the next word edge, where ``tx_ready`` falls.
   * - STOP
     - ``STOP_RUN`` (8) stop words on every pin after the last accepted word, then SLEEP for a sleep, or
       TRAIN from word 0 for a retrain. A retrain wins over a sleep on the same edge.
   * - SLEEP
     - ``mux_en`` falls five ``tx_clk`` edges after the last stop word is loaded (84 ns after the
       decision in the TX testbench on commit a559dda), which parks every pad low after a low clock phase. ``tx_clk`` keeps running. The fall of
       ``tx_sleep`` leads back through DETECT.

Driver codes
~~~~~~~~~~~~

The detector (``pvtdet``) and the rail comparator (``railcmp``) are started together by ``det_start``, once
every word clock from OFF on, and ``pvt_map`` reads both on the same ``tx_clk`` edge. The comparator tells
whether VDDQ is above 0.3175 of VDD, which the detector can't see. The driver takes separate pull-up and
pull-down codes, written up/down.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port of ``bsl_ctrl``
     - Direction
     - Use
   * - ``det_start``
     - out
     - starts the detector and clocks the rail comparator
   * - ``det_therm[15:0]``
     - in
     - the detector's thermometer, held while ``det_start`` is high
   * - ``det_rail_high``
     - in
     - the rail comparator's decision, a VDD-domain level held for the cycle
   * - ``up_code[3:0]``
     - out
     - pull-up units enabled in every ``txout``
   * - ``down_code[3:0]``
     - out
     - pull-down units enabled in every ``txout``

The map comes from the far-end edge of ``txout`` in the lane's TX side at tt, ss and ff, each at -40 and
105 C with VDD and VDDQ at both ends of their ranges.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Count of stages
     - ``det_rail_high`` = 1
     - ``det_rail_high`` = 0
   * - 0 to 5
     - 15/15
     - 15/15
   * - 6
     - 11/11
     - 11/11
   * - 7
     - 11/9
     - 11/9
   * - 8
     - 9/8
     - 8/8
   * - 9
     - 8/8
     - 7/7
   * - 10
     - 7/7
     - 7/7
   * - 11
     - 7/7
     - 6/6
   * - 12
     - 6/6
     - 6/6
   * - 13 to 16
     - 6/6
     - 5/6

The hysteresis is on the read, the count with its rail bit. A count two or more stages from the applied one
is taken at once. A count one stage away, or a change of the rail bit alone, is taken only on its 64th equal
read in a row, so a count or a comparator that dithers never moves the codes. The first read after reset and
every read in OFF are taken at once. A change enables the old and new code of each half together for one
``tx_clk`` cycle (make before break). Both codes reset to 15, and neither is ever 0.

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
   * - 8, leaving MISSION
     - ``STOP_WORD`` (``16'hF0F0``)
     - ends delivery; ``rx_valid`` falls with the first of them, and the run flushes the far RX pipeline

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
       check, alignment and READY words masked. It walks to the middle of the chosen passing range, or
       ends in FAIL(SKEW) if the widest range is narrower than ``min_width``, then calibrates the clock
       samplers there before it reports the scan done.
   * - ALIGN
     - Finds each pin's bit slip from four alignment words in a row at one rotation, and sets the word
       order across the pins from the end of the alignment block. Then 512 PRBS words in a row must pass
       on every pin.
   * - READY
     - Delivers words from the one after the start word up to the stop word, with ``rx_valid`` high. Four
       words in a row after a stop run that are not stop words, with the clock running, mean the far TX
       trains again, and lead to a rescan as after PAUSE.
   * - PAUSE
     - Entered from READY when the clock stops (12 ``pclk`` cycles without a toggle). ``rx_valid``
       drops at once and the trims and ``rx_skew`` are kept. The pause is planned when a stop run came
       first. The returning clock leads to a rescan at a quarter of ``scan_words``, then ALIGN.
   * - FAIL
     - FAIL(SKEW), FAIL(ALIGN) and FAIL(LOCK) retry with a full scan after ``retry_time``, trims kept.
       FAIL(CAL_RANGE) holds until reset, because a retry can't widen the trim. FAIL(NO_CLOCK) is left
       armed: an arriving clock clears it and enters SETTLE.

LOCK's time-out runs on through ALIGN, so it covers the scan, the alignment and the error-free run
together. With the default 64 words a setting the scan takes about 55 us.

The full scan also measures the eye's period in settings, the mean distance between like edges of
successive passing ranges at least 4 settings wide. ``min_width`` is given in 1/64 UI and is converted by
that period, so the minimum is the same time at every corner. A scan whose widest range is narrower, whose
period can't be measured (fewer than two like edges), or whose like edges lie closer than its widest range
(a split eye) ends in FAIL(SKEW). The default of 31/64 UI is the specification's 0.6 UI eye less the
0.12 UI that the slicer's aperture and the scan's jitter take from it at slow: the lane's eye there is
0.872 UI wide (clean-clone CI run of c4b4cb9, schematic) and the model's passing range about 0.75 UI
(logic bench with a monitor in ``skew_scan``, commit 2d80aec, model). The design notes give the margin at every corner (Skew scan limits and
lane reset).

The full scan records the passing ranges at least 4 settings wide that touch neither end of the scan (the
first eight). Among those that pass the width check it takes the one whose centre lies nearest setting 48,
the first of two equally near, so the tracking below has at least half a UI of room either way. With none,
it takes the widest range, and a range from setting 0 gives way to an equally wide one found later. A
rescan takes the widest range in its window.

A rescan keeps the period of the last full scan. Its window is centred on the setting that the last scan
chose, with a half-width of the last full scan's passing width, at least 4 settings, within 0 to 95. The eye
can then move by half its width and both its ends stay in view, so the new centre follows the move. With
the model's passing ranges of 24, 14 and 42 settings (logic bench with a monitor in ``skew_scan``, commit 2d80aec, model) that is 24 settings
either side at typical, 14 at slow and 42 at fast, and a 20 mV RX rail step moves the eye by up to 5.3
settings at slow (committed slow set, logic bench on a trial merge of the TX, RX and scan branches that was not kept as a commit, model).

``rx_skew`` and ``rx_skew_lines`` are cleared only by ``preset_n``. A lane reset (``rst_n``) with the
clock running leaves them where they are, and the next scan walks from there, one step every eight words,
so no change of ``rx_skew`` ever cuts a slicer clock phase short.

Clock-edge tracking
~~~~~~~~~~~~~~~~~~~

The RX clock path (clkamp, the trim chains of clkrx, the split and the clock drivers) runs on the RX
1.2 V rail, and nothing on the data side follows it. After training, a move of that rail or of the RX
die's temperature moves the slicer clock out of the eye centre. ``skew_track`` holds it there with a
digital delay-locked loop that uses ``rx_skew`` as its delay line.

Two clock samplers (``clksampler``, the data slicer with wider trim banks) on the data slicers' ``clk`` and
``clkb``, vref and rail, sample the RX clock pad. Their decisions come through one more ``rxcap`` as a ninth pin, ``rx_edge_q``, and their
trims go out as ``edge_trim`` in the data slicers' code. Their ``cal`` pins are tied low.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port of ``bsl_ctrl``
     - Dir
     - Use
   * - ``rx_edge_q[1:0]``
     - in
     - clock samplers through their ``rxcap``, ``rx_clk`` domain as one ``rx_q[pin]``: bit 0 the even
       sampler on ``clk``, bit 1 the odd one on ``clkb``
   * - ``edge_trim[1:0][5:0]``
     - out
     - trims of the clock samplers, index 0 even and 1 odd, bit 5 the pad-side bank (positive), bits 4:0
       its size

At the data eye's centre the forwarded clock, sent a quarter period after the data, is at a crossing.
When a scan (full or rescan) has walked to its chosen setting s0, it hands over, and ``skew_track``
calibrates:

* Each sampler is trimmed by successive approximation over the signed codes -31 to +31, with a majority
  over 8 words (64 decisions) a trial, to the lowest code whose majority is ones. Its threshold then sits
  on the pad level at its own sampling instant, on a crossing of the forwarded clock. A sampler that reads
  ones at -31 or zeros at +31 has no flip in range.
* ``rx_skew`` moves up (later) by 2 steps, and the sampler that now reads mostly ones sits on the rising
  crossing. The other must read mostly zeros.
* ``rx_skew`` steps back to s0, and only then does the scan report done.

A sampler without a flip, both samplers reading alike in the probe, or s0 above 93 (no room for the probe)
marks the tracking faulty for that scan. The link then goes on untracked, and the fault is read in TRACK.

In LOCK after the scan, ALIGN and READY the loop counts late votes over both samplers' decisions in every
32 words (512 votes). A decision is late when it equals the level that follows its sampler's crossing:
ones on the rising crossing, zeros on the falling one.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Late votes of 512
     - Action
   * - 384 or more (3/4)
     - ``rx_skew`` one step down (earlier)
   * - 128 or fewer (1/4)
     - one step up (later)
   * - between
     - hold

Each step is followed by the scan's 8 settling words before the next count, so no decision made at the
old setting is counted and clkrx never makes a runt. A step is therefore at most every 40 words (320 ns),
33 to 84 ps a microsecond with steps of 10.6 to 27 ps, against rail and temperature moves that take
milliseconds. At 0 and at 95 the loop holds and sets the limit flag. The scan takes the steps only after
it is done, clamps them at both ends, and its kept setting follows each one, so a rescan is centred on
the tracked setting. A lane reset, a new scan, PAUSE and FAIL stop the tracking, and the next scan
calibrates again.

Because the clock samplers share the data slicers' clock nets, vref and rail, and the TX clock pin is the
data path's twin, the loop holds every slicer's sampling instant at its trained place relative to the
forwarded clock's crossing while the RX die's rail and temperature move. A bang-bang loop without noise
alternates between the two settings either side of that place, so the sampling instant stays within one
step of it. The trim search ends up to 1 LSB past a sampler's 50 percent point, which shifts that place
by at most 1 LSB over the pad's slope.

Recovery
--------

A TX leaves MISSION only through STOP. The stop words end delivery at the far RX, which drops ``rx_valid``
on the first of them (five of eight pins), and they push every word accepted before them out of the far RX
pipeline (raw word, slip window, up to three delay words and the data register). A sleep therefore loses no
word. ``STOP_WORD`` is reserved in MISSION. A core word that carries it on five or more pins ends delivery
at the far RX, which then sees frames no more and loses the link, and the loss window below counts it.

The RX raises ``rx_lost`` on every exit from READY except into a planned PAUSE: a clock lost without a stop
run, a far retrain, a failed rescan, or a FAIL after the first READY. It raises it also when, in READY
before the start word, it decodes a status block without READY, because then the far RX has lost its link
while the far TX may still be in MISSION after a planned pause. ``rx_lost`` holds until the RX takes the
far start word, so a TX whose own clock was stalled still sees it when the clock returns. A new loss also
clears ``far_ready`` until the frames are decoded again in ALIGN.

A rising edge of ``rx_lost``, through the TX's two-flop synchroniser, sets a retrain request, which TRAIN
clears. A TX in MISSION with the request set goes through STOP into TRAIN. Its frames carry no READY, the
far RX sees the stop run followed by frames and loses its link too, and the far TX retrains. Both dies then
train as at bring-up and leave TRAIN by the exit rule below. An edge, not the level, starts a retrain,
because ``rx_lost`` stays high until the far start word, which can come after this TX is back in MISSION.

The TX keeps one bit for each of its last 64 word edges, set when a core word was accepted. On a retrain
it adds the accepted words of that window to ``unsure_words`` (LOSS). Those are the words whose delivery it
can't be sure of: a far clock stall or a far reset loses what was in flight, and the far RX's detection and
the way back to this TX fit in the window. A sleep adds nothing. A die that is itself reset loses the words
in its own TX pipeline with the reset, at most a few words, and its core knows of the reset.

While the far TX sleeps no frame reports the far RX, so a far clock stall or a far reset in that time is heard
of only when the far TX wakes. The RX is then blind (``rx_blind``, from a planned PAUSE until the far start word),
and the TX counts every core word taken while it is. A retrain adds that count where it is more than the
window's, so the words sent into a far RX that could not take them are counted, never dropped silently.

Leaving training
~~~~~~~~~~~~~~~~

The TX decides at the end of each frame, once the wake-frame minimum has been sent. It leaves TRAIN when
one of these holds:

* a manual ``tx_go`` (the core's ``tx_go`` port OR the register bit ``tx_go``) has been high since the
  TX entered TRAIN,
* auto-go (``auto_go`` AND ``far_ready``) has been high since the TX entered TRAIN, and the frame just
  ended carried READY in every word of its status block.

The status block carries READY only when the local RX was READY at its first word, so under auto-go a
TX never leaves before its own RX is READY and the far RX has been sent a whole READY block. Both
halves of the rule are needed. Without the second, a TX that decodes the far READY first can leave
while its own RX is still in LOCK or ALIGN, its frames stop, the far TX never decodes ``far_ready``
and stays in TRAIN for good. That happens whenever one die's RX is READY later than the other's by more
than the TX's remaining wake frames (an RX released late, a slow clock, a longer scan set in SCAN).

A manual ``tx_go`` does not wait for the local RX. It serves one-way links and test modes, and the
software or core that raises it must make sure that the far die has what it needs. The register parts
(``tx_go`` and ``auto_go`` AND ``far_ready``) are retimed on ``pclk`` before they cross into ``tx_clk``.
With ``auto_go`` set, which is its reset value, the two dies come up without software. ``far_ready`` is
frozen once data flows, so a TX that wakes while the reverse link stays in MISSION keeps it, trains for
``wake_frames`` frames (default 8, about 70 us) and leaves as soon as its own READY block has gone out.
The eight frames cover the far RX's exit from PAUSE.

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
       ``link_fail``, [14] ``far_ready``, [23:16] ``retries`` (retries out of FAIL, saturating, kept
       through a lane reset)
     -
   * - 0x08
     - CODE
     - RO
     - [3:0] ``up_code``, [7:4] ``down_code``, [12:8] ``det_count``, [13] rail bit of the last read
     - codes 15/15, count 0, rail bit 0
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
     - [15:0] ``error_count`` (bits that the PRBS check flags in READY with ``prbs_mission``, three for each isolated error, saturating), [23:16] entries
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
     - [7:0] ``scan_words``, [14:8] ``min_width`` (1/64 UI)
     - 64, 31
   * - 0x34
     - RETRY
     - RW
     - [23:0] ``retry_time``, ``pclk`` cycles in FAIL before a retry (at least 16)
     - 2000 (20 us)
   * - 0x38
     - LOSS
     - RO
     - [15:0] ``unsure_words`` (words whose delivery is not assured: the window, or the words taken while
       the RX was blind), [23:16] ``retrains`` (MISSION left through STOP for TRAIN), [31:24]
       ``far_stops`` (stop runs taken in READY, kept through a lane reset), all saturating
     - 0
   * - 0x3C
     - TRACK
     - RO
     - [0] calibrated, [1] faulty, [2] at a limit (0 or 95), [3] the odd sampler sits on the rising
       crossing, [4] tracking now, [14:8] setting at calibration, [23:16] net moves since calibration
       (signed, saturating at -128 and +127), [31:24] steps since calibration (saturating). Cleared at
       each calibration.
     - 0

States and causes are coded as in ``rtl/bsl_pkg.sv``: RX 0 WAIT_CLOCK to 7 FAIL in the order of the
table above, TX 0 OFF, 1 DETECT, 2 TRAIN, 3 MISSION, 4 SLEEP and 5 STOP, and causes 1 NO_CLOCK, 2 CAL_RANGE, 3 SKEW, 4 ALIGN and 5 LOCK.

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
core's next word on every pin. After a gap in ``rx_valid`` it looks up to 2048 words ahead, and counts every word
passed over as missing. A sleep case must miss none, and a recovery case may miss at most what the sending TX
counted in ``unsure_words`` (and, for a die that is itself reset, the words in its own pipelines, which the
case bounds). A word that matches none is an error. The bench also checks that neither ``up_code`` nor
``down_code`` is ever 0 or unknown and that each change of either only adds or only removes units, that ``rx_skew`` moves one setting at a time and at most once every
4 words (also across a lane reset), that ``tx_ready`` is high only in MISSION, that ``rx_valid`` is high only in
READY, and that no RX enters FAIL unless the case expects it.

Each case is a separate run, selected by ``+case=``, and prints one line with its verdict, its failed checks,
the bits it checked and a reason. ``python3 -m bigslope.logic`` compiles the bench with Verilator, once for
each model variant (``--simulator icarus`` compiles it with Icarus), runs the cases at most four at a time in
folders of their own, and reads their lines strictly: a missing or garbled line, a
crash or a simulated-time limit is a failure. It prints ``failures``, ``bits_checked`` and
``overrange_flagged``, and the CPU and wall seconds of each case. Except where a case says otherwise, the
model is at its typical parameters. Every case shortens its training through SCAN and CONTROL, which
only shortens the simulation, and ``bsl_link_cases.svh`` names the registers that each case writes:

* ``from_reset`` keeps every register at its default.
* The drift cases write ``scan_words`` = 8 and ``wake_frames`` = 2.
* ``rail_step`` and ``narrow_eye`` write ``scan_words`` = 16, so that a rescan counts 4 words and places the
  range's ends within a setting, and ``narrow_eye`` writes ``min_width`` = 32.
* The cases whose subject is the scan, the bring-up times or wake training (``clock_offset``, ``corners``,
  ``clock_late``, ``reset_rx_late``, ``reset_rx_early``, ``one_asleep``) write ``scan_words`` = 8 and
  ``wake_frames`` = 2 (3 in ``one_asleep``).
* The others write ``scan_words`` = 4 and ``wake_frames`` = 2. Their scans then end before the second
  frame's alignment block, and the link is up one frame sooner.
* ``late_ready`` writes 4 words on die A and 24 on die B.

A pseudo-case, ``scan_words``, checks that the settings chosen with 4 words (case ``word_order``) lie inside
the eye measured with the default 64 words (case ``from_reset``), at least a quarter of the passing run's
width from each end.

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
   * - ``late_ready``
     - B5
     - Die B scans 24 words a setting and die A 4, so die B's RX is READY about 17 us after die A's and
       more than a frame after die B's TX has decoded ``far_ready``. Both TXs must reach MISSION, neither
       before its own RX is READY, and data is checked both ways.
   * - ``no_clock``
     - R8
     - Neither PLL starts. Both RXs report FAIL(NO_CLOCK) in STATUS.
   * - ``sleep_wake``
     - R6, R7, F4
     - Both TXs sleep for 3 us in MISSION with ``tx_clk`` running and ``mux_en`` low, then wake. No word may
       be missing, each RX counts one stop run, and neither die counts a retrain or an unsure word.
   * - ``one_asleep``
     - E4, F4
     - Die A's TX sleeps and wakes while die B's TX stays in MISSION. Die B's RX must be READY before die
       A's TX re-enters MISSION, link BA keeps delivering and die A's RX stays READY, and no word is missing.
   * - ``clock_stall``
     - F3
     - Die B's PLL stops for 2 us in MISSION. Both dies must be READY and in MISSION again, each core may
       miss at most the far die's ``unsure_words``, both TXs must retrain, and any FAIL on the way (two at
       most a die) must be SKEW, ALIGN or LOCK and be retried.
   * - ``stall_asleep``
     - F3, F4
     - Die A's TX sleeps, die B's PLL stops for 2 us, and die A wakes 3 us later. Die B's RX, READY again
       before the start word, must see die A's frames without READY and send die B's TX back to TRAIN. Both
       dies must be in MISSION again, and die A may miss at most die B's ``unsure_words``, which must hold
       more than the 64-word window.
   * - ``die_reset``
     - F3, D4
     - Die B's ``rst_n`` is low for 1 us in MISSION with ``preset_n`` high. Die A may miss at most 10 of die
       B's words (die B's word register, gear and serialiser, the pins and die A's RX pipeline), die B at most
       die A's ``unsure_words``, and die A's TX must retrain.
   * - ``narrow_eye``
     - F8
     - Link AB's clock jitter is 60 ps rms from reset, which leaves die B an eye of about a third of a UI. Die
       B's RX must end in FAIL(SKEW) twice, each retried 20 us later, with STATUS ``retries`` 2. With the
       jitter back at its corner's value the next retry must bring the link up.
   * - ``detector_sweep``
     - R5
     - The detector's stage delay on link AB is stepped up by 60 percent and back in MISSION. Both codes must
       follow each way without turning back and end where they started.
   * - ``random_reads``
     - C7, E5
     - 10^4 reads at random between two adjacent counts across a code boundary of ``pvt_map``, through the
       whole controller. The codes must not change.
   * - ``rails_apart``
     - rail comparator
     - Die A's TX rails 60 mV above (VDD) and 20 mV below (VDDQ) its set's, so VDDQ/VDD is 0.302 and its rail
       comparator reads 0. The detector's delay is scaled to give count 11. Die A must apply 6/6, the rail-low
       codes of that count, CODE must read them with rail bit 0, and both links must carry their words with
       none missing or wrong.
   * - ``rail_cross``
     - rail comparator
     - Die A's detector scaled to count 9, and its VDDQ stepped 25 mV down across the comparator's threshold in
       MISSION, then back. Each time the codes (8/8 and 7/7) must hold through 63 reads of the new rail bit and
       change on the 64th through 15/15 for one cycle. No word may be missing or wrong, and nothing retrains.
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
     - E2, F6
     - On the fast set for both links. The RX rails step by -20 mV (die B) and +20 mV (die A) in MISSION, and
       both TXs sleep and wake. Each rescan must cover its window, both ends of its passing range must lie
       inside it, and its chosen setting must move by the shift that the model's clock path predicts, within
       1.5 settings.
   * - ``overrange``
     - over-range row
     - 250 mV on die B's slicer 5. Die B must end in FAIL(CAL_RANGE), read in STATUS, while die A's RX is
       READY.
   * - ``rail_drift``
     - clock tracking
     - Die B's RX rail ramps from 0 to -60 mV, to +60 mV and back to 0 in MISSION, each leg over 20 us, while
       PRBS words flow. No word may be missing or wrong, no RX may leave READY and no TX MISSION, nothing
       retrains, die B's TRACK register must read calibrated, not faulty and not at a limit with at least one
       step, and both slicer phases of both receivers must sample within 0.15 UI of the eye centre throughout
       MISSION (the model's sampling watch, jitter left out).
   * - ``temp_drift``
     - clock tracking
     - Trained with die B's RX at -40 C, which ramps to 105 C and back in MISSION, each leg over 20 us. The
       checks of ``rail_drift``.
   * - ``drift_worst``
     - clock tracking
     - Trained with die B's RX at +60 mV and -40 C, then ramped to -60 mV and 105 C over 20 us, the largest
       move of its clock path. The checks of ``rail_drift``.

Results
~~~~~~~

With the split driver codes and the rail bit, ``python3 -m bigslope.logic --jobs 2`` on commit dc4a745 (RTL of
both controllers, the real-number model at the parameters committed in ``model/params.svh``, Verilator 5.046)
printed cases_run = 31, failures = 0, bits_checked = 11418240, overrange_flagged = 1 and
drift_sampling_worst_ui = 0.0507 in 990.5 s of CPU time, of which the three compiles took 663.2 s. Every case
that it shares with the run below checked the same bits, and ``rails_apart`` and ``rail_cross`` took 5.0 and
5.1 s. The rows of those two cases and of ``detector_sweep``, ``random_reads`` and ``temp_swing`` in the table
come from this run.

The other figures below are model figures from ``signoff sim signoff/bigslope.toml logic --corner typical`` on
commit d8c726b, which ran the same bench on the RTL with its clock-edge tracking and one code for both halves.
That run printed cases_run = 29, failures = 0, bits_checked = 11031040, overrange_flagged = 1 and
drift_sampling_worst_ui = 0.0507, and took 945.9 s of CPU time. The three compiles took 619.0 s of it (202.2 s
typical, 219.7 s crossed and 197.1 s fast). The bits are checked against the words sent, so a short run like
this proves no low error rate.

This run used Verilator alone. In an earlier run on a trial merge of the recovery, not kept as a commit (Icarus
against Verilator, model), Icarus printed the same lines as Verilator for ``clock_stall``,
``die_reset``, ``sleep_wake`` and ``rail_step`` at about eight times the CPU time (doc/design_notes.rst,
Recovery cases).

.. list-table::
   :header-rows: 1
   :widths: 18 7 9 66

   * - Case
     - Result
     - CPU (s)
     - Reason printed
   * - ``from_reset``
     - pass
     - 18.7
     - READY at 74.2 us (A) and 74.1 us (B), 96 and 96 settings scanned.
   * - ``word_order``
     - pass
     - 7.7
     - 1275 and 200 words in order on all eight pins.
   * - ``start_word``
     - pass
     - 5.3
     - No word taken before MISSION, word 0 delivered first on both dies.
   * - ``ready_in_frame``
     - pass
     - 7.2
     - Far_ready at 26.5 us (A) and 26.4 us (B) after the far READY, MISSION at 35.1 and 26.5 us.
   * - ``clock_late``
     - pass
     - 9.6
     - FAIL(NO_CLOCK) at 200.2 and 200.3 us, then READY at 242.4 us (A) and 240.4 us (B) without a register
       write.
   * - ``reset_rx_late``
     - pass
     - 11.5
     - Die B released 20 us after die A, READY at 50.6 us (A) and 48.0 us (B).
   * - ``reset_rx_early``
     - pass
     - 10.5
     - Die B released 149.8 us before the clocks start, READY at 180.4 us (A) and 180.4 us (B).
   * - ``late_ready``
     - pass
     - 10.6
     - READY at 22.0 us (A) and 39.3 us (B), MISSION at 52.5 us (A) and 43.9 us (B).
   * - ``no_clock``
     - pass
     - 0.5
     - FAIL(NO_CLOCK) at 200.2 us (A) and 200.3 us (B), read in STATUS.
   * - ``sleep_wake``
     - pass
     - 12.7
     - Both asleep 3 us with tx_clk running, awake again. Both TXs left MISSION at 36.0 us and each RX left
       READY at 36.2 us on one stop run, READY again at 52.2 us, both TXs in MISSION at 56.7 us. No word
       missing, no retrain.
   * - ``one_asleep``
     - pass
     - 14.6
     - Die A's TX left MISSION at 44.7 us and die B's RX left READY at 44.9 us on one stop run. Die B READY
       again at 69.7 us, die A in MISSION at 74.1 us, link BA kept delivering and die A's RX stayed READY. No
       word missing.
   * - ``clock_stall``
     - pass
     - 11.2
     - Die B's PLL stopped at 35.91 us for 2 us. Die A's RX left READY at 36.05 us and its TX retrained, die B's
       TX retrained at 37.93 us as its clock came back, READY again at 50.91 (A) and 49.03 us (B), MISSION
       again at 62.23 (A) and 55.41 us (B). unsure_words 64 on each die. Die A missed 7 of die B's words, die B
       none. No FAIL.
   * - ``die_reset``
     - pass
     - 15.4
     - Die B's rst_n low at 35.91 us for 1 us. Die A's TX retrained (unsure_words 64), READY again at 49.88 (A)
       and 66.43 us (B), MISSION at 79.64 (A) and 71.78 us (B). Die A missed 4 of die B's words (bound 10), die
       B 23 of die A's (bound 64).
   * - ``stall_asleep``
     - pass
     - 21.4
     - Die A asleep, die B's PLL stopped at 37.22 us for 2 us, die A woke 3 us later. Die A's RX left READY at
       37.36 us, was in FAIL(SKEW) at 44.72 us, retried at 64.72 us and was READY again at 90.19 us. Die B's RX
       READY again at 55.23 us, and its TX retrained at 59.80 us on die A's frames without READY. Both in
       MISSION by 94.69 us. Die B counted 2698 unsure words while blind, die A missed 2577 of them.
   * - ``detector_sweep``
     - pass
     - 8.8
     - Codes 7/7, 4 moves up and 4 down with no turn back, back to 7/7.
   * - ``random_reads``
     - pass
     - 12.9
     - 10^4 reads: count 9 4958 times, count 10 5042 times, codes 7/7 held.
   * - ``rails_apart``
     - pass
     - 5.0
     - Die A's TX VDD 60 mV above and VDDQ 20 mV below its set (VDDQ/VDD 0.302): count 11, rail bit 0,
       codes 6/6. 1213 (A) and 137 (B) words checked, none missing.
   * - ``rail_cross``
     - pass
     - 5.1
     - Die A's VDDQ stepped by -25 mV at count 9: 8/8 to 7/7 through 15/15 on read 64, and back from 7/7 to
       8/8 through 15/15 on read 64. 1375 (A) and 300 (B) words checked, none missing, no retrain.
   * - ``clock_offset_0_4``
     - pass
     - 6.8
     - Offset 0.0 ps on AB and 250.0 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 56 (B) and 42 (A).
   * - ``clock_offset_1_5``
     - pass
     - 9.1
     - Offset 62.5 ps on AB and 312.5 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 53 (B) and 38 (A).
   * - ``clock_offset_2_6``
     - pass
     - 9.3
     - Offset 125.0 ps on AB and 375.0 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 49 (B) and 35
       (A).
   * - ``clock_offset_3_7``
     - pass
     - 12.1
     - Offset 187.5 ps on AB and 437.5 ps on BA, READY at 30.7 us (A) and 30.6 us (B), rx_skew 45 (B) and 60
       (A).
   * - ``corners``
     - pass
     - 9.3
     - AB corners 1 to 2 with die B's rx_skew 35 in 16 to 54, BA corners 2 to 1 with die A's rx_skew 50 in 43
       to 56.
   * - ``temp_swing``
     - pass
     - 7.4
     - Trained at -40 C, 100 words a way at 105 C, codes 7/7 (A) and 7/7 (B) cold and hot.
   * - ``rail_step``
     - pass
     - 13.6
     - Fast set. Die A chose 35 in 15 to 55, held 38 at the pause, rescanned 0 to 79 and chose 40 (+5 against
       +4.22 predicted, range 18 to 61). Die B chose 36 in 15 to 56, held 34, rescanned 0 to 76 and chose 31
       (-5 against -3.98, range 11 to 51). READY again at 76.75 (A) and 76.74 us (B), MISSION at 81.24 (A)
       and 81.25 us (B). No word missing.
   * - ``overrange``
     - pass
     - 4.8
     - Die B FAIL(CAL_RANGE) at 2.9 us, read in STATUS, die A READY on link BA.
   * - ``narrow_eye``
     - pass
     - 26.3
     - Link AB jitter 60.0 ps rms, min_width 32. Die B in FAIL(SKEW) at 22.08 and 67.77 us, each retried 19.99
       us later, retries 2. With the jitter back at 11.8 ps rms from 67.78 us, die B READY at 126.31 us, MISSION
       at 130.91 (B) and 139.51 us (A).
   * - ``scan_words``
     - pass
     -
     - Settings chosen with fewer words lie inside the default scan's eye, die A 56 in 44 to 68 and die B 56 in
       45 to 68.
   * - ``rail_drift``
     - pass
     - 17.0
     - Die B calibrated at setting 56, took 58 steps, net 0, and sampled at worst -0.0507 UI from the eye
       centre (die A +0.0130 UI). No word missing, no retrain.
   * - ``temp_drift``
     - pass
     - 13.2
     - Die B calibrated at 59, took 14 steps, net 0, worst +0.0361 UI. No word missing, no retrain.
   * - ``drift_worst``
     - pass
     - 12.8
     - Die B calibrated at 42 and stepped down 28 settings in 28 steps, worst +0.0487 UI. No word missing, no
       retrain.

In ``from_reset`` both dies scanned 0 to 95 at the default ``scan_words``. The errors were zero at 0 to 8, 15
to 38, 44 to 68 and 74 to 95 on die A and at 0 to 8, 16 to 38, 45 to 68 and 74 to 95 on die B, so the eye
repeats every 29 to 30 settings at typical. The ranges at 0 and at 95 touch an end of the scan, and of the two
between them the upper one lies nearer setting 48. Die A chose 56 in 44 to 68 and die B 57 in 45 to 68, and
SKEW read back the same settings. The RXs entered ALIGN at 65.8 us (A) and 65.7 us (B) and were READY at 74.2
and 74.1 us, and the TXs entered MISSION at 78.7 us (B) and 87.3 us (A). One TX always leaves a frame after the
other when both RXs become READY in the same frame, because each decodes the far READY only after the end of
the far status block. In ``corners`` the fast RX of link AB chose 35 in 16 to 54 and the slow RX of link BA 50
in 43 to 56, and neither range reached an end of the trim.

With 4 scan words (``word_order``) the RXs entered ALIGN at 16.4 us and were READY at 22.0 us (A) and 21.9 us
(B). Verilator reported 3.7 to 7.5 simulated microseconds a second in the cases with both links running,
which is 0.13 to 0.27 CPU seconds a simulated microsecond. The three compiles took about two thirds of the
bench's CPU time.

.. figure:: training_trace.png

   Case ``from_reset`` of an Icarus run of commit 20e67d8 (``python3 -m bigslope.logic``, real-number model, typical):
   RX states, the segment code, die B's trims (positive for the pad-side bank) and ``rx_skew`` against time. The
   Icarus trace is drawn because it records the reset values at 1 ps (``make training-trace``).

Reset test
~~~~~~~~~~

``python3 -m bigslope.logic --reset`` runs ``rtl/tb/bsl_reset_tb.sv`` in Icarus on ``bsl_ctrl`` alone with its
inputs quiet. It checks all 399 output bits for X or Z in reset before any clock edge, in reset with the die's
own clocks running, after release before the forwarded clock arrives, and with the forwarded clock running,
and it reads every register. It prints ``unknown_outputs`` (bits unknown at any of these points) and
``outputs_checked``.

It also drives the slicers through calibration so that the scan walks ``rx_skew``, pulses ``rst_n`` for 1 us
with every clock running once the setting reaches 8, and counts every move of ``rx_skew`` or its lines from
then until 1 us after release (``rx_skew_moves``, project row ``reset_skew_hold``). On the controller with
its clock-edge tracking (commit d8c726b, ``signoff sim signoff/bigslope.toml reset --corner typical``, RTL on
Icarus) it printed ``unknown_outputs`` = 0 of 395 and
``rx_skew_moves`` = 0 at setting 8. With ``rx_skew`` cleared by ``rst_n``, as before the recovery, the same
point counted 2 moves. With the split driver codes (commit dc4a745, ``make reset-test``) it printed
``unknown_outputs`` = 0 of 399 and ``rx_skew_moves`` = 0.

Planted fault
~~~~~~~~~~~~~

``tests/faults/logic_trim_bank.patch`` makes ``slicer_cal`` write the trim bank with the opposite convention,
a slip of the sign convention in the trim code. Every slicer is then trimmed away from its switching point.
The fault is held to the row ``logic_failures``. In ``signoff run signoff/bigslope.toml --only faults`` on
commit d0eec0b the patched bench printed failures = 20: every case ended in FAIL(CAL_RANGE) at the end of
calibration, except ``no_clock``, where no clock ever runs, and the pseudo-case ``scan_words`` failed for want
of a chosen setting (166.6 s of CPU time). On commit 00c59d0 the patch applied to a copy of the tree outside the repository and
``python3 -m bigslope.logic --case from_reset --case overrange``
printed failures = 2: both cases stopped at 2.9 us on an RX in FAIL(CAL_RANGE), and ``overrange`` did so on
die A, whose slicers carry no injected offset. On Verilator, the patch applied to a copy of commit 5b7978f
and the whole bench (``python3 -m bigslope.logic --jobs 3``)
printed failures = 21 in 163.8 s of CPU time: every case but ``no_clock`` stopped on an RX in
FAIL(CAL_RANGE), and ``scan_words`` failed for want of a chosen setting.

