Real-number model of the clock samplers and the clock path
==========================================================

The logic is closed around real-number models of the link (``model/``), with parameters from the block
benches at each corner (``model/params.svh``, written by ``python3 -m bigslope.model_params --sets``). This note
covers the parts that the clock-edge tracking relies on: the clock samplers on the far clock pad, the clock
path's move with the RX rail and temperature, and the sampling watch that the drift cases judge.

Clock pad
---------

The forwarded clock leaves the TX die through the data driver's twin, so the pad is modelled from the data
pin's own figures at the code in force. Each edge of the clock driver's input crosses the far pad
``clock_pad_ps`` later. Near a crossing at time t_c the pad level is a straight ramp through VDDQ/2,

   v(t) = VDDQ/2 ± S (t - t_c),   S = 0.6 VDDQ / t_edge,

clipped to 0 and VDDQ, with the sign of the crossing's direction. VDDQ is the final value of the own step
tables (``swing_mv``) and t_edge the pad's 20-80 percent edge (``edge_ps``). The ramp of the nearest crossing
gives the level, and a pad that is not driven sits at 0 (``rnm_clock_pad``).

Clock samplers
--------------

Each clock sampler is one ``clksampler`` (``rnm_edge_sampler``): the even one on ``rx_clk`` and the odd one
on its complement. The cell samples and decides exactly as the data slicer does, so the model takes the data
slicer's decision delay and clock-to-q, but its trim banks are wider and it has a table of its own. At its clock
edge plus the decision delay it decides

   q = v(t) - vref - (o_edge + σ u - c_edge(trim)) > 0,

with o_edge the clock sampler's untrimmed offset (``edge_offset_mv``), σ the offset sigma and u a unit normal
drawn once from the sampler's own seed (link seed × 1000 + 40 and + 41), c_edge(trim) the clock sampler's
trim table (``edge_trim_mv``, positive for the pad-side bank, which lowers the threshold), and the slicers'
3 mV rms of noise added where the margin lies within ten sigmas. The decisions pass a one-pin copy of ``rnm_capture`` to ``edge_q[1:0]`` = {odd, even},
in the ``rx_clk`` domain exactly as one pin of ``rx_q``.

A trim therefore moves a sampler's flip by c_edge(trim)/S: earlier on a rising crossing and later on a falling
one.

Clock sampler trim table
~~~~~~~~~~~~~~~~~~~~~~~~

Bench characterise measures the clock sampler exactly as it measures the data slicer: the untrimmed offset by
bisection to 0.25 mV, then the threshold move of codes 1, 2, 3, 4, 8, 12, 16, 24 and 31 of each bank. Every
other code takes the sum of its bits' moves, mapped through the measured codes that combine bits. The clock
sampler's banks are gated by the opposite input, so its moves grow faster than the bits' sum toward full scale,
where the data slicer's fall short of it. ``model_params`` writes the table as ``edge_trim_mv(corner, bank,
code)`` beside the data slicer's ``trim_mv``, and refuses a set without it. A set made from the block benches
alone (``--corners``) takes a straight line from bench clksampler_search's first step, held at each range.
``tests/cases/model_clock_sampler_tb.sv`` checks the ramp, the flip and the direction of both crossings,
and the move of pad-side code 5, to 0.05 ps.

The committed table comes from the characterise runs named under Temperature coefficient below (schematic,
threshold moves in mV, positive lowering it for the pad-side bank):

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Untrimmed offset
     - Pad side, code 1 / 31
     - Reference side, code 1 / 31
     - Data slicer, code 31 either side
   * - typical
     - -0.38
     - 5.0 / 179.5
     - 7.0 / 188.1
     - 84.9 / 84.1
   * - slow
     - +1.38
     - 5.6 / 137.9
     - 4.4 / 132.6
     - 73.5 / 63.5
   * - fast
     - +2.13
     - 9.7 / 238.8
     - 6.9 / 268.2
     - 129.4 / 117.5

Clock path
----------

The pad-to-``rx_clk`` delay at setting s, RX rail deviation r (mV) and RX temperature T is

   d(s, r, T) = d_0 - P_0 + P(s, r) (1 + k (T - T_c)),   P(s, r) = P_0 - a r + (b + β r) s,

where P_0 is the whole delay at setting 0 from the clock decks, b the step a setting, a and β the rail slopes
and k the temperature coefficient of the set (``clk_path0_ps``, ``clk_step_ps``, ``rail_ps_per_mv``,
``step_ps_per_mv``, ``clock_temp_pct``). d_0 places ``rx_clk`` against the data eye as the transistors do,
known modulo a UI from the probe. It is put in the third or the fourth UI, whichever leaves ``rx_clk`` in the
same half of the clock period after the pad crossing as P_0 does, so the clock samplers see a crossing of the
same direction as in the transistors. The jitter and the odd edge's spread are added after.

Temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~

Bench characterise runs its clock deck once more at setting 48 at the far end of the temperature range
(105 C for a corner below 65 C, -40 C otherwise) at the corner's own rails, and takes

   k = (P_other / P_own - 1) / (T_other - T_c),

with the other delay taken modulo the 1 ns clock period nearest the own one.

The committed sets come from ``signoff sim signoff/bigslope.toml characterise --corner C --schematic`` on commit
cfcddb3 (schematic, clock deck at setting 48):

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Corner
     - Own delay (ps)
     - Other end (ps)
     - k (percent a degree)
     - P_0 (ps)
   * - typical
     - 2343.1 at 25 C
     - 2400.0 at 105 C
     - 0.0303
     - 1541.5
   * - slow
     - 4425.9 at 105 C
     - 4323.9 at -40 C
     - 0.0159
     - 3145.7
   * - fast
     - 1616.7 at -40 C
     - 1725.1 at 105 C
     - 0.0463
     - 1118.0

Over -40 to 105 C that is 4.4 percent at typical, 2.3 percent at slow and 6.7 percent at fast. The slow deck
at -40 C lost one start-up period (3323.9 ps as counted), which the nearest-period rule puts back.

Sampling watch
--------------

``rnm_sample_watch`` in each link model compares every ``rx_clk`` edge, less its jitter draw, plus the
decision delay with the data eye centre at the slicer input. The centre lies half a UI after the mean of the
own rise table's crossing of vref and the own fall table's crossing, counted from pin 0's latest driver
transition, and the offset is taken modulo a UI. Rising edges give the even phase and falling edges the odd
one. A testbench sets ``watching`` where it judges the instant, and reads the worst offset either way of each
phase. ``tests/cases/model_sample_watch_tb.sv`` checks it on placed edges against crossings found on its own
finer grid, in both orders of two unequal offsets.
