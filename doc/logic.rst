Lane control logic
==================

The controller ``bsl_ctrl`` is written in SystemVerilog and serves the TX and the RX halves of one lane. Only
the detector-to-segment map, ``pvt_map``, exists so far (``rtl/pvt_map.sv``). This note holds the rules that the
rest of the logic must keep when it is built, including the bring-up faults that were found in the plan before
any logic was written. Each rule has an open item in ``signoff/pending`` until a logic bench case shows it.

TX side
-------

The TX sequencer runs OFF, DETECT, TRAIN, MISSION and SLEEP on ``tx_clk`` (``ld_clk`` of the serialisers,
250 MHz). ``tx_clk`` keeps running in SLEEP, because ``mux_en`` gates only the 500 MHz and 1 GHz stages.

* ``seg_code`` resets asynchronously to 15 and is never 0. The clock replica ``clkrep`` has no enable and holds
  a one-eighth driver at the lane's code, so ``clk_dat``, ``ld_clk`` and ``tx_clk`` run from reset onwards,
  whatever ``tx_en`` is. A code of 0 would make the replica's driver high impedance and stop the TX clock.
* Every serialiser divider is released by one reset, retimed once into ``clk_dat`` (``rstsync``) and routed to
  every pin with its timing closed, so that all eight pins load their words on the same ``clk_dat`` edge. A
  logic bench case must check the word order across pins, because a per-pin bit-slip search finds slips only
  modulo one word.
* The enable input ``tx_enable`` is synchronous to ``tx_wclk`` and raises ``det_start`` directly, without a
  further register. ``code_valid`` is measured from that input to the last txout, not from ``det_start``.
* ``pvt_map`` applies the first count after reset at once. Later counts are applied only when they move by
  two stages or hold a new value for four reads in a row.
* Training ends with a start word on every pin, distinct from the PRBS words and from every rotation of the
  alignment word. ``tx_ready`` is high exactly while ``tx_data`` is accepted, so the core never loses a word
  that it presents during TRAIN.
* Each training frame carries the local RX's READY, as a second alignment word. The far RX decodes it and
  drives its own die's ``tx_go``, so two dies with one link each way leave TRAIN without any other path.

RX side
-------

The RX sequencer runs WAIT_CLOCK, SETTLE, CAL, LOCK, ALIGN and READY, or FAIL with a cause, and PAUSE.

* ``rx_valid`` rises only from the word after the start word. Training words are never delivered as data.
* The clock-present detector stays armed in FAIL(NO_CLOCK). A clock that arrives after ``CLOCK_TIMEOUT``
  clears the failure and enters SETTLE, so an RX released long before the far die leaves reset comes up
  without software. The bench case for early release sets the delay beyond ``CLOCK_TIMEOUT``.
* In READY a stopped clock drops ``rx_valid`` at once and enters PAUSE, which keeps the trims. The returning
  clock leads through ALIGN back to READY.
