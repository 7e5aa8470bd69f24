Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures are from the schematic at the
corner named, from the block's own bench unless another is named.

Serialiser (ser8to1)
--------------------

* The kit-flop divider takes about 300 ps from clk to the 500 MHz clock at typical. The 1 GHz latch that took
  the first stream on clk falling missed its edge, and that stream slipped one bit. Both streams are now taken
  on clk rising, and the second passes through a flop, so each has a full cycle.
* An inverter ahead of the clk/clkb split put its whole rise-fall mismatch into the pair (25 ps between even and
  odd UI). clksplit now takes its input directly into matched branches.
* A clocked-inverter final mux kept charge from earlier bits on its inner node, which moved crossings by up to
  12 ps with the data history. The final stage is a transmission-gate mux fed from inverter-driven nodes, sized
  for equal rise and fall (crossing spread 45 to 12 ps at typical).
* Parking through an enable retimed on ld_clk took about 2.3 ns. ``mux_en`` now also drives the output latch
  directly, so dout parks within a clk cycle.
* A kit ``mux2`` in the parent was undefined in the signed-off netlist, because only listed leaves bring their
  kit cells along. The inner 2:1 stages use ``ser_mux``.

Driver (txout)
--------------

* The pull-down path was one inverter longer than the pull-up path, so the pull-down turned off 117 ps after the
  pull-up turned on. The crowbar current slowed the rise to 176 ps (146 ps without it) and raised the driver's
  energy to 0.064 pJ a bit. The input now splits into a true copy through an inverter and a complement through
  a pass gate matched to that inverter's delay.
* A pass gate placed directly on ``din`` showed the serialiser 27 fF of pull-up NAND gates. A separate input
  inverter now takes ``din`` (about 6 fF).
* After the split, the pull-down still turned on 34 ps late. A wider pass gate and wider pull-down NAND NMOS
  brought the gap to 3 ps.
* We sized the unit for the edge, not for the planned 750 ohm. A first cut near 80 ohm at the typical code gave
  a 146 ps fall into the 1.2 pF far-end load, close to the 170 ps limit at slow. The unit is about 580 ohm
  (65 ohm at code 9), which gives 128 to 143 ps at each corner's expected code.
* The first cut's unit was sized into a lumped 1.2 pF far-end load, and the lane missed the 100 ps floor at
  every corner (attempt 1, lane bench: 83/94 ps rise/fall at typical with code 9, 95/95 at slow with code 13,
  70/94 at fast with code 7). On the 3 mm line (about 38 ohm and 31 ps one way) the open far end doubles the
  arriving step, so the edge is about two line delays plus the pads' smoothing. Bench txout now drives the
  channel model itself, with its neighbours switching. Into the line the edge follows the source resistance
  smoothly (roughly as R to the power 1.1 to 1.3), with no flat region to aim at.
* Attempt 2 cut the pull-up unit from 1.81 to 1.6 times the pull-down width, which gives equal rise and fall at
  typical (138/137 ps at code 7), and replaced round(90 / n) with a table per count, because no constant K in
  round(K / n) serves counts 7, 10, 11 and 13 together. A die at ff, 105 C and both rails low counts 11 stages
  but drives like a weaker die, so counts 10 and 11 share code 7. Count 7 got code 10. At ss and -40 C this
  fell in 92 ps (bench txout, slow corner at -40 C, schematic, code 10: 126/92 ps).
* The pull-up follower hardly moves with temperature, while the pull-down in deep triode moves about 23 percent
  from -40 to 105 C at ss, and the detector counts 7 stages at both ends. Attempt 3 gives count 7 code 9,
  which holds both the hot rise and the cold fall (bench txout, schematic: 144/128 ps at slow, 142/105 ps at
  ss and -40 C). The cold fall keeps only 5 ps of margin. A detector stage that tracks an NMOS in triode would
  remove most of this spread and is the next step if the margin is needed.
* Slower pre-driver turn-on (turn-on PMOS at a third of their width) added about 10 ps to every code and 45 ps
  of delay, and did not flatten the edge against the source resistance. It was not kept.
* Every code in the map keeps its source resistance below the 99 ohm riser of 2.6 Z0 (code 7 at typical is
  83 ohm pull-down, 84 ohm pull-up).

Edge at the extremes
~~~~~~~~~~~~~~~~~~~~

The detector counts 13 stages at ff with 1.26 V at both -40 and 105 C, and the lane there fell in 186.4 ps at
code 5 (rise 165.2, 254 bits, 0 errors; ``signoff sim signoff/bigslope.toml lane --corner fast --at temp=105
--at vdd=1.26 --at vddq=0.42`` with the map before ef03369, schematic). Bench ``txout_own`` read the same point
at 144.9/166.9 ps, so the crossing rows were judged on a bench 15 to 20 ps faster than the lane.

* The old bench drove txout from a kit buffer on ideal rails and read 26 bits. In the lane the TX rails ring
  through the package (``vddq_tx`` moves between 0.386 and 0.453 V in the run above), and the far-end edges of
  one PRBS7 period spread widely (rises from 142 to 190 ps between the 10th and 90th percentiles), so the
  median of a short pattern is not the median of the period.
* The bench now builds the lane's TX side around the victim from the lane's own deck functions: the package
  and on-die supply, both clock splits with the clock pin, the tie cells, the last 2:1 serialiser stage
  (``ser_mux``) driving each txout from the real clock split, both neighbours at the same code with the lane's
  PRBS7 phases, and the lane's far-end loads. It reads one PRBS7 period after the lane's 16-bit preamble with
  the lane's solver settings. A run costs 7 to 10 CPU minutes. The whole ``txout`` bench runs it twice (own
  code with the neighbours switching and quiet), and the short deck stays for the code sweep and the other
  figures.

Agreement of the lane-held bench with the lane (schematic, median rise/fall in ps). The lane is ``signoff sim
signoff/bigslope.toml lane`` at the point, with the map before ef03369 at code 5 and on 6a1f5c1 otherwise. The
bench is ``python3 -m bigslope.benches.txout`` with ``--own`` before ef03369 or with ``--codes`` on 6a1f5c1:

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Lane
     - Bench
   * - ff, 1.26/0.42 V, 105 C
     - 5
     - 165.2 / 186.4 (old map)
     - 164.3 / 186.9 (``--own``)
   * - ss, 1.26/0.42 V, -40 C
     - 8
     - 121.2 / 100.4
     - 120.4 / 100.8 (``--codes 8``)
   * - ff, 1.26/0.42 V, 105 C
     - 6
     - 135.2 / 151.1
     - 134.5 / 151.3 (``--codes 6``)

The detector's short run at each end of temperature and rails (schematic, run folder not kept) gives these
counts. The detector runs on VDD alone, so VDDQ does not move them, and no count moves between -40 and 105 C.

.. list-table::
   :header-rows: 1

   * - Process
     - 1.14 V, -40 C
     - 1.14 V, 105 C
     - 1.26 V, -40 C
     - 1.26 V, 105 C
   * - ff
     - 11
     - 11
     - 13
     - 13
   * - tt
     - 9
     - 9
     - 11
     - 11
   * - ss
     - 7
     - 7
     - 9
     - 9

The lane-held bench at the codes that decide the map (``python3 -m bigslope.benches.txout --codes CODE`` at
each point on 6a1f5c1, schematic, VDDQ 0.38 V with 1.14 V and 0.42 V with 1.26 V):

.. list-table::
   :header-rows: 1

   * - Point
     - Count
     - Code
     - Rise / fall (ps)
   * - ff, 1.26 V, -40 C
     - 13
     - 6
     - 111.4 / 111.9
   * - ff, 1.26 V, 105 C
     - 13
     - 6
     - 134.5 / 151.3
   * - ff, 1.14 V, -40 C
     - 11
     - 7
     - 125.0 / 115.1
   * - ff, 1.14 V, 105 C
     - 11
     - 7
     - 138.9 / 147.0
   * - ss, 1.26 V, -40 C
     - 9
     - 8
     - 120.4 / 100.8
   * - ss, 1.26 V, -40 C
     - 9
     - 7
     - 142.6 / 119.6
   * - ss, 1.26 V, 105 C
     - 9
     - 7
     - 157.0 / 157.7
   * - tt, 1.14 V, 105 C
     - 9
     - 7
     - 167.1 / 166.6

* Counts 12 to 16 now take code 6 rather than 5 (counts 13 to 16). Code 6 holds the ff die with high rails
  at both ends of temperature, from 111.4 ps cold to 151.3 ps hot, so one code is enough there and a
  detector that sees temperature (C8) is not needed for ff. Such a detector would need a new sensing stage in
  ``pvtdet``, and the map change needs no circuit change.
* Count 9 keeps code 8. Code 7 would centre the ss die with high rails cold (119.6 ps fall), but count 9
  also comes from the tt die with low rails, which then rises in 167.1 ps at 105 C, and a slower sf die
  would pass 170. Code 8 leaves the cold ss fall at 100.8 ps on the bench (100.4 in the lane), less than
  1 ps inside the floor. This is the narrowest margin of the map, and a detector stage that tracks an NMOS
  in triode, or one that sees temperature, is the way to widen it.
* The crossing rows ``edge_time_ff_hot`` and ``edge_time_ss_cold`` now sit at ff, 1.26/0.42 V, 105 C and
  ss, 1.26/0.42 V, -40 C on the lane-held ``txout_own``, the slowest and the fastest edge that the sweep
  shows. ``make lane-extremes`` runs the lane at those two points and at ff, 1.26 V, -40 C (the strongest
  ff driver) and ss, 1.14 V, 105 C (the weakest driver of all, the slow corner), one at a time.
* Only counts of 13 and more change code. Of the crossings in ``benches/crossings.toml`` whose counts are
  recorded, only ``ff_wcs`` (13) is one, and the lane-held bench was not run at the crossings with the new
  map.
* The ss die with low rails (count 7, code 9) was not rerun on the lane-held bench. The lane at the slow
  corner gave 165.1/142.3 ps at code 9 (run of commit f6a2c21 in Lane run time below), 4.9 ps inside the
  ceiling, and the old bench's 142/105 ps at ss, 1.14 V, -40 C would read about 15 to 20 ps slower in the
  lane.
* With the rails at opposite ends the edge leaves the window. The detector runs on VDD and does not see
  VDDQ, and the map was set with VDDQ moving with VDD. With VDD at 1.26 V, VDDQ at 0.38 V and -40 C,
  ``txout_own`` reads 92.08/97.97 ps at ss (9 stages, code 8), 89.59/102.9 ps at tt (11 stages, code 7)
  and 90.68/112.0 ps at ff (13 stages, code 6). With VDD at 1.14 V, VDDQ at 0.42 V and 105 C it reads
  178.8/153.6 ps at ss (7 stages, code 9). These are rise/fall from one run each on commit 48cf9f7
  (schematic, ``signoff sim signoff/bigslope.toml txout_own`` with each row's corner and ``--at``
  points). Rows ``edge_time_ss_cold_vddq_low``, ``edge_time_tt_cold_vddq_low``,
  ``edge_time_ff_cold_vddq_low`` and ``edge_time_ss_hot_vddq_high`` hold these points and stand on
  ``signoff/pending`` until the map read the rails (Edge with the rails apart, below).
* At VDD 1.14 and 1.26 V the counts do not move with temperature (``signoff sim signoff/bigslope.toml detector``
  on bad9b24 at tt, ss and ff, ``--at vdd=1.14,1.26 --at temp=-40,105``): 7 comes only from ss at 1.14 V, 9 from
  ss at 1.26 V and tt at 1.14 V, 11 from tt at 1.26 V and ff at 1.14 V, and 13 only from ff at 1.26 V. Between
  the ends they do (Edge just above the rail comparator's threshold, below). The lane-held deck at fixed codes
  (``python3 -m bigslope.benches.txout --codes`` through a scratch bench on bad9b24, schematic) shows
  that no count-to-code map holds every crossing. Count 9 rises in 92.1 ps at code 8 (ss, 1.26 V, -40 C,
  VDDQ 0.38 V) and in 183.3 ps at code 7 (tt, 1.14 V, 105 C, VDDQ 0.42 V). Count 11 rises in 89.6 ps at
  code 7 (tt, 1.26 V, -40 C, 0.38 V) and falls in 183.4 ps at code 6 (ff, 1.14 V, 105 C, 0.42 V). Count 13
  rises in 90.7 ps at code 6 at -40 C and falls in 187.5 ps at code 5 at 105 C, both at ff, 1.26 V and
  0.38 V. Count 7 holds at code 10 (131.6/106.1 ps cold at 0.38 V, 158.0/136.7 ps hot at 0.42 V).
* A bit that compares VDDQ with k VDD would split the two dies behind counts 9 and 11, which differ in VDD,
  with codes 7 and 8 at count 9 and 6 and 7 at count 11, for k between about 0.319 and 0.333 (interpolated
  in VDDQ between the runs). That is about ±8.7 mV referred to VDDQ, less than one untrimmed slicer sigma. A
  bit on VDDQ alone cannot, because at count 11 and VDDQ 0.38 V tt at 1.26 V, -40 C needs code 6 or lower
  while ff at 1.14 V, 105 C needs 7 or higher. Neither bit helps count 13, whose two failing points differ
  only in temperature.

Lane runs at the extremes (``signoff sim signoff/bigslope.toml lane --corner CORNER --at temp=T --at vdd=V
--at vddq=Q``, schematic, two PRBS7 runs of 127 compared bits each):

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.26/0.42 V, 105 C, old map
     - ff, 1.26/0.42 V, 105 C
     - ss, 1.26/0.42 V, -40 C
   * - Commit
     - before ef03369
     - 6a1f5c1
     - 6a1f5c1
   * - Stages, code
     - 13, 5
     - 13, 6
     - 9, 8
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - Edge, rise / fall (ps)
     - 165.2 / 186.4
     - 135.2 / 151.1
     - 121.2 / 100.4
   * - Eye height (mV), width (UI)
     - 313.9, 0.866
     - 341.8, 0.877
     - 369.2, 0.914
   * - Sampling offset, even / odd (UI)
     - -0.028 / -0.016
     - -0.018 / -0.011
     - -0.029 / -0.077
   * - Energy (pJ a bit)
     - 0.899
     - 0.909
     - 0.835
   * - rx_skew setting
     - 27
     - 28
     - 19
   * - CPU seconds a simulated bit
     - 4.05
     - 4.50
     - 5.33

Edge with the rails apart
~~~~~~~~~~~~~~~~~~~~~~~~~

The map now reads a rail bit beside the count, and gives a pull-up code apart from the pull-down code.
``railcmp`` compares VDDQ with 0.3175 VDD on each ``det_start``, and ``pvt_map`` takes its decision with the
thermometer through the same 64-read hold. Each txout segment has its own enables for the pull-up and the
pull-down half, so the map gives a pair written up/down. The segments, their binary weights and the
pre-drivers are unchanged.

* The ratio separates the two dies behind a count that differ in VDD. Of the crossings, only VDD 1.26 V with
  VDDQ 0.38 V sits below 0.3175 (0.302). Rails together (0.333) and VDD 1.14 V with VDDQ 0.42 V (0.368) sit
  above it. An absolute VDDQ bit would not serve, because count 11 comes from tt at 1.26 V, which needs code 6
  or lower with VDDQ low, and from ff at 1.14 V, which needs 7 or higher with VDDQ high.
* Count 13 comes only from ff at 1.26 V. With VDDQ low its two failing points differ only in temperature, so
  no bit helps there, and the fast die takes a weaker pull-up (5) against pull-down 6. On the lane-held deck
  at ff, 1.26 V, VDDQ 0.38 V, -40 C the pair 5/6 rises in 116.2 ps and falls in 111.6 ps, against 116.6 ps for
  the rise of code 5 and 112.0 ps for the fall of code 6, and 6/5 gives 90.7/138.6 ps, so each edge follows
  its own half (one run each, schematic, ``python3 -m bigslope.benches.txout --codes 5/6 6/5`` on f92f4c9).
* The clock pin is the data driver's twin and takes the same pair. A pull-up weaker than its pull-down
  delays the clock pad's rise against its fall, so the odd slicer clock moves early: characterise at the
  fast corner gave an even/odd spread of -22.6 ps at 5/6 against -3.4 ps at 6/6 (schematic, bd5d0e5 and the
  parameters committed before). With VDDQ high, count 13 therefore keeps 6/6, which holds the edge, and 5/6
  is used with VDDQ low alone. At ff, 1.26 V and VDDQ 0.38 V the odd clock is expected about 19 ps earlier
  than at 6/6. That point has no lane run.
* Count 7 (ss, 1.14 V) takes pull-up 11 against pull-down 9. At ss and 1.14 V the follower is slowest cold
  with VDDQ high, where code 10 rose in 166.3 ps and code 11 in 150.7 ps, while code 11 still rises in
  120.2 ps cold with VDDQ low. Pull-down 9 falls in 120.0 to 153.6 ps over the same four points (lane-held
  deck at fixed codes, schematic, commit eb4634d). The stronger pull-up also moves the slow corner's odd
  clock later: characterise at slow gave a spread of -7.1 ps at 11/9 against -26.4 ps at 9/9.
* Counts 8, 10 and 12 come from VDD 1.2 V, which is no crossing, and were set between their neighbours. At
  1.2 V and VDDQ 0.38 V the ratio is 0.317, on the comparator's threshold, so both columns of those counts
  must hold there. That point was not run.

Every crossing of VDD, VDDQ and temperature at tt, ss and ff with the detector's count, the transistor
comparator's decision and the map's pair, with txout's pull-up unit at 2.68 um (bench ``txout_own``,
schematic, one PRBS7 period each: ``signoff sim signoff/bigslope.toml txout_own --corner C --at vdd=V --at
vddq=Q --at temp=T`` on cfcddb3, and for ss at 1.26 V and -40 C and ff at 1.26 V with VDDQ 0.38 V, -40 C and
0.42 V, 105 C the edge rows of the clean-clone CI run of 1533fd5, the same circuit). Every count, rail bit
and pair is as with the 2.72 um unit (``make -j3 edge-crossings`` on bd5d0e5 and 83277ab), and each rise is
2.0 to 3.3 ps slower than there; the falls moved by -0.6 to +0.3 ps:

.. list-table::
   :header-rows: 1

   * - Process, VDD, VDDQ, temperature
     - Stages, rail bit
     - Code
     - Rise / fall (ps)
   * - tt, 1.14 V, 0.38 V, -40 C
     - 9, 1
     - 8/8
     - 135.5 / 114.8
   * - tt, 1.14 V, 0.38 V, 105 C
     - 9, 1
     - 8/8
     - 140.6 / 140.4
   * - tt, 1.14 V, 0.42 V, -40 C
     - 9, 1
     - 8/8
     - 162.5 / 119.1
   * - tt, 1.14 V, 0.42 V, 105 C
     - 9, 1
     - 8/8
     - 160.3 / 144.0
   * - tt, 1.26 V, 0.38 V, -40 C
     - 11, 0
     - 6/6
     - 115.7 / 123.0
   * - tt, 1.26 V, 0.38 V, 105 C
     - 11, 0
     - 6/6
     - 136.3 / 161.4
   * - tt, 1.26 V, 0.42 V, -40 C
     - 11, 1
     - 7/7
     - 111.1 / 107.1
   * - tt, 1.26 V, 0.42 V, 105 C
     - 11, 1
     - 7/7
     - 127.8 / 140.2
   * - ss, 1.14 V, 0.38 V, -40 C
     - 7, 1
     - 11/9
     - 122.4 / 120.2
   * - ss, 1.14 V, 0.38 V, 105 C
     - 7, 1
     - 11/9
     - 124.1 / 150.2
   * - ss, 1.14 V, 0.42 V, -40 C
     - 7, 1
     - 11/9
     - 153.4 / 125.6
   * - ss, 1.14 V, 0.42 V, 105 C
     - 7, 1
     - 11/9
     - 145.8 / 154.3
   * - ss, 1.26 V, 0.38 V, -40 C
     - 9, 0
     - 7/7
     - 118.0 / 118.2
   * - ss, 1.26 V, 0.38 V, 105 C
     - 9, 0
     - 7/7
     - 136.7 / 151.3
   * - ss, 1.26 V, 0.42 V, -40 C
     - 9, 1
     - 8/8
     - 116.3 / 103.5
   * - ss, 1.26 V, 0.42 V, 105 C
     - 9, 1
     - 8/8
     - 132.0 / 132.6
   * - ff, 1.14 V, 0.38 V, -40 C
     - 11, 1
     - 7/7
     - 121.4 / 117.8
   * - ff, 1.14 V, 0.38 V, 105 C
     - 11, 1
     - 7/7
     - 135.5 / 151.0
   * - ff, 1.14 V, 0.42 V, -40 C
     - 11, 1
     - 7/7
     - 140.1 / 121.3
   * - ff, 1.14 V, 0.42 V, 105 C
     - 11, 1
     - 7/7
     - 151.3 / 154.8
   * - ff, 1.26 V, 0.38 V, -40 C
     - 13, 0
     - 5/6
     - 118.4 / 111.5
   * - ff, 1.26 V, 0.38 V, 105 C
     - 13, 0
     - 5/6
     - 146.6 / 152.1
   * - ff, 1.26 V, 0.42 V, -40 C
     - 13, 1
     - 6/6
     - 107.7 / 115.0
   * - ff, 1.26 V, 0.42 V, 105 C
     - 13, 1
     - 6/6
     - 131.0 / 156.0

The rise spans 107.7 to 162.5 ps and the fall 103.5 to 161.4 ps. The narrowest margins are the ss fall at
1.26 V, VDDQ 0.42 V, -40 C (3.5 ps above the floor, row ``edge_time_ss_cold``), the tt fall at 1.26 V, VDDQ
0.42 V, -40 C (7.1 ps), the tt rise at 1.14 V, VDDQ 0.42 V, -40 C (7.5 ps under the ceiling) and the ff rise
at 1.26 V, VDDQ 0.42 V, -40 C (7.7 ps). Rows ``edge_time_tt_hot_vddq_low`` and ``edge_time_tt_cold_vddq_high`` hold the
tt fall at 1.26 V, VDDQ 0.38 V, 105 C (8.6 ps under the ceiling) and the tt rise at 1.14 V, VDDQ 0.42 V, -40 C
beside the six edge rows already there.

Edge just above the rail comparator's threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At VDD 1.26 V the comparator's threshold lies near 401 mV, inside the VDDQ range, so every VDDQ from there to
0.42 V takes the rail-high pair. The map chose those pairs from the edge at VDDQ 0.42 V, and the rise is
faster at the bottom of that band, so the crossings (VDDQ 0.38 and 0.42 V only) do not see the fastest rise.

Bench ``txout_threshold`` finds the threshold at the point's process, VDD and temperature by bisection on the
transistor comparator over VDDQ 0.38 to 0.42 V (seven steps, 0.31 mV), then runs the detector, the comparator,
the map and the lane-held edge with VDDQ 1 mV above it. The figures below come from ``signoff sim
signoff/bigslope.toml txout_threshold --corner fast`` and ``--corner typical`` at 1.26 V, -40 C (schematic, one
PRBS7 period each, about 9 minutes of wall time a point), with txout's pull-up unit at 2.72 um on 5b1a4f8, at
2.68 um on cfcddb3, and at 2.64 um on a trial of the same tree that was not kept or committed:

.. list-table::
   :header-rows: 1

   * - Process, VDD, temperature
     - Threshold (VDDQ/VDD, mV)
     - VDDQ (mV)
     - Stages, rail bit, code
     - Rise / fall, 2.72 um (ps)
     - 2.68 um (ps)
     - 2.64 um (ps)
   * - ff, 1.26 V, -40 C
     - 0.31858, 401.41
     - 402.41
     - 13, 1, 6/6
     - 99.59 / 113.6
     - 102.0 / 113.5
     - 104.4 / 113.5
   * - tt, 1.26 V, -40 C
     - 0.31783, 400.47
     - 401.47
     - 11, 1, 7/7
     - 99.74 / 105.2
     - 102.8 / 105.0
     - 105.4 / 105.2

* At 2.72 um both rises missed the 100 ps floor, where the same pairs rose in 105.7 ps (ff) and 108.8 ps (tt)
  at VDDQ 0.42 V in the crossing runs of bd5d0e5 and 83277ab. The comparator's threshold and the detector's
  count do not move with the pull-up's width.
* The comparator reads high at the VDDQ used in every run, which the bench checks before the edge run.
* Rows ``edge_time_ff_threshold`` and ``edge_time_tt_threshold`` hold these points.

Attempt 1, with the pull-up unit at 2.72 um: other pairs were tried against the whole band of each rail-dependent count, from the comparator's threshold
less or plus 10 mV (about three sigma of its mismatch) to the end of the VDDQ range, with the rail bit forced.
The edges come from the lane-held deck at fixed codes (``python3 -m bigslope.benches.txout --codes`` through a
scratch bench on f38a925, schematic, one PRBS7 period a point), the counts from bench ``detector`` and the
count deck alone at VDD steps of 0.01 to 0.03 V. At VDDs between the ends the counts move with temperature: ff
counts 13 from 1.18 V cold but from 1.21 V hot (11 below), and ss counts 9 from 1.19 V cold but from 1.23 V hot.
At ss, 1.2 V, 105 C the count deck reads 8 and bench detector 8 and then 9.

=====================================  =====  ==========  =====  =============  ================
Process, VDD, temperature              VDDQ   Count, bit  Pair   Rise / fall    Key
=====================================  =====  ==========  =====  =============  ================
ff, 1.26 V, -40 C                      401.6  13, high    5/6    123.0 / 113.3  13 high, fast end
ff, 1.26 V, -40 C                      390.5  13, high    5/6    119.6 / 112.4  13 high, fast end
ff, 1.21 V, 105 C                      420    13, high    5/6    177.2 / 165.2  13 high, slow end
ff, 1.21 V, 105 C                      420    13, high    6/6    144.5 / 166.4  13 high, slow end
ff, 1.21 V, 105 C                      394.7  13, low     5/6    166.6 / 163.7  13 low, slow end
tt, 1.26 V, -40 C                      390.5  11, high    6/7    117.4 / 104.1  11 high, fast end
ff, 1.14 V, 105 C                      420    11, high    6/7    176.5 / 153.8  11 high, slow end
tt, 1.26 V, 105 C                      410    11, low     6/6    143.8 / 164.6  11 low, slow end
ff, 1.2 V, 105 C                       391.5  11, low     6/6    138.4 / 165.9  11 low, slow end
ss, 1.26 V, -40 C                      391.3  9, high     8/8    98.8 / 99.7    9 high, fast end
tt, 1.14 V, 105 C                      420    9, high     7/7    183.1 / 169.8  9 high, slow end
tt, 1.14 V, 105 C                      420    9, high     7/8    183.0 / 143.8  9 high, slow end
ss, 1.2 V, 105 C                       392.2  8-9, low    7/7    166.3 / 177.2  9 low, slow end
ss, 1.2 V, 105 C                       392.2  8, low      8/8    142.0 / 146.7  8 low, slow end
ss, 1.18 V, -40 C                      380    8, high     9/8    121.9 / 118.8  8 high, fast end
ss, 1.17 V, -40 C                      420    8, high     9/8    156.1 / 126.7  8 high, slow end
=====================================  =====  ==========  =====  =============  ================

* No pair holds counts 9, 11 and 13 with the rail bit high. The pull-up one code weaker, which mends the fast
  end, rises in 176 to 183 ps at the slow end of the same key (VDDQ 0.42 V, 105 C, the lowest VDD that gives
  the count), and the codes are whole steps of the binary-weighted segments. By interpolation between these
  runs, 6/6 reaches 100 ps at about 403.7 mV (ff, 1.26 V, -40 C) and 7/7 at about 402.4 mV (tt), so both fail
  inside the comparator's spread.
* Count 9 with the rail bit high holds at 8/8 down to about 393.7 mV by the same interpolation, 7.6 mV below the threshold, short of the
  10 mV. With the rail bit low, 7/7 falls in 177.2 ps at ss, 1.2 V, 105 C, VDDQ 392.2 mV, a point that reads
  low only with the comparator's spread and where the detector's read is between 8 and 9.
* Count 8 holds at both pairs (9/8 at least 13.9 ps inside, 8/8 at 142.0 / 146.7 ps), as do 13 and 11 with the
  rail bit low (3.4 ps and 4 to 5 ps inside).
* The map alone can't close the band. A higher comparator threshold with less spread would suit count 13
  (about 0.3265 VDD with at most 7.7 mV spread, by the same interpolation, not run) but leaves the rail-low
  points of the other counts, already within about 5 ps of 170 ps, to be checked. The pairs and the map are
  unchanged.

Attempt 2 narrowed every pull-up segment of txout by the same 1.5 percent, from a unit of 2.72 um to 2.68 um
(1.675 times the pull-down's 1.6 um), and kept the map, the pull-down, the detector and the comparator. The
rise follows the width more steeply than in proportion: 1.5 percent less width slows the threshold rises by
2.4 percent (ff) and 3.1 percent (tt), and 2.9 percent less (2.64 um) by 4.8 and 5.7 percent. The other side
is the slow end of the rail-low pairs just under the threshold, at the lowest VDD that gives the count hot.
Lane-held deck at fixed codes (``python3 -m bigslope.benches.txout --codes`` through the scratch bench,
schematic, one PRBS7 period a point, trees cfcddb3 and the 2.64 um trial):

===================================  =====  ==========  =====  =============  =============
Process, VDD, temperature            VDDQ   Count, bit  Pair   2.68 um        2.64 um
===================================  =====  ==========  =====  =============  =============
ff, 1.21 V, 105 C                    384    13, low     5/6    165.4 / 162.6  168.5 / 162.4
ss, 1.23 V, 105 C                    390    9, low      7/7    153.4 / 163.2  156.1 / 163.0
===================================  =====  ==========  =====  =============  =============

2.68 um is kept: it leaves 2.0 ps above the floor at the threshold and 4.6 ps under the ceiling at the slow
end of count 13, where 2.64 um leaves 4.4 and 1.5 ps. ``model/params.svh`` was written again from bench
characterise at the three corners on cfcddb3.

With the comparator's mismatch, 10 mV (about three sigma) either side of the threshold with the rail bit
forced, the band is still missed at three points at 2.68 um (same deck, cfcddb3; the 2.72 um column is attempt 1's
runs on f38a925, above):

===================================  =====  ==========  =====  =============  =============
Process, VDD, temperature            VDDQ   Count, bit  Pair   2.68 um        2.72 um
===================================  =====  ==========  =====  =============  =============
ff, 1.26 V, -40 C                    391.4  13, high    6/6    98.1 / 112.8   not run
tt, 1.26 V, -40 C                    390.5  11, high    7/7    96.89 / 103.9  not run
ss, 1.26 V, -40 C                    391.3  9, high     8/8    101.6 / 99.65  98.8 / 99.7
ff, 1.21 V, 105 C                    394.7  13, low     5/6    169.6 / 163.6  166.6 / 163.7
ss, 1.2 V, 105 C                     392.2  8-9, low    7/7    169.4 / 177.0  166.3 / 177.2
===================================  =====  ==========  =====  =============  =============

The rail-high rises at ff and tt fall short of 100 ps and the rail-low fall at ss passes 170 ps; the fall
follows the pull-down, which this attempt does not touch, and the count-13 rise at the slow end is 0.4 ps
under the ceiling. Item ``edge_rail_spread`` stays on the pending list.

Rise at slow with the input-copy trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input-copy trim puts the raise bank's gates on the held pad input, and bench pins at typical gives 29.9 fF
on the pad pin against 27.7 fF before. With the lane's stand-ins moved to that figure, the CI run of fc4ca4d
gave a rise of 170.5 ps at slow, 0.5 ps past the row (168.4 ps in the CI run of d6ea828).

* Attempt 1 narrowed each hold capacitor from 2.58 to 2.28 um a side, so that the node with the trim gates
  held about 10 fF as before. Bench pins gave 27.65 fF again and slicer_timing at ss, 1.14 V, -40 C 18.39 ps,
  but at ss, 1.14 V, -40 C the characterisation's trim code 1 on the pad side moved the threshold 1.5 mV the
  wrong way (bench characterise and bench slicer_search at slow with ``--at temp=-40``, on fc4ca4d with the
  narrower capacitors), so bench model's cold set would fail.
  Not kept.
* Attempt 2 widened txout's pull-up unit from 1.6 to 1.7 times the pull-down width. The rise had already
  drifted 11 ps above the fall at typical (140.5 / 129.2 ps) as the far-end load grew with the sampling
  switches, and the wider follower brings it to 131.2 / 129.5 ps. In the CI run of c4b4cb9 the lane rose
  in 157.9 ps at slow and 104.5 ps at fast, and bench txout_own gave 114.3 / 103.4 ps at ss, 1.26 V, -40 C
  and 128.9 / 155.8 ps at ff, 1.26 V, 105 C. The lane's even/odd spread at slow moved from -31.0 to -25.2 ps,
  because the clock pin's txout is the same cell. Kept. The lane at ss, 1.14 V, -40 C was not run again with
  it (167.6 / 119.6 ps on commit 0fc535b).

Detector (pvtdet)
-----------------

* Kit ``buf_1`` stages took 60 to 71 ps with a sampler on every tap, so the typical corner counted 7 stages. The
  line is now single inverter stages of 52 ps at typical, and even taps are read from the inverted latch output.
* The kit flop's setup time took about 1.5 stages off the 500 ps window. Transparent latches sample the line.
* Retime, launch and strobe flops on the free-running 1 GHz clock cost about 0.8 pJ a word clock. A clock gate
  opened by ``start`` and closed by the strobe brings the idle clocking to about 0.05 pJ.
* The kit latch needs more setup for a rising input than for a falling one, by more than a stage delay. At
  typical the read has a bubble (therm9 low, therm10 high). The logic counts ones, which keeps the count
  monotonic in the stage delay.

Rail comparator (railcmp)
-------------------------

``railcmp`` tells the logic whether VDDQ is above 0.3175 VDD. A string of 22 equal rhigh segments on VDD
takes 7/22 of it (0.3182) and draws about 0.92 uA at typical. VDDQ reaches the other gate through an rhigh
copy of the divider's 284 kohm source resistance, and each gate has its own 2 pF cap_cmim, so the pair's
kickback (about 9 mV on each gate at typical) is common mode and relaxes alike on both sides. The comparator
is a PMOS-input StrongARM clocked by ``det_start`` with a 4 um by 1 um input pair, and a NOR set-reset latch
holds ``high`` at full swing through the reset half.

* The threshold sits at 0.3178 to 0.3185 of VDD over tt, ss and ff from -40 to 105 C, within 1.3 mV of
  0.3175 VDD referred to VDDQ (``signoff sim signoff/bigslope.toml railcmp`` at the three corners and at the
  four rail-apart points, schematic, commit 4e0c4c0). The crossings lie about 21 mV (VDD 1.26 V, VDDQ 0.38 V)
  and 17.6 mV (VDD 1.14 V, VDDQ 0.38 V) from it, referred to VDDQ.
* The kit's PMOS threshold mismatch predicts 1.6 mV sigma for the pair and about 2 mV in all. Ten fixed-seed
  mismatch samples give 3.42, 3.34 and 3.72 mV at typical, slow and fast, with every threshold between 0.313
  and 0.323 of VDD. The excess over the estimate is not explained. Larger pair and latch devices and longer
  resets did not move it beyond the sampling noise of ten samples. At 3.72 mV the nearer crossing is 4.7
  sigma away.
* A decision takes 106 to 139 fC from VDD, 13 to 17 uA at one read every 8 ns, almost all of it dynamic. That
  is about 1.3 fJ a bit over the eight pins, and the lane's energy does not include it because the lane
  carries no comparator. The slowest decision near the threshold settles 2.4 ns after the clock edge, at slow.

Slicer and vrefgen
------------------

* With a 1 um cross-coupled PMOS and a 0.8 um NMOS the latch outputs sat near 0.5 V, and a 5 mV decision took
  300 to 440 ps. A 3 um PMOS against a 0.6 um NMOS lets the outputs rise well above the NMOS threshold first,
  and the regeneration time constant drops to about 6 ps at typical.
* Trim capacitors on the latch outputs gave 30 percent more range but doubled the regeneration time, so they sit
  on the input-pair drains.
* Pass-gate decoding of the trim banks let the bank enables follow the node, which lost a fifth of the range and
  added 3 mV of offset. Static gates decode the trim.
* The offset seen in calibration (both inputs on vref) differs from the offset in mission mode by about 3 mV at
  typical and 7 mV at slow, because the kickback sees different networks. This is still open.
* A 2.4 pF reservoir on vref rippled 5.1 mV with 16 slicers firing. 5 pF and a 25 kohm divider leg give 2.5 mV
  and keep the settling under 1 us.

Clock receiver and trim (clkrx)
-------------------------------

* A current-mirror amplifier with 6 to 12 um mirror devices took about 170 ps. Two small PMOS-input amplifiers
  with opposite inputs, pulled together by cross-coupled keepers, replace it.
* Keepers near the first stage's strength slowed the edges and added up to 90 ps of duty error. They are about a
  third of the first stage.
* Parking one amplifier output high through a PMOS drew 74 uA through the input pair. Both outputs park low, and
  the first stage and keepers are NAND gates with ``en``.
* The first ``rx_skew`` trim drove each of 32 chain nodes through a 3.2 kohm rppd, to bring the slow/fast ratio
  of a step under the 2.05 that 63 uniform steps allowed. At slow (ss, 1.14 V, 105 C) two units on a node gave
  a time constant of about 120 ps, which cannot settle in a 500 ps half period, and clock pulses were lost from
  setting 29 up (bench clkrx and bench clockpath, slow, schematic). A unit adds the same RC to the delay and to
  the node's time constant, so no resistor value fixes it. The resistors also made the fixed delay 4.5 ns at
  slow. The second cut drops the resistors and uses 95 smaller steps of plain 1/2 um inverters, each unit a
  cap_cmim behind a bottom-plate NMOS switch. A slow/fast step ratio of about 2.5 then fits, because the
  range and step need at least 960 / 95 = 10.1 ps at fast and at most 31.25 ps at slow.
* With 24 nodes and four units a node, every pulse was lost at setting 95 at slow (lane clock search, slow,
  schematic: rclk stuck low), although a walk through the range had passed. Four units make a node's time
  constant about 160 ps at slow, too slow to settle in a half period. The chain has 32 nodes and at most three
  units a node, and a segment puts one unit on each of four adjacent nodes (two of each polarity), so it
  loads rising and falling edges alike. A static run at slow then toggles at settings 0, 48 and 95 (duty
  error -36, -87 and -65 ps).
* 2.15 um units gave steps up to 20.4 ps at typical, and the step at a segment boundary (three fine units off,
  four segment units on) scaled to about 32 ps at slow. The units are 2.05 um square.
* A 30 mV, 123 MHz tone on the clkrx rail gives 213 ps peak-to-peak of clock jitter at setting 48 (bench
  clkrx_noise, typical, schematic), because the trim chain is about 2.2 ns of plain CMOS delay on that rail.
  This is not fixed yet. A starved chain biased from a supply-independent current, or a filtered local rail,
  is the next step.
* The clkrx bench counted clk edges from rest and paired the n-th with the pad's n-th. At slow the output
  stage swallows the narrow first pulse after start-up even at setting 0 (node t32 makes a 115 ps pulse that
  clk does not follow), so every pad-to-clk delay read one period long (3258 ps for 2256 ps), and in a walk
  each edge was credited with the next edge's delay, which gave steps of -476 and 65 ps, then 18.7 and
  33.3 ps at the walks' ends. The bench now measures each hop (pad to t1, node to node, t32 to clk) from an
  edge to the first later crossing of the next stage, and follows every pad edge through the chain, so a lost
  pulse drops only its own edge. The walk then gives steps of 23.5 to 29.5 ps at slow (bench clkrx, slow,
  schematic).
* The same bench at crossed corners failed its operating point at ss and sf at -40 C, with NaN on every node
  (benches/crossings.toml, clkrx_static). clkrx alone with ideal sources converged, and so did clkrx with the
  tie cells; it failed only with the kit buffer that drives ``en``. The circuit is well defined there, so the
  bench sets a nodeset on ``en`` at its driven level, and the operating point converges at every crossing.
* The bench's clk-to-clkb skew paired each clk edge with the nearest clkb edge, so a clk edge whose partner
  fell after the end of a run was paired a period away and read -117 ps at ff, 105 C, with the rails low. The
  pairing now keeps pairs within a quarter period, and the duty and skew figures start once the chain has
  filled, since the narrow first pulses after start-up gave a 270 ps pulse at ss with bcs passives.
* With the larger branch loads (eight slicers and eight capture stages a branch) the first NAND predriver's
  1.6 um PMOS let clk fall late, for 45 ps of duty error and -26 ps of clk-to-clkb skew at typical. The
  predriver PMOS is 2.6 um and the driver 4/8 um.
* The replica's low-swing stage was far slower than planned: 283 ps at typical, 226 ps of it in the
  one-eighth driver's pre-driver, against 40 to 65 ps. clkrx then carried a 9-stage matching delay (about
  550 ps), and a delay matched across two dies with separate 1.2 V rails moved the sampling offset by 0.18 UI
  with the TX rails low and the RX rail high (bench clkrep, typical). The replica is removed. The TX data clock
  comes straight from its split, and the RX clock path has a delay trim (``rx_skew``) that the logic sets by a
  PRBS eye scan, so nothing is matched across the dies. The trim's own delay is not tracked either, so a
  replica would only have cancelled clkrx's amplifier and buffers, a small part of what drifts after training.
  Drift after training is taken up by the clock-edge tracking (Clock drift after training, below). Removing it saves its energy
  (about 0.03 pJ a bit) and its devices in every lane run.

Clock drift after training
~~~~~~~~~~~~~~~~~~~~~~~~~~

* The scan set ``rx_skew`` once and the RX held it, while the RX clock path is about 2 ns of CMOS delay on the
  RX 1.2 V rail. With the trained setting held, bench clockdrift (schematic, the held figures of the CI run in
  the run history) moves the slicer clock in the eye by +0.564 UI at tt from 1.2 to 1.14 V, -0.46 UI to
  1.26 V, +0.25 UI from -40 to 105 C, -1.28 UI at ss from 1.14 to 1.26 V and +0.65 UI at ff from 1.26 to
  1.14 V. Every lane run and model row trained and measured at one condition, and the model's clock path
  took an assumed 0.0138 percent a degree, less than half of the transistors' figure.
* Fix: two clock samplers on the clock pad, trimmed onto the forwarded clock's crossings at the trained
  setting, and a bang-bang loop in ``skew_track`` that steps ``rx_skew`` to hold them there
  (``doc/logic.rst``). The model's clock path coefficient is now measured by characterise at both ends of
  temperature (``doc/model.rst``).
* With the data slicer as the sampler, the odd sampler's flip lay beyond trim +31 at both slow training points
  (bench clockdrift on a build with the data slicer as sampler, not kept), where that bench put the samplers
  up to about 45 ps from the crossings, and the pad rises at about 1.4 mV/ps. That bench's data eye was wrong
  at slow (below), so the distance is not the lane's. Two, three and six times the same-side trim banks gave only 65, 62 and 68 mV up at
  ss, 1.14 V, -40 C, since a bank gated by its own input only widens that side. ``clksampler`` gates each bank
  by the opposite side's held input.
* A temperature move of both dies moves the slicer clock against the data eye in a way that the loop does not
  take up: at ss from -40 to 105 C the tracked offset is -0.079 / -0.086 UI (bench clockdrift at slow,
  schematic, on adb9a46). The +0.133 UI read before came from the data inputs' race below.
* The combined worst moves (``make clock-drift-extremes``, schematic, one run a corner on 9357986) leave the
  tracked slicer clock at -0.058 / -0.130 UI (tt, 1.14 V and 105 C to 1.26 V and -40 C) and -0.032 / +0.025 UI
  (the reverse), -0.074 / -0.140 UI at ss from 1.14 V and 105 C to 1.26 V and -40 C, and -0.074 / +0.067 UI at
  ff from 1.26 V and -40 C to 1.14 V and 105 C, where the held setting lands -1.13, +1.08, -1.76 and +0.77 UI
  off. The ss figure leaves 0.010 UI to the limit. Every training point calibrates, with 27 codes or more
  left. No row reads these runs.

Clock samplers at the scan's setting
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

* Bench clockdrift trained at the setting whose slicer clock edges sat nearest the eye centre, while the scan
  centres the slicers' sampling instants, so the samplers were calibrated at a setting that the logic does not
  pick. The bench now measures the data slicer's sampling delay at each training point with bench
  sampler_match's search (9.1 and 12.2 ps at the slow points, 12.7 and 13.3 ps at the typical ones, 11.3 ps at
  fast) and trains where the mean of both sampling instants is nearest the eye centre. It prints each
  sampler's trim, the codes left to the end of the range and whether ``skew_track`` would calibrate, and two
  rows read them (``clock_sampler_trim_spare``, at least a quarter of the range, and
  ``clock_sampler_calibration``). A training point whose calibration is faulty holds its setting in the moves.
* At slow that bench then read trims -21 / +25 at setting 48, 6 codes short of the end (bench clockdrift at
  slow on e26396b, schematic). The cause was the bench's data pin, not the samplers: ``clockpath.mux_inputs``
  moved the mux's inputs 100 ps after the bench clock's edges, but the mux's clock arrives 120 to 400 ps after
  the bench clock (385 ps at ss, 1.14 V, 105 C), so each input changed while the mux still sent it. Half the
  data transitions left at the input's change, and at slow the far-end eye was 325 ps wide with its centre
  about 67 ps early against the forwarded clock, which put the samplers two to three settings from their
  crossings. Bench clockpath shares the function.
* Fix: each input moves halfway through the phase that sends the other one. Bench clockdrift's deck at setting
  48 (a scratch script on adb9a46, not committed) then gives an eye of 482 ps at slow and 488 ps at typical and
  fast, with the forwarded clock's falling and rising crossings -5.9 / +12.1 ps (slow), -7.5 / +5.1 ps
  (typical) and -6.8 / +6.5 ps (fast) from its centre. Its clock edges sit -0.137 / -0.146 UI (slow) and
  -0.313 / -0.324 UI (typical) from the centre there, within 0.02 UI of the lane's offsets in the CI run of
  7a9f09e carried to setting 48 at one step a setting. Every training point now calibrates (bench clockdrift
  at each corner on adb9a46, schematic):

  ==========================  ================  ==  ============  ===========  ======================
  Training point              Sampling delay    s0  Trims         Spare codes  Tracked offsets (UI)
  ==========================  ================  ==  ============  ===========  ======================
  tt, 1.2 V, 25 C             12.7 ps           56  +0 / +4       31 / 27      -0.055 / -0.066
  tt, 1.2 V, -40 C            13.3 ps           59  +4 / +4       27 / 27      -0.050 / -0.054
  ss, 1.14 V, 105 C           9.1 ps            50  +4 / +4       27 / 27      -0.064 / -0.097
  ss, 1.14 V, -40 C           12.2 ps           54  +12 / +8      19 / 23      -0.079 / -0.086
  ff, 1.26 V, -40 C           11.3 ps           36  +4 / +0       27 / 31      -0.034 / +0.044
  ==========================  ================  ==  ============  ===========  ======================

  The tracked offsets are the worst of each point's moves. Bench clockpath at slow on the same commit gives
  -0.040 UI after its search with the TX rail high, inside row ``sample_offset_split_rails``.
* The samplers' trims depend on the forwarded clock's duty cycle. Where the even sampler sits on a falling
  crossing, as at every point above, the two samplers sit apart by clkrx's own clk-to-clkb mismatch plus
  twice the far pad's duty error, which at slow is about -33 ps with the lane's bench clock (a kit buffer
  from an ideal pulse). A further duty error moves each sampler by about as much, one earlier and one later,
  and at slow one setting (27 ps) moves a sampler by 10 to 14 codes (the same scratch script, sweeps at eight
  settings), so the 19 codes left at ss, 1.14 V, -40 C hold roughly 40 ps more. That is an estimate and was
  not run. The specification sets no duty cycle for the clock that the IP is given, and no row holds one.
* A resistor ahead of the samplers' clock inverter (2.5 and 4 kohm, 40 to 65 ps) was tried against the racing
  eye and dropped: with the eye right it would put the samplers about 60 ps past their crossings. With
  4 kohm one clockdrift deck at ss, 1.14 V, 105 C failed its operating point under KLU (NaN in clkamp) and
  converged without it.
* Bench clockdrift ran its ngspice at niceness 10 on two workers, with the sampling-delay search ahead of
  every other run of a training point. In the clean-clone CI run of 699c82e its typical corner took 3420 s of
  wall time for 2806 CPU s, against a time-out of 60 minutes, because the niced decks waited behind the lanes
  and bench model (its middle deck took 775 s there and 81 s alone). It now runs at normal priority on three
  workers, and each training point's search runs, rising and falling pad side by side, beside the detector,
  stand-in and setting-48 runs that do not need it. The decks are unchanged. At typical on the new code the
  bench printed the same figures (-0.0663 UI tracked, 27 codes left, no faulty point) in 1194 s of wall time
  and 2750 CPU s, with other runs on the machine (``signoff sim signoff/bigslope.toml clockdrift --corner
  typical --schematic``, schematic). In the clean-clone CI run of 3cea297 the bench took 1842, 1609 and 1574 s
  of wall time at typical, slow and fast (3088, 2812 and 2099 CPU s) and printed the same tracked offsets, codes
  left and calibrations as the run of 699c82e.

Decision capture (rxcap) and clock split load (clkdummy)
--------------------------------------------------------

* At slow the slicer's clock-to-q reaches 604 ps (621 ps at ss and -40 C), so the odd decision lands 90 to
  108 ps after the next ``rx_clk`` rising edge, and a plain flop there would take it a cycle late or
  metastable (bench capture, schematic). The odd decision passes a kit latch open while ``clk`` is high and
  then a flop on ``clk`` rising, which leaves about 380 ps of setup at slow. The even decision goes straight
  into a flop on the next rising edge.
* The three clock pins of each pin's capture stage sit on ``clk`` only, which would add about 105 fF to
  ``rx_clk`` over eight pins and nothing to ``clkb``. rxcap carries a twin load of kit inverters on ``clkb``
  (13.2 against 13.9 fF at typical).
* The capture bench first decided a 30 mV bit wrongly when a full swing the other way followed it (11 of 127
  bits at typical), because the input turned while the small decision was still regenerating. Weak bits now
  precede a bit of the same value. The lane's eye is over 300 mV high, so it never starts so small a decision.
* The clock pin's Q-phase split drove one ser_mux while the data split drives eight serialisers and the reset
  synchroniser, which moved the sampling offset by up to -48 ps at slow. clkdummy copies the clock-loaded cells
  of that load (134 MOS), so it tracks the serialisers over process, supply and temperature with nothing to
  tune. The two splits then agree within 1.9 ps at every corner (bench clocksplit, all eight serialisers as
  transistors, schematic: -1.3, -1.9 and -0.8 ps at typical, slow and fast).

Channel and supply
------------------

* Line resistors written with ``temper`` in their value made the transient about 13 times slower to load. Each
  resistor carries ``tc1`` and ``tc2`` with ``dtemp`` instead.
* With only direct cap_cmim decoupling, the 0.7 nH supply loop rang near 720 MHz at about 60 ohm on vddq. A
  second bank in series with rppd near the loop's characteristic impedance brings the peak to about 4 ohm.

Bring-up lane
-------------

The behavioural bring-up lane served the first lane's bring-up and has since been removed. Its failures are
kept here.

* The XSPICE flip-flop's output delay defaults to 1 ns, so the behavioural divider advanced on every second
  clock. The model now gives every delay explicitly.
* The behavioural driver drew its output current from its own slew node, so the pad never reached the rail. A
  buffer now separates the slew node from the output conductance.
* The receiver's decisions start with the clock, long before the first word, so the latency search missed the
  data. Decisions before the load of the first word are dropped.

Lane
----

* The far-end edge is 83 ps rising and 94 ps falling at typical with 9 units, against a floor of 100 ps (lane
  bench at each corner, attempt 1). The driver was sized into a lumped 1.2 pF behind 18 ohm, but the 3 mm line
  is a transmission line at these edges (about 38 ohm and 31 ps), and the open far end doubles the arriving
  step, so the far end rises faster than the lumped estimate. The map constant or the unit must come down to
  about two thirds of the drive. The rising edge is 10 to 25 ps faster than the falling one, so the pull-up's
  1.81 width ratio is also too large on the line.
* A first lane deck kept every node voltage and grew past 2 GB a process, so six processes would not fit on the
  machine. The deck now saves only the probed vectors.
* The integration method ``gear`` failed at the start of the timing run (time step too small on the replica's
  supply branch). The lane runs with the default trapezoidal method.
* The serialiser's output carries its power-up state for the first words after reset, so the first crossing
  at dout is not the first sent transition. The latency search puts the first sent transition on each
  crossing in turn and keeps the earliest start at which every later transition matches.
* Each lane process took 75 to 80 CPU minutes (about 27 CPU seconds a simulated bit, with about 5,400 PSP
  devices), much more than the plan's 4 to 5 seconds a bit. Every PSP device is evaluated at every time step.
  Half of the devices were in 16 slicers and a third in three serialisers, and most of them only loaded a net.
  The fast deck keeps the victim's serialiser, driver, slicers and capture stage, every driver, both clock
  splits, clkrx and the channel as transistors. The aggressors' serialisers become their serial streams
  through kit buffers, timed from the victim serialiser's own latency in a short run, and the other slicers
  and capture stages become their measured pin capacitance (bench pins). A 32 ns trial of the deck with these
  stand-ins cost 5.8 CPU seconds a bit at the first lane's settings, 4.4 with the largest step at 20 ps, and
  3.6 with reltol at 2e-3 as well. The whole fast lane at typical then took 5.2 CPU seconds a simulated bit
  (lane bench, typical, commit 14c135e). The reference deck keeps every part and the first lane's settings.
* Without the replica the RX clock reaches the slicers 1.4 to 5 ns after the pad, several periods, so the clock
  search pairs the n-th rclk edge with the n-th pad edge from a quiet start rather than taking the next edge.
  It runs the victim, the clock pin and clkrx at setting 0, and the clock pin and clkrx alone at settings 0,
  48 and 95, and interpolates the rest (Lane run time).
* The first stand-ins for the other pins' RX clock pins were their charge over the full swing (6.7 fF a slicer,
  12.7 and 13.2 fF a capture stage). Against the same deck with all sixteen slicers and eight capture stages
  (bench lane_real_slicers, typical, PRBS7 phase 0) rclk crossed 12 ps late and both sampling offsets read
  0.022 and 0.024 UI later than the real parts give. A clock pin is mostly gate, which takes little charge
  below its threshold, so a rising edge reaches mid-rail with about 70 percent of the full-swing charge (bench
  pins: 4.75, 9.4 and 9.7 fF up to mid-rail). The fast deck now uses those, since the slicers sample on rising
  edges; its falling clock edges are then a little early, which only moves when the odd latch closes.
* Bench clockpath ran its 62 ns trim sweep at the fine step (at most 5 ps, default tolerances), 27 CPU minutes
  a run, and took six of the eight threads for the first 35 minutes of CI. At the lane's fast settings (at
  most 20 ps, reltol 2e-3) each sweep run took about 8 minutes (bench clockpath at slow, run by hand beside
  the fast corner's lane). Against the fine sweep of the CI run of commit
  b65bb62 (slow, both rail cases) its data-eye centre moved 0.2 and 1.9 ps, but clk and clkb came 5 to 13 ps
  late, most at the low settings, and with the offsets taken from that sweep the bench chose setting 10
  rather than 11 with the TX rails high. The sweep now only chooses: a run at the fine step at its choice
  gives the offsets, the choice is made again on the sweep's edges moved by that run's offset error, and a
  second fine run follows when it moves. At slow this gives settings 6 and 11 as the fine sweep did, and
  offsets within 0.004 UI of it (CI run of commit 8e6a464); the choice moved by one setting in 3 of the 6
  cases of that run.
* The lane's clock-search probes at settings 48 and 95 give only clock edges, yet ran as long as the one at
  setting 0 that gives the eye. They now stop 10 ns after the first launch edge. Cut at that time, the probe
  waveforms of the CI run of commit b65bb62 give the same settings and trim delays at each corner. The probe
  at setting 0 now sends 24 bits rather than 40 and stops 9 ns after its last word's launch edge: cut so, the
  probe waveforms of the CI run of commit 7f7ce11 give the eye width within 0.001 UI, the latency within
  0.4 ps and the same setting at typical and fast. At slow the search then takes setting 10 rather than 47,
  the lower of two passing ranges of the same width (16 settings), one clock period apart.
* CI on commit 7f7ce11 took 2803 s against the 45 minutes asked. The fast corner's lane is the longest path
  (characterisation, clock search, then its two PRBS7 runs), and in its first 20 minutes the load average
  reached 15.6 on the 8 threads, so its timing run and clock search took about twice as long as alone. Bench
  clockpath, which is not on that path, now runs its ngspice at niceness 10, so the lanes keep the threads
  and clockpath fills the gaps.
* The fast settings add abstol 1e-10 A and vntol 10 uV to reltol 2e-3. The PRBS7 deck of the fast corner's
  lane (phase 0, commit f8ce789), cut to 30 ns and run by hand four ways side by side, took 445 CPU seconds
  with reltol alone and 414 with abstol and vntol, with its crossings (far1, near1, cfar, rclk, rclkb and the
  captured decisions) within 1 ps and each supply's charge within 0.01 percent. chgtol 1e-13 took 313 seconds
  but put rclk 10.7 ps late, and trtol 10 took 379 seconds with rclk 3.5 ps late, so neither is used.

Lane on the logic's codes
-------------------------

The lane first runs the logic's training case on the model at its own corner (``bigslope.model.train``, case
``from_reset`` with every slicer at its nominal offset) and takes four codes from it: the segment code, the
trims of the even and odd victim slicers and the ``rx_skew`` setting. Every other even slicer in the deck takes
the even trim and every other odd slicer the odd one, because the training draws no offsets. The Python code
map, the slicer trim search and the geometric clock search no longer choose anything in the lane. The
training reports a trim as a signed size, positive on the pad-side bank, and the lane turns it into the
slicer's six trim bits (trim5 high for the pad-side bank).

The aggressors' serial streams are still timed from the victim serialiser's latency and a kit buffer's delay,
so the TX timing run and the probe of the victim at setting 0 (``clockprobe``) run after the training. The two
PRBS7 decks follow as before.

The parameter set of the training run comes back with the codes, and the lane holds the model to its own
transistors on the same pattern (both PRBS7 phases, both aggressors):

* The model's far end is summed in ``bigslope/model_eye.py`` from the set's step tables as ``rnm_channel``
  sums them. Each line keeps a ring of its transitions. A transition leaves the ring once it is an own span
  older than the newest one, or when the ring holds more than 16, and the line then starts from the code's
  swing or from zero. Both spans are counted from the newest transition. The waveform is summed on the 10 ps
  table grid, which holds the model's level exactly, because every transition lies on a whole UI and the
  tables are linear between samples. A step-by-step ring sum gives the same levels within 1e-9 mV in the tests.
* The eye height and the 20 to 80 percent edges are measured on that waveform by the lane's own functions,
  against the set's vref and the corner's vddq, over the 127 compared bits.
* The model's clock edges follow ``rnm_clockpath`` at the corner's own rail and temperature. The clock
  driver's din rises half a UI into each even bit, ``rx_clk`` follows after the clock pad delay at the code
  plus ``clk_delay0_ps`` and ``clk_step_ps`` times the setting, and the odd slicer's edge comes half a period
  later plus ``clk_spread_ps``. Each offset is the edge less the model's own eye centre, modulo a UI.
* Until bench model characterises at the corner, its training runs on the committed ``model/params.svh`` and
  marks its set as such. The lane then reads the same committed set in full (``bigslope/lane_standin.py``), so
  the model figures below come from the committed set, and the detector count of that set is the detector
  bench's from the run named in the file.

The lane prints these comparisons, each as the model less the transistors or as a percentage of the
transistor figure:

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Comparison
     - Row
   * - ``rnm_eye_error_pct``
     - far-end eye height, lowest of the two runs
     - at most 20 (locked)
   * - ``rnm_edge_error_pct``
     - far-end rise and fall, median of the two runs, the worse of the two
     - at most 20 (locked)
   * - ``rnm_stages_error``
     - detector count that the logic reads from the model, less the transistor count
     - exactly 0
   * - ``rnm_offset_even_error_ui``, ``rnm_offset_odd_error_ui``
     - sampling offset at the lane's setting, worst of the two runs
     - within 0.05 UI
   * - ``rnm_spread_error_ps``
     - ``clk_spread_ps`` less ``even_odd_spread_ps``, the lane's worst pair at the slicer clock pins
     - within 10 ps

Row ``sample_offset`` now reads both slicers at the logic's setting. The slicer decides about 59 ps after its
clock edge at typical and 83 ps at slow, and the logic centres the decision on the eye, so the clock edge is
expected well before the eye centre. No offset is added after the scan.

Results
~~~~~~~

The lane ran at typical and at slow on the logic's codes (``signoff sim signoff/bigslope.toml lane --corner
typical`` and ``--corner slow`` on d2cc67e, 254 bits each). Its training took the committed set from bench model's
stand-in. The transistor figures are from the schematic and the model figures from that committed set:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Typical
     - Slow
   * - Detector stages (model, transistors), segment code
     - 10, 10, 7
     - 7, 7, 9
   * - Trims (even, odd), ``rx_skew`` setting, passing range in the scan
     - 0, 0, 24, 12 to 35
     - 0, 0, 11, 4 to 18
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 254
   * - Far-end eye height, transistors and model (mV)
     - 334.9, 348.0 (3.9 percent)
     - 305.1, 317.2 (4.0 percent)
   * - Far-end rise, transistors and model (ps)
     - 136.4, 140.5 (3.0 percent)
     - 164.3, 167.3 (1.8 percent)
   * - Far-end fall, transistors and model (ps)
     - 126.7, 128.9 (1.7 percent)
     - 142.4, 146.2 (2.7 percent)
   * - Even sampling offset, transistors and model (UI)
     - -0.152, -0.101 (0.051 later)
     - -0.127, -0.158 (0.031 earlier)
   * - Odd sampling offset, transistors and model (UI)
     - -0.175, -0.130 (0.045 later)
     - -0.183, -0.170 (0.013 later)
   * - Even/odd spread, lane's worst pair and model (ps)
     - -15.2, -14.5 (0.7)
     - -31.0, -6.0 (25.0)
   * - Eye width (UI), energy (pJ a bit)
     - 0.905, 0.777
     - 0.862, 0.678
   * - CPU seconds: whole bench, training run, a simulated bit of the PRBS7 decks
     - 2183, 104, 4.51
     - 1709, 97, 3.57

The training run is the Verilator compile and case ``from_reset``, with no characterisation yet.

* The sampling offset row is missed at both corners: -0.152 and -0.175 UI at typical, -0.127 and -0.183 UI at
  slow, against 0.15. The logic centres the model slicer's decision on the model's eye, and the decision lies
  59 ps after the clock edge at typical and 83 ps at slow, so the edge is expected 0.12 to 0.17 UI early, and
  the odd edge earlier still by the even/odd spread.
* At typical the model's clock sits 0.045 to 0.051 UI (23 to 25 ps) later than the transistors' at the same
  setting, so the logic's setting is about one and a half steps early for the transistor lane. Each offset is
  taken against its own eye centre, and the model's eye height and edges agree within 4 percent, so the
  difference lies in the clock path or in the far-end delay that the committed clock figures were placed
  against. The committed clock figures come from bench clockpath's split-rail cases brought to the corner's
  rail, not from the lane's own clock decks.
* At slow the model's even/odd spread is -6.0 ps against the lane's -31.0 ps, as review F2 found for the
  committed set (its slow case has the TX clock pin at the opposite rail).
* A check of the new path with the codes of the CI run of commit 1377f03 (code 7, trims 0, setting 28, phase
  0 only, the lane at typical on d2cc67e) gave that run's figures within 0.3 mV, 0.3 ps and 0.002 UI:
  eye 337.0 mV and 0.907 UI, edges 136.7 and 126.4 ps, offsets -0.021 and -0.043 UI. At that setting the
  model's offsets were +0.037 and +0.008 UI, again 0.051 to 0.058 UI later than the transistors.

Neighbour patterns
~~~~~~~~~~~~~~~~~~

``--neighbours quiet`` holds both aggressors low and ``--neighbours complement`` drives both with the victim's
complement. ``make lane-neighbours`` runs the two at slow for the datasheet's edge table, outside CI (benches
``lane_quiet`` and ``lane_complement`` on d2cc67e, schematic, 254 bits each, logic's setting 11 as in the random
run):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Slow corner
     - Random
     - Quiet
     - Complement
   * - Far-end rise, fall (ps)
     - 164.3, 142.4
     - 164.9, 143.0
     - 206.2, 184.5
   * - Model rise, fall (ps)
     - 167.3, 146.2
     - 167.3, 145.9
     - 196.2, 178.6
   * - Eye height (mV), width (UI)
     - 305.1, 0.862
     - 327.7, 0.940
     - 313.7, 0.948
   * - Sampling offset, even and odd (UI)
     - -0.127, -0.183
     - -0.117, -0.175
     - -0.172, -0.228
   * - PRBS7 errors
     - 0 of 254
     - 0 of 254
     - 0 of 254

With both neighbours switching against the victim the far-end edge slows by about 40 ps, to 206 ps rising,
well past the 170 ps limit of the edge row, which the random pattern meets with 5.7 ps to spare. The model
follows within 5 percent.

TX controller (bsl_tx)
----------------------

* The first cut of the 64-read hold in ``pvt_map`` counted the reads of a new count less one and applied the
  move when the counter reached 63, which is the 65th read. The counter now holds the number of reads in a row,
  the first read setting it to one, and ``tests/test_pvtmap.py`` checks that the 63rd equal read leaves the code
  and the 64th moves it.
* Icarus 13 rejects a loop variable that selects an element of a packed array on the left of a nonblocking
  assignment, and it has no streaming operator. ``tx_gear`` has a generate loop over the pins, and
  ``prbs7_gen`` builds its sixteen bits and its next state from continuous assignments. This also avoids the
  warning that Icarus prints for every constant select in an ``always_comb`` loop.

Real-number models
------------------

The models in ``model/`` carry one direction of the link for the logic bench (``link_model``). Their parameters
are in ``model/params.svh``, which ``python3 -m bigslope.model_params`` writes. Without ``--sets`` it runs the
block benches ``detector``, ``ser8to1``, ``slicer_search``, ``slicer_timing``, ``channel_steps`` and
``clockpath`` by ``signoff sim`` at each corner on the schematics. The committed file is written with ``--sets``
from the runs of bench ``characterise`` (Model characterisation at the corner).

* Detector: the count is floor(500 ps / (t_stage x ``det_scale``)), limited to 16, where 500 ps is the time
  from the launch edge to the strobe. t_stage is 500 ps / (stages + 0.5), with stages the detector bench's own
  count, so the model counts exactly what the transistors count at its corner. start is retimed on a rising
  ``pll_clk`` edge, the line is launched on the next one, and the strobe fires on the first falling edge after
  the launch. The thermometer is held from the strobe plus a hold delay (the bench's ``start_to_held_ns`` less
  the 2.2 ns from start to the strobe in that bench) until start falls, and it returns to zero while start is low.
* Serialiser: ``ld_clk`` rises on the second rising ``pll_clk`` edge after ``ser_rst_n`` and then every fourth,
  100 ps after the edge. A word is taken on ``ld_clk`` falling and bit k leaves at that edge plus the bench's
  ``latency_ps`` plus k x 500 ps. The forwarded clock's din rises a quarter period into each even bit and
  falls a quarter period into each odd bit. ``mux_en`` is taken on falling ``pll_clk`` edges and gates every
  bit boundary after that, so the pads park low after a low clock phase while ``ld_clk`` keeps running.
* Driver: each transition at din is recorded with its time and the code in force. The Thevenin pair (R(code) and
  its 20 to 80 percent pad edge) comes from bench ``channel_steps``, which measures txout's chord resistance
  at half of vddq and its pad edge into the line at every code.
* Channel: the far-end level at a decision instant is the level the line last settled to plus the sum of each
  later own transition times the own step response (rise or fall) at its code, plus each aggressor's
  transitions times the coupled response. Pin p's aggressors are p-1 and p+1. The tables come from bench
  ``channel_steps``: txout at every code that ``pvt_map`` can apply (including the make-before-break unions)
  into ``channel/channel.sp``, the middle line stepping with its neighbours quiet and then an outer line
  stepping, sampled every 10 ps for 4 ns from the din crossing. A transition leaves the sum once every table
  of its kind is within 0.5 mV of its final value, so a decision sums a few transitions rather than 4 ns of them.
  Codes without a table take the nearest one that has it. With ``tx_en`` low the far end sits at vref.
* Slicer: the decision is taken at the clock edge plus ``decision_delay_ps`` on v - vref - offset, and it
  appears after ``clk_to_q_ps`` (both from bench ``slicer_timing``). The offset is the corner's own offset
  (``slicer_search.offset_mv``) plus a seeded unit draw times ``offset_sigma_mv``, plus ``offset_inject_mv[s]``,
  less the trim correction: the measured move of trim[4:0] in ``trim_mv``, lowering the threshold with trim[5]
  high and raising it with trim[5] low (the table is described under Model characterisation at the corner).
  With ``cal[s]`` high the input is vref.
* Capture: ``q_even`` is the even decision taken on the previous rising edge. The odd decision passes a latch
  that is open while ``rx_clk`` is high and then the same flop bank, so ``q_odd`` is one cycle older.
* Clock path: each edge of the clock driver's din reaches the far pad after the clock line's own delay at the
  code (``channel_steps``), and ``rx_clk`` follows after
  d = (d0 - s x ``rx_rail_mv`` + (step + g x ``rx_rail_mv``) x ``rx_skew``) x (1 + k_T x (T - T_corner)) +
  ``clk_offset_ps``, with the falling edge a further spread later. Bench ``clockpath`` gives, for its two
  split-rail cases, the setting chosen and where the even and odd slicer clocks sit in the eye at it. In each
  case the delay at setting 0 is found so that the model's clock sits at the same place in the model's own eye
  at the same setting. The step is ``trim_range_ps`` / 95, and the spread is the odd offset less the even one.
  d0 and the step are the cases' values brought to the corner's own rail, s and g their changes over the change
  of the RX rail between the cases. d0 is known modulo a UI and is placed between 1000 and 1500 ps. The two
  cases can settle on bits a UI apart (in a slow run on the schematic, the bench chose setting 32 with the RX
  rail high and 14 with it at the corner's own level), so the change of delay between them is taken modulo a
  UI as the smallest change that shortens the delay for the higher rail. The committed ``params.svh`` takes these
  figures from the lane's probe and clock decks at the corner's own rails instead (Model characterisation at the
  corner). With no clock pad edges ``rx_clk`` stops.
* Bench ``clockpath`` centres the slicer clock edge in the eye, whereas a slicer decides ``decision_delay_ps``
  after its edge. At the setting that the bench chooses the model's decisions therefore fall that much after the
  eye centre, and the best setting on the model lies decision_delay_ps / step settings lower (59.1 ps over
  17.0 ps, about 3 settings, with the typical parameters of ``model/params.svh``).

Assumptions, not measured, each a value in ``params.svh``:

* ``noise_mv``: 3 mV rms of Gaussian noise at every slicer decision.
* ``jitter_ps``: Gaussian jitter on every ``rx_clk`` edge, 3 mV rms of RX rail noise times the rail sensitivity
  at setting 48 (s - 48 g).
* No bench gives TX figures away from the corner's own temperature, so ``tx_temp_c`` moves nothing (the
  detector does not see temperature). The clock path's temperature coefficient is measured, not assumed
  (``doc/model.rst``).
* Slicer offset sigma 9.6 mV, from a 10-sample mismatch run of ``slicer_search`` at typical (the 20-sample run
  at slow gave 5.9 mV).

The model's error rates are estimates under these assumptions. Notes from building the models:

* Icarus 13 left a driver's input unknown when its port was connected through ``(pin < 8) ? dout[pin] :
  clock_din`` in a generate loop. Each driver now has a net of its own, assigned in a generate branch.
* Icarus 13 rejects a loop variable that indexes both dimensions of a packed ``[7:0][7:0]`` word, and a
  function argument other than an input. The serialiser flattens the word to 64 bits, and the Gaussian draws
  call ``$dist_normal`` on the module's seed directly.
* Verilator reports every delay taken from a parameter function as possibly zero (ZERODLY). None can be zero,
  so the warning is turned off in the four models that schedule such delays.

Model characterisation at the corner
------------------------------------

``bigslope/characterise.py`` makes one parameter set of the real-number models from decks run at the corner
that signoff hands over (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``), in the same run as the bench that uses
it. The lane and bench ``model`` call ``characterise(corner, folder)`` and write the set with
``write_params({index: set}, path, sources)``, so nothing is carried between benches or runs. Bench
``characterise`` does the same on its own, prints the figures and writes ``params.svh`` and ``sets.json`` into
its run folder. ``python3 -m bigslope.model_params --sets CORNER=FILE`` writes ``model/params.svh`` from the
``sets.json`` of such runs.

Each figure comes from the bench modules' own functions at the corner, all on the schematic:

* Detector: the count and thermometer bits of the short run (``detector.count``), and the hold from the same
  waveforms (start rising to the last thermometer move before the capture edge). The segment code is
  ``pvt_map``'s for that thermometer.
* Serialiser: the probe's latency from its launch edge, less the time from the launch edge to the falling
  ``ld_clk`` edge that loads the word. The ``ld_clk`` edges come from a 24 ns deck of the TX clocks and one
  serialiser, which is the probe's own load.
* Slicer trim: bench slicer_search's bisection (majority of three decisions) gives the untrimmed offset and the
  threshold at codes 1, 2, 3, 4, 8, 12, 16, 24 and 31 of each bank, to 0.25 mV. A code that is not measured takes
  the sum of its bits' moves, mapped through the measured codes that combine bits (3, 12, 24 and 31), linearly
  between their bit sums and moves. The probe's slicers take the table's best code for the offset.
* Slicer timing: bench slicer_timing's sliding-clock deck. The decision delay is the later of the two slicers'
  and is printed as ``decision_delay_ps``, and the clock-to-q is the median.
* Step tables: bench channel_steps's deck at the corner's own code and its neighbours among the codes that
  ``pvt_map`` can give, with txout's resistance at each. Other codes take the nearest table.
* Clock path: the lane's probe at setting 0 (both dies at the corner's rails, the lane's clock loads) gives where
  rclk and rclkb sit in the data eye, and the lane's clock decks at settings 0, 48 and 95 give the step a
  setting. The delay at setting 0 is placed so that the model's clock sits in the model's eye where the probe's
  sits in the transistors' eye. The spread is the odd offset less the even one.
* RX rail: two more clock decks with only the RX package rail at the corner's rail less and plus 5 percent,
  each sweeping the trim from setting 0 to 48 in two windows of 8 clock cycles. The delay at setting 0 and the
  delay added by 48 settings, each unwrapped to the value of the corner rail's clock decks, give
  ``rail_ps_per_mv`` and ``step_ps_per_mv``.

``temp=`` gives a set for the same process and rails at another temperature, made fresh in the same run, for a
model case that scans cold and runs hot. The corner's header is copied with a second ``.temp`` line at its end.
A short ngspice deck (a resistor with ``tc1``, run folder not kept) showed that ngspice takes the last
``.temp`` line of a deck, and that ``.options temp`` is ignored when the header holds a ``.temp``, whether it
comes before or after it. Bench ``characterise --temp T`` writes that set at index 3, and every parameter
function of ``params.svh`` takes it as a corner index.

Assumptions that no run at the corner gives, each in ``params.svh``:

========================= ======================= ==========================================================
Figure                    Value                   Recorded run
========================= ======================= ==========================================================
Slicer input noise        3 mV rms                none, the architecture's figure
RX rail noise             3 mV rms                none, turned into jitter by the measured rail slope at
                                                  setting 48
Slicer offset sigma       9.6 mV                  10-sample mismatch run of slicer_search at typical (sixth
                                                  review); the 20-sample run at slow gave 5.9 mV
========================= ======================= ==========================================================

The link model's ``offset_sigma_mv`` knob (default ``SLICER_SIGMA_MV``) scales each slicer's unit draw at the
decision, so a testbench can set it to 0 at time 0 for nominal slicers in any order against the draws, in
Icarus and in Verilator (``tests/cases/model_sigma_tb.sv``).

Results
~~~~~~~

Bench ``characterise`` on the schematic, one run a corner (``signoff sim signoff/bigslope.toml characterise
--corner CORNER`` with the characterisation of 2a02525: the third typical run and the slow and fast runs of the
CPU table below). ``model/params.svh`` held these three sets, written by
``model_params --sets`` from their ``sets.json``; it now holds the sets of characterise on cfcddb3
(``doc/model.rst``).

================================= ========= ========= =========
Figure                            Typical   Slow      Fast
================================= ========= ========= =========
Detector count                    10        7         13
Segment code                      7         9         5
Detector hold (ps)                629.2     658.1     415
Serialiser latency (ps)           1530      1331      1655
Slicer offset (mV)                -1.625    -2.375    -4.125
Trim code 1, larger bank (mV)     8.098     5.707     12.08
Pad-side bank, code 31 (mV)       110.8     44.44     146.5
Reference-side bank, code 31 (mV) 94.89     31.49     136.5
Decision delay (ps)               59.06     82.95     43.11
Clock to q (ps)                   252.8     423.2     211.4
vref (mV)                         200.2     190.2     210.3
Clock delay at setting 0 (ps)     1034      1150      1120
Trim step (ps)                    17.01     27.1      10.6
Even/odd spread (ps)              -11.3     -26.76    -2.778
Rail slope of the delay (ps/mV)   2.416     3.846     1.531
Rail slope of the step (ps/mV)    -0.03088  -0.05451  -0.01789
Jitter (ps rms)                   11.69     19.39     7.168
CPU (s)                           1504      1487      1436
================================= ========= ========= =========

The step tables were taken at codes 6, 7 and 8 at typical, 8, 9 and 11 at slow and 5 and 6 at fast (the own
code and its neighbours among ``pvt_map``'s codes). Against the split-rail clockpath runs behind the previous
``params.svh``, the even/odd spread now follows the lane (-26.8 ps at slow and -2.8 ps at fast, where the lane
gave -28.5 and -3.5 ps in review F2, and the split-rail cases -6.0 and -32.2 ps).

The same function with ``temp=105`` at typical (on f9d995e, run outside signoff on the typical header and
netlist of this branch, 1570 CPU s) gives a fresh set at 105 C: detector count 9 and segment code 8,
serialiser latency 1519.2 ps, decision delay 55.8 ps, trim step 17.32 ps, spread -7.2 ps and rail slope
2.22 ps/mV. The trim step moves 1.9 percent from 25 to 105 C, about 0.024 percent a degree.

The logic bench passed every case on the new ``params.svh`` (``python3 -m bigslope.logic --jobs 2`` on f9d995e,
Verilator, 22 cases, 308 CPU s, failures 0, overrange_flagged 1).

Trim table
~~~~~~~~~~

The first run measured only the bits and full scale of each bank and summed the bits for every other code. A run
with codes 3, 15 and 24 also measured (the second typical run, a trial after aac41c0) showed that the bits do not
add at the top of a bank:

==== ============ ========== ============ ==========
Code Lower, sum   Lower      Raise, sum   Raise
==== ============ ========== ============ ==========
3    13.6         14.1       21.7         22.6
15   67.5         65.6       88.9         74.8
24   93.4         86.6       84.0         71.7
==== ============ ========== ============ ==========

(mV, threshold move from the untrimmed offset.) The raise bank falls 14 mV short of its bits' sum at code 15, so
the table now maps the bit sum through the measured combined codes. From the same run, mapping through codes 3, 24
and 31 alone puts code 15 at 63.2 mV (lower, 2.4 mV short) and 74.0 mV (raise, 0.8 mV short), so code 12 was added
as a fourth knot. With the knots of the final typical run (the third, on 2a02525) the map puts code 15 at 65.2 mV
(lower) and 74.6 mV (raise), within 0.4 mV of the values that the second typical run measured. Note that code 16
moves less than code 15 on both banks (58.2 against 65.6 mV and 44.1 against 74.8 mV), so the table is not
monotonic at the top bit.

At slow the map is not checked. There the raise bank's code 16 moves less than its code 8 (17.6 against
21.4 mV), and codes 12 and 24 have almost the same bit sum (38.7 and 39.0 mV) but move 31.4 and 23.1 mV, so
codes 13 to 15, which map between codes 24 and 31, are probably placed too low. A run at slow with code 15 also
measured is the next check. The measured codes of every run are printed as ``trim_BANK_mv_codeN``.

CPU
~~~

Each run below is bench ``characterise`` or the same function, 2 ngspice processes at a time.

========================== ============ ======= ===================================================
Run                        Corner       CPU (s) Deck set
========================== ============ ======= ===================================================
first typical, aac41c0     typical      1359    first version: six trim codes a bank, the lane's
                                                40 ns timing deck
second typical, trial      typical      1219    cuts on trial, codes 3, 15 and 24 added
third typical, 2a02525     typical      1504    final: nine trim codes a bank, 24 ns timing deck
slow, 2a02525              slow         1487    final
fast, 2a02525              fast         1436    final
========================== ============ ======= ===================================================

At typical the decks took, in wall time on a shared machine (the second typical run): the probe 323 s, the three
step codes 285 s, the slicer trim 245 s, the five clock decks 352 s, the sliding clock 153 s (cut, 311 s in full),
the timing deck 65 s and the detector 38 s.

The aim of 900 CPU s a corner is not met. Cuts tried against the full first run
(typical, on aac41c0):

* ``ld_clk`` edges from a 24 ns deck with one serialiser instead of the lane's 40 ns deck with two: 197 s of the
  deck's wall time down to 65 s. The serialiser latency moved from 1524.9 to 1529.7 ps, because the lane's timing
  deck loads the clock split with one serialiser more than the probe does. Kept.
* The sliding clock started 250 ps before a bit boundary, 64 cycles instead of 115: 311 s down to 153 s. The
  decision delay moved from 59.1 to 62.3 ps (within the 4.5 ps slide), but the clock-to-q moved from 252.8 to
  290.9 ps, because its median over a set that is bimodal by output direction (205 and 308 ps) depends on the
  phases covered. Not kept.
* One decision after the dropped first instead of the majority of three: each run 2.5 instead of 4.5 ns. Codes
  1 to 4 stayed within 0.25 mV, codes 8 to 31 moved 0.6 to 1.4 mV, so the latch carries some memory between
  decisions. Not kept.

RX controller (bsl_rx)
----------------------

The figures below come from runs of the RX testbench ``rtl/tb/bsl_rx_tb.sv`` under Icarus 13 while the RX
logic was built, with the testbench's behavioural frame source and ideal eye (even slicer passing at settings
20 to 52, odd slicer at 18 to 50), not from the models or the schematics.

* The first cut waited four words after each ``rx_skew`` step before counting. A decision reaches the
  checker's output about six words after it is made (the raw word, the word before it for the history, three
  words held for the mask and the output register), so the first words counted at each setting still held
  decisions from the setting before. The passing range came out one setting late at both ends (21 to 50, centre
  36). The scan now waits eight words, and the range is 20 to 50 with centre 35.
* The first checker ran the recurrence b[t] = b[t-7] ^ b[t-6] on the merged stream of a pin. Bit t-7 was
  decided by the other slicer, so with only the even slicer failing (settings 18 and 19) the odd count was as
  large as the even one, about 500 each (commit 9cb30a0). A slicer's own bits, every other bit of the pin, are
  again PRBS7 with the same recurrence, so each slicer is now checked on its own bits. The odd count at those
  settings is 0, and the testbench checks the charge at every scanned setting.
* ``far_ready`` was first decoded at block ends on the aligned words. The block that ALIGN uses ends before
  alignment is complete, so ``far_ready`` was still low when READY was entered and would have followed about one
  frame (8.7 us) later. It is now decoded on the slipped words from the moment every slip is known, and it is
  valid when READY is entered.
* The first cut held a pin at most one word. A pin's block ends in the word set by its own arrival and the
  word phase of the divider, so pins 2 to 31 bits apart can end in three successive words at an unlucky phase.
  With such pins (lags of 2 to 31 bits after a PAUSE) ALIGN never completed and would have run into
  ``lock_timeout``. A pin is now held up to three words, as many as its block ended before the latest pin's,
  and that case delivers its words in order with pins held zero, one and two words.
* A runt as the clock stops can leave the 4-bit Johnson divider on its illegal cycle, which gives three
  ``rx_wclk`` rising edges in eight ``rx_clk`` cycles. With the divider forced onto that cycle during PAUSE, the
  rescan saw errors at every setting. The divider's reset is now asserted by a pclk pulse when the clock
  detector reports the clock stopped, and it is released two ``rx_clk`` falling edges after the clock returns.
* Icarus 13 rejects a loop variable that selects a packed array's element and then a bit or part of it
  (``rx_q[p][0]``, ``window[p][s +: 16]``), so the per-pin logic of ``rx_deser`` sits in generate loops.
  Procedural loops and functions in ``always_comb`` were also slow under Icarus. ``bsl_rx`` alone on random
  decisions took 8.6 s of CPU time for 20 us, and 1.7 s once the popcounts were written out and the rotation
  search became a generate loop of comparators.

Recovery in the RX
~~~~~~~~~~~~~~~~~~

These notes come from the RX testbench under Icarus 13 with its behavioural TX and an ideal eye that now
repeats every 48 settings (even slicer passing at 20 to 52, odd at 18 to 50), not from the models or the
schematics.

* A far retrain leaves READY straight for LOCK. ``scan_run`` and ``rescan`` would then rise on the same
  pclk edge and cross into ``rx_wclk`` through separate two-flop stages, so the scan could take its run
  command one word clock before the rescan flag and run a full scan. ``rescan`` is now high from READY on,
  and it has settled long before either way out of READY starts a scan.
* A retry that follows FAIL(SKEW) at once could read the failed scan's done flag, which falls about two
  pclk cycles and three word clocks after LOCK is left, and fail again without scanning. A retry waits at
  least 16 pclk cycles (``RETRY_FLOOR`` in ``rx_seq``), so a ``retry_time`` below 16 acts as 16.
* The first run of the new checks compared ``retries`` and ``far_stops`` with ``!=`` while the testbench
  never asserted ``hold_rst_n``. Both counts were unknown and the checks passed on X. The testbench now
  holds ``hold_rst_n`` low until its first lane reset and compares the counts with ``!==``.
* We ran the testbench on a copy of the tree with a skew scan that keeps ``rx_skew`` and its lines through a
  lane reset, measures the eye period and sizes the rescan from the last full scan (the skew scan of
  1c673cf). Three things in the testbench broke there. Its step and line checks restarted
  from setting 0 at each lane reset, so they now start from the setting the reset left. Its ``hold_rst_n``
  began low at time 0, which is no edge, so a preset released on ``rx_wclk`` never reset and ``rx_skew``
  stayed unknown. It is now pulsed 1 ns into the first reset. The case that must end in FAIL(LOCK) had a
  ``lock_timeout`` of 25 us, and with the walk down from the kept setting the scan ended 19.4 us after LOCK
  and the RX failed in ALIGN. It now has 40 us. With these changes the testbench passes on both scans, and the
  rescans cover 49 settings instead of 41.
* We ran thirteen single changes to the RX logic against the testbench:
  no drop of ``rx_valid`` on the stop word, a stop word needed on all eight pins, a four-pin majority, one
  cycle more in FAIL, ``rx_lost`` cleared on entering READY, ``far_ready`` kept on a loss, every PAUSE taken
  as planned, no far retrain, FAIL(CAL_RANGE) retried, a retrain after two words, ``rx_lost`` before the first
  READY, ``retries`` not counted and ``retries`` wrapping past 255. A retrain after two words passed at first,
  because every stop run was followed either by frames or by a parked clock. The planned PAUSE case now sends
  three words of zeros and a second stop run before the clock parks, which must not count as a retrain, and on
  commit 4e21a09 all thirteen changes fail the testbench. The rescan flag's crossing is not among them,
  because both flags cross on the same edge in simulation.
* In the testbench run on commit 4e21a09 (23.6 s of CPU time) the stop run
  before the planned PAUSE came after 326 data words and 326 were delivered, with ``rx_valid`` low as the
  clock parked. The far retrain came after 107 words and 107 were delivered, and its rescan covered 41
  settings. FAIL(SKEW) on data without PRBS lasted exactly 300 and 700 pclk cycles for ``retry_time`` 300 and
  700, both retries ran a full scan of 96 settings, and ``retries`` counted 2. Two retries from 254 left
  ``retries`` at 255.
* On commit 17f30d3, with the TX half still as stubs, the logic bench (``python3 -m bigslope.logic --jobs 2``,
  real-number model, Verilator 5.046) printed failures = 0 in all 22
  cases, bits_checked = 5502848, in 204.2 s of CPU time. The stub TX sends no stop run, so in ``sleep_wake``
  and ``one_asleep`` the RX takes each pause as unplanned and raises ``rx_lost``, and 2 and 3 words are still
  lost in flight.

Controller top and logic bench (bsl_ctrl)
-----------------------------------------

These notes come from runs of the logic bench (``rtl/tb/bsl_link_tb.sv``, ``python3 -m bigslope.logic``) on the
real-number model at typical under Icarus 13, while the controller and its bench were built.

* The core model of the bench computed ``tx_data`` in an ``always`` block that waited for its index to change.
  At time 0 nothing changed, so the first word accepted in MISSION was unknown, and the far die delivered
  ``16'hFFFF`` on every pin in its place (case ``start_word``: first word delivered 1, not 0). ``tx_data`` is now a
  continuous assignment.
* ``rx_wclk`` rises on the falling edge of ``rx_clk``. The core first sampled ``rx_data`` on that same edge, which
  is right only by the order of events inside a time step. It now samples on the rising edge half a cycle
  earlier.
* vvp crashed in processes forked with ``join_none`` from an automatic task that read the task's arguments after
  the task had returned, and in a ``case`` statement on a string. The forked processes read static copies, and
  the case dispatch is an ``if`` chain.
* Under Icarus 13, ``$isunknown`` of a concatenation reported a known value as unknown. The bench tests the
  reduction XOR against ``1'bx`` instead.
* We tried Verilator 5.046 (``--binary --timing``) for speed, because it ran the model alone about 100 times
  faster. The forwarded clock never toggled there: ``rnm_serialiser`` schedules its bit slots with
  nonblocking assignments under run-time intra-assignment delays, and ``clock_din`` did not move. The bench stayed
  on Icarus then (the cause and the move to Verilator are under Logic bench CPU time, Verilator). It cost about 8
  CPU seconds a simulated microsecond with both links running on a loaded machine,
  and about 0.5 with both PLLs stopped, so the cases shorten the scan and the minimum training (2 frames)
  through the registers wherever the case does not test those values (``doc/logic.rst`` lists each case's
  settings).
* The TX sends at least ``wake_frames`` frames after every DETECT, reset included, so a bring-up with the default
  of 8 enters MISSION about 70 us after reset, whatever the RX does.

Skew scan limits and lane reset (skew_scan)
-------------------------------------------

``min_width`` (SCAN[14:8]) is in 1/64 UI. The full scan measures the eye period in settings and passes its
widest range when ``range_width / period >= min_width / 64``, compared as products, so no divider is needed.
The period is the mean distance between like edges of successive passing ranges over the whole scan, rising
and falling edges both, held as a span of settings and the number of periods in it. A range gives its edges
only once it closes and only if it is at least 4 settings wide, and a range that starts at the scan's first
setting gives no rising edge. The scan ends in FAIL(SKEW) when no period is measured (fewer than two like
edges of either kind) or when two like edges lie closer than the widest range is wide, which means a split
eye. A rescan uses the span and periods of the last full scan that passed.

The rescan window is centred on the setting that the last scan chose, with a half-width of the last full
scan's passing width, at least 4 settings, clipped to 0 to 95. At fast (range 42) that is 42 settings either
side, against 20 before. The first cut used three quarters of the width, and the two tables below were made
with it. It proved too narrow at slow for a 20 mV step (Recovery cases, below).

``rx_skew`` and ``rx_skew_lines`` are cleared only by ``hold_rst_n`` (``preset_n``), which is released on
``rx_wclk`` through two flops. A lane reset (``rst_n``) leaves them where they are, and the next scan walks
from there one step at a time with eight words between steps, as after any other scan.

Reset value of min_width
~~~~~~~~~~~~~~~~~~~~~~~~

The reset value is 31 (0.48 UI). The scan's passing range is the eye less the slicer's aperture and the
jitter that the scan's words see. In the lane at slow the eye is 0.872 UI wide (clean-clone CI run of
c4b4cb9, schematic) while the model's passing range there is 13 to 14 settings of an 18.5-setting period,
about 0.75 UI, so the range runs about 0.12 UI short of the eye. An eye at the specification's 0.6 UI would
then leave about 0.48 UI of clean sampling positions, and that is the floor. A first choice of 39 (0.61 UI),
the eye limit itself, left one setting of margin at slow and would have rejected eyes that meet the
specification. The figures below are from the logic bench (``python3 -m bigslope.logic``) on the real-number
model (not the schematic) on commit 2d80aec, with a monitor bound into ``skew_scan`` that was not committed.
Typical and the crossed case use the committed ``model/params.svh``. Slow, slow at -40 C and fast use the
sets that bench ``model`` made in the clean-clone CI run of 0dc676a. Case ``from_reset`` scans 64 words a
setting, ``corners`` and ``scan_cold`` 8, and ``rail_step`` 4.

=================== =========== === ====== ===== =========== ====== ================
Set                 Case        Die Period Range Eye (1/64)  Needed Margin
=================== =========== === ====== ===== =========== ====== ================
typical             from_reset  A   29.20  24    52.6        15     9 (21.6/64)
typical             from_reset  B   29.40  24    52.2        15     9 (21.2/64)
slow                from_reset  A   18.50  13    45.0        9      4 (14.0/64)
slow                from_reset  B   18.62  14    48.1        10     4 (17.1/64)
slow, -40 C         scan_cold   A   19.00  14    47.2        10     4 (16.2/64)
slow, -40 C         scan_cold   B   18.75  13    44.4        10     3 (13.4/64)
fast                from_reset  A   47.50  42    56.6        24     18 (25.6/64)
fast                from_reset  B   47.00  41    55.8        23     18 (24.8/64)
fast TX, slow RX    skew_dies   B   18.50  13    45.0        9      4 (14.0/64)
slow TX, fast RX    corners     B   47.00  39    53.1        23     16 (22.1/64)
fast TX, slow RX    corners     A   18.62  14    48.1        10     4 (17.1/64)
=================== =========== === ====== ===== =========== ====== ================

Period and range are in settings, the needed width in whole settings and the margin in settings and in 1/64
UI. The smallest margin is at slow and -40 C, three settings or 13.4/64 UI (105 ps). The ranges were
measured with 39 as the reset value, and no range depends on the threshold as long as it passes, so the
table holds for 31. Every case in the table passed, and so did every other case of bench ``model``
(``overrange``, ``long_run``, ``rail_step``) on the same sets with the same probe. These runs compile the logic
bench on the CI sets and are not runs of bench ``model``.

The conversion holds on the model's own scans. Case ``from_reset`` at slow with ``min_width`` forced from
a copy of the case file (same probe, 2d80aec) passed die A at 44 and
failed it at 45 (13 settings of a 18.50-setting period is 44.97/64), and passed die B at 48 and failed it
at 49 (48.1/64).

Case ``sleep_wake`` (both dies sleep and wake, 4 words a setting, so a quarter rounds up to one word a
rescanned setting) shows the rescan windows on the same sets (same probe, 2d80aec):

========= === ============= ============== ==========
Set       Die Kept range    Rescan window  Rescanned
========= === ============= ============== ==========
typical   A   12 to 37 (26) 5 to 45        12 to 37
typical   B   12 to 37 (26) 5 to 45        12 to 36
slow      A   25 to 39 (15) 20 to 44       25 to 39
slow      B   6 to 20 (15)  1 to 25        7 to 19
fast      A   15 to 57 (43) 3 to 69        16 to 57
fast      B   16 to 57 (42) 5 to 69        15 to 58
========= === ============= ============== ==========

Every rescanned range lies at least 5 settings inside its window. The case's RX rails do not move, so
this shows the window's size and not yet a move of the eye. For the move we ran the same case with the RX
rails stepped in MISSION before the sleep (-20 mV on die B, +20 mV on die A), from a copy of the case file (same
probe, 2d80aec):

========= === ============= ============== ============= ==============
Set       Die Kept range    Rescan window  Rescanned     Centre moved
========= === ============= ============== ============= ==============
typical   A   12 to 37      5 to 45        15 to 41      25 to 28
typical   B   12 to 37      5 to 45        9 to 33       25 to 21
slow      A   25 to 39      20 to 44       28 to 43      32 to 36
slow      B   6 to 20       1 to 25        3 to 17       13 to 10
fast      A   15 to 57      3 to 69        19 to 62      36 to 41
fast      B   16 to 57      5 to 69        12 to 53      37 to 33
========= === ============= ============== ============= ==============

The model's rail slope predicts 2.8 to 2.9 settings for 20 mV at every corner, and the centres moved by 3 to
5, because the range's width changes with the step too. At fast both ends stay at least 7 settings inside the
window. At slow the window's three quarters of a 15-setting range leave about 4 settings beyond each end of
the kept range, and die A's rescanned range ended 1 setting inside the window's top, so a step much beyond
20 mV at slow would cut the range at the window's edge.

Failures met while building it:

* The rescan was first centred on the setting at its start. In the RX testbench's case where the clock is
  lost again during a rescan, the second rescan started wherever the first had stopped, its window cut the
  eye, and the range failed the new width check (FAIL(SKEW) at 96 us, RX testbench on a cut before
  1c673cf that was not committed). The window is now centred on the setting chosen by the last scan that passed.
* The first cut took the period from the first pair of like edges. At slow and -40 C the crossings are 6
  settings wide, and die A read 21 from its first falling pair against 19.0 from every pair of the scan
  (the same probe on 1c673cf), so the needed width rose by a setting. The mean over every
  pair replaced it.
* With the mean over every pair, a lone passing setting inside a crossing (die B at slow and -40 C, setting
  67 between 30 and 3 errors) gave like edges 2 settings apart, and case ``scan_cold`` ended in FAIL(SKEW).
  Ranges narrower than 4 settings now give no edges. An eye of 0.6 UI is 11 settings at slow, the model's
  shortest period, so no eye that can pass is left out.

Reset test
~~~~~~~~~~

The reset test (``python3 -m bigslope.logic --reset``, Icarus) now drives the slicers in calibration, so
CAL passes and the scan walks ``rx_skew``. Once it reaches 8 it pulses ``rst_n`` for 1 us with every clock
running, and it counts every move of ``rx_skew`` or its lines from then until 1 us after release, which
ends before the RX leaves SETTLE. With the setting reset by ``rst_n`` as before, the count was 2 (setting
8 to 0, lines following, with the skew scan before 1c673cf). Now it is 0, and the unknown bits stay at 0 of 383
in all six checks, with every register through LOSS read at three of them (on 36e6e5e).
Row ``reset_skew_hold`` holds the count at 0, and a lane reset that comes at setting 0 fails the test,
because it could not show a held setting.

Model bench
-----------

Bench ``model`` (``python3 -m bigslope.model``) runs both dies' ``bsl_ctrl`` on the real-number models with
parameters made for its own corner in the same run. It characterises the blocks at the corner, writes
``params.svh`` into its run folder, and compiles the logic bench under Verilator with that folder first on the
include path, so the committed ``model/params.svh`` is not read. The corner's own set sits at index 0. At slow
the same process and rails at -40 C and 105 C sit at indices 1 and 2, and a corner that is already at one of
those temperatures reuses its own set there. At fast index 1 holds a set made at the whole slow corner of the
locked table (ss, 1.14 V, 105 C, wcs resistors, capacitors and HBTs, VDDQ 0.38 V). Its header is the bench's
own with the ``.lib`` sections, ``.temp`` and ``.param`` lines rewritten (``bigslope/corners.py``) and is
written beside the set in the run folder. Only three indices are used because ``rnm_steps`` stores the step
tables of three sets.

Two variants are compiled at once. The corner variant has both links at index 0. The cold variant (slow) has
both links at index 1 and a second pair of links at index 2 that sees the same inputs from time 0 (testbench
parameter ``SWAP_CORNER``). The skew variant (fast) has die A on index 0 and die B on index 1, so link AB runs
the fast TX into the slow RX and link BA the reverse. The cases are:

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Case
     - Variant
     - What it checks
   * - ``from_reset``
     - corner
     - Training with every register at its default. Gives ``train_failures``, the scan, the chosen settings
       and the registers of both dies.
   * - ``overrange``
     - corner
     - 250 mV on die B's slicer 5 must end in FAIL(CAL_RANGE), read in STATUS (``overrange_flagged``).
   * - ``long_run``
     - corner
     - 4096 words a way in MISSION after an 8-word scan, every decision checked (``long_bits``,
       ``long_errors``).
   * - ``rail_step``
     - corner
     - The RX rails step by -20 mV (die B) and +20 mV (die A) after training, with the rail slopes of the
       fresh set.
   * - ``scan_cold``
     - cold
     - Both links train on the cold set, and then each receiver and detector is handed over to the hot set
       with the cold trims and ``rx_skew``. 200 words a way must pass after 5 us on the hot set.
   * - ``skew_dies``
     - skew
     - Training from reset as ``from_reset``, with the dies on different sets. Both dies must reach MISSION
       with no word in error. Prints for each direction the chosen ``rx_skew``, its passing range and whether
       it reaches an end of the trim, each slicer's passing settings, and ALIGN's slips.

A lane fails training when its receiver is not READY at the end of ``from_reset`` (all eight pins of that
direction count) or when a word on that pin is wrong after READY. ``case_failures`` counts every case that
fails, and each failing case is named on a ``failed cases`` line.

The error rate is given as an estimate: the 95 percent upper bound on a Poisson rate for the errors seen in
``long_bits`` decisions (3.0 / bits for none), under the assumed slicer noise (``noise_mv``) and clock jitter
(``jitter_ps``) of the set, both printed beside it.

The hand-over to the hot set is made so that the deserialiser sees no runt. Each receiver switches 1 ps after
the later rising edge of its two ``rx_clk`` copies, when both are high and both captures hold the same
decisions. Each detector switches while ``det_start`` is low and both thermometers read the same. With the
same set on both sides (``SWAP_CORNER`` equal to the first pair's index) the case passed with no bit error
(bench model on 8804ba9, model), which shows that the hand-over itself loses nothing.

``train(corner, folder, params=None)`` serves the lane bench. It runs ``from_reset`` with the slicers' random
offset draw at zero (``offset_sigma_mv`` set to 0 by the testbench plusarg ``+nominal_slicers``) and returns pin
0 of link AB: the segment code and detector count of die A's TX from CODE, and the trims of slicers 0 (even) and
1 (odd), ``rx_skew`` and the passing range of die B's RX, read from TRIM0, SKEW and the scan. A trim is
positive when the pad-side bank is selected (threshold lowered). With no draw every pin's slicers carry the same
offset, so pin 0 stands for all. At typical on the committed set it returned code 7, 10 stages, both trims 0 and
``rx_skew`` 24 in 12 to 35, for 98 CPU s, most of it the compile (``train`` at typical on 8804ba9, model).

The bench first ran on the committed ``model/params.svh`` standing in for the characterisation, before
``bigslope.characterise`` was merged. On the committed typical set (``python3 -m bigslope.model --corner
typical`` on 8804ba9, model) it gave ``train_failures`` = 0, ``overrange_flagged`` = 1, ``long_bits`` = 1198336
and ``long_errors`` = 0, both dies chose ``rx_skew`` 24 in 12 to 35 with segment code 7, and the estimate was
2.5e-6 with 3 mV rms of noise and 10.9 ps rms of jitter. The slow set (``--corner slow``) gave the same four
figures, with die A at 66 in 59 to 73 and die B at 11 in 4 to 18, code 9, and the fast set (``--corner fast``)
gave them too, both dies at 33 in 15 to 50, code 5. Signoff refuses such a run, because its command never reads
``$SIGNOFF_NETLIST``.

Results on the schematic's characterisation at typical (``signoff sim signoff/bigslope.toml model --corner
typical``, commit 1a583c7, model):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - train_failures
     - 0
   * - overrange_flagged
     - 1
   * - long_bits
     - 1198336
   * - long_errors
     - 0
   * - error_rate_estimate (3 mV rms noise, 11.7 ps rms jitter)
     - 2.5e-6
   * - rx_skew, dies A and B
     - 54 in 42 to 65, 54 in 42 to 65
   * - segment_code and detector count, dies A and B
     - 7 and 10, 7 and 10
   * - trims, die A, slicers 0 to 15
     - -1 -1 0 1 0 0 -1 -2 -2 -1 0 0 1 0 0 -1
   * - trims, die B, slicers 0 to 15
     - 0 0 0 -1 -1 -1 -1 0 0 1 0 0 -1 -1 -1 -1

The run took 4800.8 CPU s and 56 min of wall time on a machine loaded to about 9. The three
characterisations took 4553.8 CPU s (about 1500 each), the two compiles 99.6 and 110.9 CPU s, and the five
cases 36 CPU s together.

At slow (``signoff sim signoff/bigslope.toml model --corner slow``, commit b5ddc51, model) every row was met and
every case passed: ``train_failures`` = 0, ``overrange_flagged`` = 1, ``long_bits`` = 1198336, ``long_errors`` = 0
and ``case_failures`` = 0. Both dies chose ``rx_skew`` 10 in 4 to 16 with segment code 9 and detector count 7, and
the estimate was 2.5e-6 with 19.4 ps rms of jitter. ``scan_cold`` trained on the -40 C set and ran on the slow
corner's own 105 C set with codes 9 and 9 at both ends. The run took 3442.6 CPU s and 38 min of wall time: two
characterisations 3192.5 CPU s, the compiles 93.9 and 109.7 CPU s, the cases 46 CPU s. Note that the passing range
at slow is 13 settings wide against 24 at typical.

``scan_cold`` failed in the typical run (FAIL(SKEW) on die B after the scan). The sets then sat at indices 3 and 4,
beyond the three sets that ``rnm_steps`` stores, so the channel gave no levels and every setting of the scan
failed (8192 errors at every setting of ``from_reset`` on the cold variant of 1a583c7).
The sets now sit at 0 to 2. The case run again on the same three sets, written at 0 to 2
(case ``scan_cold`` on b5ddc51), passed: trained on the -40 C set with codes 7 and 7, then 200 words
a way without an error on the 105 C set, where the codes moved to 8 and 8.

The slicer offset of the three sets is the same (-1.625 mV at 25, -40 and 105 C), which is worth a look in
the characterisation's temperature handling.

Case ``skew_dies`` runs only at fast. The slow corner already carries the cold set, and one run covers the
pair of process corners both ways. The logic testbench prints neither each slicer's scan errors nor ALIGN's
slips, so ``model/rx_watch.sv`` is bound into ``bsl_rx`` under Verilator and prints both when the run is given
``+watch_rx``. Icarus has no ``bind``, so that build leaves it out. In a mixed pair the model takes the
serialiser, detector, drivers and channel from the TX die's set, and clkrx (delay at setting 0, step, rail
slopes, temperature, even/odd spread and jitter), vref and the slicers from the RX die's set. clkrx's delay at
setting 0 is found against the RX corner's own TX (the probe's sampling offset plus its data pad delay less its
clock pad delay). The TX die's skew between data and clock before the pads, and the TX clock pin's share of
the even/odd spread, therefore come with the RX set, not with the TX die.

The case passed at fast (bench ``model`` at fast, commit e8ab072, model):

.. list-table::
   :header-rows: 1

   * - Direction
     - ``rx_skew``, passing range
     - Even slicers pass
     - Odd slicers pass
     - Trim span
     - ALIGN slips
   * - AB, ff TX into ss RX
     - 14 in 8 to 19
     - 7 to 19 (and 0 to 1, 26 to 38, 44 to 55, 62 to 74, 80 to 93)
     - 8 to 20 (and 0 to 1, 27 to 38, 45 to 57, 63 to 75, 82 to 94)
     - 5.15 UI (27.10 ps a step)
     - 4 on every pin
   * - BA, ss TX into ff RX
     - 36 in 18 to 54
     - 17 to 54 (and 0 to 7, 64 to 95)
     - 18 to 55 (and 0 to 7, 64 to 95)
     - 2.02 UI (10.62 ps a step)
     - 10 on every pin

Neither range reached an end of ``rx_skew``, every slip was even, so ALIGN swapped no even and odd slicers,
and no word delay was needed. At the fast RX die the trim spans 2.02 UI against the 1.79 UI (one UI plus the
0.79 UI eye) that a late clock needs to reach the next eye. The other cases passed too, with code 6 and count
13 on both dies, both dies at 36 in 16 to 56 in ``from_reset``, and 0 errors in 1198336 long-run decisions. The
run took 2984 CPU s and 33 min of wall time. The fast set took 1588 CPU s and the slow set 1189, and the skew
variant's compile added 84 CPU s and its case 12.

Bench ``model`` reruns whole at every corner for each fault on its rows, about 11,000 CPU s a fault with the
cold and hot sets, which is most of what CI has. No fault on the model's rows is in the configuration yet. The
one drafted moves the slicer's wire estimate on ``dpad`` from 0.5 fF to 5 fF, which should lower the untrimmed
threshold beyond what the reference-side bank can raise at slow (32 mV of range in the committed slow set). It
was not run, because the runs above took the whole time and their ngspice slots.

``make margin-scan LANE_SETTING=N`` draws ``doc/margin_scan.png`` from the bench's scan lines at typical, with
the lane's setting N and each die's chosen setting marked, and ``make training-trace`` draws
``doc/training_trace.png`` from the trace of the same run's ``from_reset``. Both plots in ``doc/`` come from
the typical run of commit 1a583c7 above (model), without a lane setting.

Slicer decision delay
---------------------

Bench slicer_timing measures how long after its clock edge the slicer still follows its input. Two slicers sit
on the far end of the channel model, loaded by rxcap, with vref from vrefgen. The near end is driven by a
Thevenin source of 80 ohm with 60 ps edges carrying PRBS7, and the neighbour lines are held low through 80 ohm,
which gives far-end edges of 121 to 126 ps (20 to 80 percent). The clock period is 1004.5 ps, so each clock
edge slides 4.5 ps through the data every cycle, and 115 cycles take both slicers once through the whole bit.

For every clock edge the decision is matched to the stretch of input (on the side it read, with 20 mV of
hysteresis about vref) nearest to the edge. The decision followed the transition that opens that stretch and
missed the one that closes it. The decision delay is the latest followed transition after its edge, over both
slicers, and clock-to-q is the median delay from the clock edge to ``q`` crossing mid-rail. The resolution is
one slide step, and the first missed transition is printed beside the delay, so a grey zone shows as a missed
transition earlier than the delay.

The slicer as it stood (commit 2f46029) gives the figures below (bench slicer_timing at typical, slow, fast
and ss at -40 C, schematic; ss at -40 C is the slow corner with ``--at temp=-40``).


Corner     Decision delay (ps)  First missed (ps)  Clock-to-q (ps)  Clock-to-q max (ps)
=========  ===================  =================  ===============  ===================
typical    101.1                105.6              372              504
slow       148.4                148.7              494              626
fast       70.6                 79.9               263              316
ss, -40 C  152.9                153.5              558              648
=========  ===================  =================  ===============  ===================

The slow figure is about 3.7 times the 40 ps that the sampling-offset budget allows.

The slicer was then changed as follows (commit b9ddecd). Only the falling edge of the internal clock starts
an evaluation, so its inverter is skewed to a 6 um NMOS with a 2 um PMOS. The tail is 10 um and the input
pair 4 um, with the pair's sources on the outer diffusions so that the integrating nodes stay light. The
latch PMOS drops from 3 to 2 um and the latch NMOS grows from 0.6 to 1.2 um. The trim gates are longer,
0.26 um in the pad bank and 0.38 um in the reference bank, with one long always-off gate on ``dpad`` to
balance the area of the two banks.

The new slicer gives the figures below (bench slicer_timing on b9ddecd at the same four points, schematic).
The decision delay drops by 39 to 44 percent at every corner but still misses 40 ps everywhere.

=========  ===================  =================  ===============  ===================
Corner     Decision delay (ps)  First missed (ps)  Clock-to-q (ps)  Clock-to-q max (ps)
=========  ===================  =================  ===============  ===================
typical    59.1                 64.5               253              410
slow       82.9                 93.1               423              491
fast       43.1                 48.3               211              254
ss, -40 C  88.2                 97.8               450              667
=========  ===================  =================  ===============  ===================

Bench slicer_search at slow on b9ddecd gives an untrimmed offset of -2.5 mV, a
first trim step of 5.9 mV, a full scale of 44 mV down and 32 mV up, a clock charge of 15.2 fF and
0.126 pJ a decision. At typical it gives -1.5 mV, 8.0 mV,
111 and 94 mV, 16.2 fF and 0.144 pJ, where the old slicer gave -0.5 mV, 2.55 mV, 66 and 54 mV, 9.2 fF and
0.103 pJ (on 2f46029), so it already missed the 80 mV range. The slicer
therefore costs about 0.04 pJ more a decision at typical. Bench pins at typical on
b9ddecd gives 8.7 fF of clock pin up to mid-rail (14.5 fF over the full swing),
7.6 fF of pad pin and 9.5 fF of vref pin, which the lane now uses for the other pins' slicers. Bench capture
at slow compares 127 bits with no error at both 105 and -40 C, and puts the slicer's clock-to-q at 500 and
519 ps on b9ddecd, against 604 and 621 ps before.

Most of the sizing was explored in a short deck of ten slicers, each seeing a 300 mV step that crosses vref at its
own time after the clock edge, and a second deck of nine slicers at fixed input levels for the trim (schematic,
decks that were not committed, run folder not kept). These decks start every slicer from its operating point and
decide once, so they cannot show a reset that fails to complete. The following attempts failed.

* With the kit's ``inv_2`` driving the tail, the internal clock fell about 28 ps after ``clk`` at typical and
  the tail reached 0.9 V about 50 ps after the edge, so half the decision delay passed before the pair
  carried current. With the skewed inverter (5 um NMOS in that deck) and the wider tail, the internal clock
  falls about 23 ps after ``clk`` at slow and the tail passes 0.9 V about 45 ps after it.
* An equaliser between ``dpad`` and ``dref`` in place of their ground resets saved about 9 ps at slow in the
  exploration deck (85 against 94 ps). In bench slicer_search at slow the latch never reset: the latch PMOS
  held ``oref`` at 0.45 to 0.6 V through the whole low phase from an undischarged ``dref``, and a pad
  alternating by 20 mV read all ones. A 2 um clock-inverter PMOS in place of 0.6 um did not change it. The
  ground resets are back.
* A current trim (binary-weighted PMOS from the tail into the integrating nodes, 0.15 um units at 1 um
  length) gave 61 ps at slow and 93 and 138 mV of range. The enabled devices' inverted channels acted as
  tens of femtofarads on ``dpad`` (it swung to -0.37 V on the clock edge), so they moved the threshold by
  their capacitance, against the sense of their current. Weighting by length (0.27 to 1.08 um) gave only
  31 mV, and current limiters with their gates on ground added about 9 um by 1 um of channel to the tail and
  76 ps. The capacitor trim stays.
* On the faster core the old trim units (0.3 by 0.13 um) gave only 36 and 28 mV at slow, because the tail
  current now charges the integrating nodes faster. Gates of 0.36 and 0.45 um gave 132 and 104 mV, with a
  systematic offset of 10.9 mV from the unequal banks.
* A dummy of 29 unit gates on ``dpad`` to balance the banks' area added its gate overlap as well, and moved
  the untrimmed offset to -39.5 mV at slow (bench slicer_search), which took the whole pad bank to trim.
  One gate of the same area (0.3 by 3.7 um) gives -2.5 mV.

With these attempts the decision delay still missed 40 ps at every corner (83 ps at slow), most of it in the
45 ps from ``clk`` to a conducting tail and in the integration from ground to the latch threshold. The
capacitor trim misses its step everywhere and its range at slow: the first step is 5.9 mV at slow and 8.0 mV
at typical, and full scale moves from 111 and 94 mV at typical to 44 and 32 mV at slow (bench
slicer_search), against at most 3 mV and at least 80 mV each way.

Sampling switch
~~~~~~~~~~~~~~~

The slicer now samples its input at the clock edge instead of integrating it until the latch decides. A
sampling switch sits between each calibration switch and its input-pair gate, on the pad side and on the
vref side alike, and opens when ``clkb`` falls. The gates then hold the sample on 10 fF MIM capacitors while
the latch resolves it, and the switches close again when ``clkb`` rises for the reset. An rppd resistor of
about 3 kohm between ``clkb`` and the switch gates delays the opening by about 15 ps. The calibration switch
stays in front, so that calibration sees the same path. The ports are unchanged. This is attempt 9 below,
commit 822d6d0.

It gives the figures below (bench slicer_timing on 822d6d0, schematic). Ss at -40 C is the slow corner with
``--at temp=-40``. Each run took 255 to 280 CPU seconds.

=========  ===================  =================  ===============  ===================
Corner     Decision delay (ps)  First missed (ps)  Clock-to-q (ps)  Clock-to-q max (ps)
=========  ===================  =================  ===============  ===================
typical    7.7                  10.3               259              433
slow       3.0                  7.5                436              518
fast       7.1                  12.0               218              246
ss, -40 C  18.2                 12.2               465              697
=========  ===================  =================  ===============  ===================

Transitions of PRBS7 come near a clock edge only every 5 to 20 ps of the slide, so each slicer's sample lies
between the latest transition that it followed and the earliest that it missed. At slow these are +1 and
+6 ps for the even slicer, and at ss and -40 C +6 and +10 ps for the even slicer and +16 and +21 ps for the
odd one. The first missed column is the earliest over both slicers.

The sample costs pin load, energy and trim range (schematic, commit 822d6d0, bench slicer_search at
slow and typical and bench pins at typical).
The figures before are those of commit b9ddecd above.

=================================  ============  ============  ===============  ===============
Figure                             Slow before   Slow now      Typical before   Typical now
=================================  ============  ============  ===============  ===============
Untrimmed offset (mV)              -2.5          0.5           -1.5             0.5
First trim step (mV)               5.9           4.1           8.0              8.0
Full scale down (mV)               44            34.4          111              109.4
Full scale up (mV)                 32            16.9          94               95.6
Clock charge (fF)                  15.2          15.1          16.2             16.0
Energy (pJ a decision)             0.126         0.134         0.144            0.154
Pad pin (fF)                                                   7.6              27.7
Vref pin (fF)                                                  9.5              31.6
Clock pin to mid-rail (fF)                                     8.7              8.8
Clock pin, full swing (fF)                                     14.5             14.5
=================================  ============  ============  ===============  ===============

At ss and -40 C the same bench gives an untrimmed offset of -0.5 mV, a first step of 6.1 mV and a full scale
of 50.6 mV down and 46.9 mV up (commit 822d6d0), so the raise side is narrowest at
slow.

Bench capture at slow compares 127 bits with no error at 105 C and at -40 C, and puts the slicer's clock-to-q
at 542 and 579 ps, against 500 and 519 ps before (commit 822d6d0). The even
setup margin is 470 and 432 ps.

We checked the hazards of the sample as follows.

* The switches open when ``smp`` falls below the input plus a threshold. A slower gate edge makes this time
  depend on the slope of the input, so the resistor stays small. With a 4 um resistor the short deck put
  the sample at ss and -40 C 10 ps later for a falling input than for a rising one.
* Charge injection and clock feedthrough land on both gates alike, because the vref side copies every switch
  and capacitor, and near the threshold the two gates sit at the same voltage. The untrimmed offset is
  0.5 mV at slow and at typical.
* The switches stay open for the whole high phase of the clock (500 ps). The slowest decisions, for inputs
  at vref at the sample, reach a clock-to-q of 697 ps at ss and -40 C, against 667 ps before.
* While the switches are closed the gate follows the pad with a time constant of about 25 ps at ss and
  -40 C (short deck), well inside the 500 ps low phase.
* The switches close only when ``clkb`` rises for the reset, about 100 ps after ``clk`` falls at ss (short
  deck), so the charge that the held gates return to the pad and to vref arrives after the other slicer on
  the pad has taken its sample.

Two costs remain open, and a start-up shift of vref grows. The pad pin grows from 7.6 to 27.7 fF and the vref
pin from 9.5 to 31.6 fF at typical, which the lane's stand-in loads must follow.

Bench vrefgen averages vref from 3 to 8 ns after the clock starts under 16 slicers. Its shift grows from 2.26
mV with the unsampled slicer to 10.75 mV at slow and 15.98 mV at typical, while the ripple stays at 4.4 mV at
slow (bench vrefgen at slow and typical on 822d6d0, and at slow on b9ddecd). The same deck run for
100 ns at slow (on 822d6d0 and on b9ddecd, about 400 CPU seconds each) shows that this is charge shared
once when the clock starts, with the reference gates coming back from the first decisions about 0.15 V above
vref. The shift falls to 6.2 mV by 100 ns (1.2 mV before) with a time constant of about 170 ns in both,
towards zero, and the ripple stays at 4.5 to 4.6 mV. We tried to close the switches later, with a
diode-connected 1 um NMOS across a 10 kohm resistor in place of the gate resistor. In the short deck at ss and
-40 C the switches then closed about 110 ps after ``clk`` fell, with the reference gate still 0.14 V above
vref, and the sample moved to +27 ps (rising) and +37 ps (falling), so it was not kept.

The raise range at slow falls from 32 to 16.9 mV. Hold capacitors of 20 fF gave 18.1 mV (bench
slicer_search at slow on 822d6d0 with 20 fF), so the coupling into the held gates is not its main cause. The
reference bank's longer gates were sized to match the pad bank on the unsampled core, and they may need to
grow again for the raise side, which would also coarsen the first step on that side. This was not tried.

The attempts were these (bench slicer_timing, schematic). Only attempts 5 and 9 were committed.

* Attempt 4, a 1 um switch on each input, driven by ``clkb``, with bare gates: -15.2 ps at slow with the
  first miss at -41.8 ps and a clock-to-q of 615 ps (771 ps worst), and at ss and -40 C a decision that
  matched neither side of the input. The held gates followed the tail and the
  integrating nodes up by about 0.45 V, so the pair nearly stopped and the latch had not resolved when the
  clock fell (short deck).
* Attempt 5, the same with 10 fF hold capacitors and 2 um switches (commit 6aa8a10): -14.3 ps at slow and -9.9 ps
  at ss and -40 C, clock-to-q 432 and 457 ps. It met 40 ps but sampled at or just before the clock crossing, and a
  negative delay is of no use to the model's slicer, which decides after its edge. Less hold capacitance with
  wider series switches (6 fF, 3 um) gave -14.0 ps at slow, and a 4 um PMOS in the ``clkb`` inverter gave
  -15.5 ps. Neither moved the sample past the next PRBS7 transition at +1 ps.
* Attempt 6, an inverter of its own from ``clk`` for the switches (0.7 um NMOS, 0.3 by 0.3 um PMOS, so that
  the switches close late): -21.3 ps at slow and 6.8 ps at ss and -40 C, with the odd slicer at -15.9 ps
  there. The small inverter trips low on the 80 to 95 ps clock edge of the
  bench, and earlier when hot, so the sample moved by 28 ps between the two points.
* Attempt 7, two balanced inverters ahead of the ``clkb`` driver: 125.3 ps at slow, because each stage took
  about 50 ps at ss and 105 C, and at ss and -40 C the operating point failed.
* Attempt 8, two inverters after ``clkb`` for the switch gates (0.5 and 2 um, then 3 and 0.5 um), put the
  sample more than 36 ps after the edge in the short deck at ss at both ends of temperature, so it was not
  run in the bench.
* Attempt 9, the rppd resistor between ``clkb`` and the switch gates, is the design described above.

The short deck, a script that was not committed, drives ten slicers from one clock with a 130 ps ramp, close to
the bench's 80 to 95 ps from 20 to 80 percent, and gives each slicer a 120 ps pad edge that crosses vref at its
own time from the edge. There attempt 5 sampled at about -3 ps at ss and 105 C and at +3 (rising) to +7 ps
(falling) at ss and -40 C, and a 4 um gate resistor moved the sample 10 to 15 ps later, so the bench design took
6 um.

Trim range of the sampled slicer at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sampling switches the reference-side bank raises the threshold by only 16.9 mV at slow (32 mV
before), against 34.4 mV for the pad-side bank. Bench model draws every model slicer's offset with the assumed
9.6 mV sigma, so at slow the raise range is 1.8 sigma, and in the clean-clone CI run of commit d6ea828 (model)
die A's calibration ended in FAIL(CAL_RANGE) at 2.9 us in from_reset, overrange, long_run and rail_step. The
scan-cold case, which trains on the ss set at -40 C (raise range 46.9 mV), passed. The lane itself trains on
nominal slicers and is not affected.

* Attempt 1, the reference bank's gates from 0.38 to 0.56 um long and the balancing dummy on ``dpad`` from 3.7 to
  9.3 um: bench slicer_search at slow stopped at its first check, the slicer reading +20 and -20 mV wrongly in
  three of seven cycles (schematic, on 5420e1a with those gates). Not kept. The cause was not traced;
  the dummy's gate, now 2.5 times longer, is the largest change on ``dpad``.

We then left gate capacitance for a trim that acts on current. The attempts below ran in a short script that calls
bench slicer_search's own threshold search at one corner on a variant of the slicer (schematic, before 4e6bf09;
neither the script nor the variants were committed). Each move is the threshold's change from code 0, positive in
the bank's own direction.

* Attempt 2, PMOS devices from ``tail`` into ``dref`` (lower bank) and ``dpad`` (raise bank), their gates on
  active-low enables, binary weights of a 0.15 by 0.5 um unit: at slow the first step was 3.2 mV down and
  3.9 mV up, and full scale 47.2 mV down and 84.9 mV up. With a 1 um unit no code moved the threshold. An
  enabled device at 0 V on its gate drained the tail's charge into ``dref`` through the whole reset, so
  ``dref`` still stood at 0.6 V when the next evaluation began. Not kept.
* Attempt 3, the same devices fed from a node of their own (``ttail``), switched from ``tail`` or from vdd by
  a PMOS on ``clkb``, with and without an NMOS that grounds it in reset: codes 1 and 4 moved the threshold
  alike by 5.4 to 5.8 mV and code 31 by 77 mV, or every code moved it the wrong way. With ``ttail`` from vdd
  and grounded in reset, full scale moved it 82 mV down and 95 mV up from the lower and raise codes, each the
  wrong way. The 31 gates of a bank, 0.15 by 1 um at 0 V, hold about 37 fF of channel on the integrating node,
  and that charge outweighed their current. Not kept.
* Attempt 4, NMOS sinks from ``dpad`` and ``dref`` to ground, gated by the enables: one 0.15 by 0.13 um device
  moved the threshold by 93 mV at slow, and more than 160 mV from ``opad`` and ``oref``. The integrating nodes are
  far too sensitive to a conductance that small parts can reach. Not kept.
* Attempt 5, binary-weighted copies of the input device beside each input transistor, switched from
  ``tail``, with both banks' gates on ``inref``: moves were monotonic, but the untrimmed offset was 42.6 mV at
  slow, because the held reference carried both banks' gates. Not kept.
* Attempt 6, the same with each bank's gates on its own side's held input (``inref`` for the lower bank on
  ``dref``, ``inpad`` for the raise bank on ``dpad``), is the design now in ``circuits/slicer.sp``. Each bit
  is a 0.15 by 0.13 um PMOS switch from ``tail`` in series with as many unit devices. Bit 0 is two units in
  series.

The figures of attempt 6 below (commit 4e6bf09) come from bench slicer_search, bench slicer_timing at ss,
1.14 V and -40 C and the model bench's characterisation at slow, all on the schematic.

======================================  =======  =====  =====  =================
Figure                                  Typical  Slow   Fast   ss, 1.14 V, -40 C
======================================  =======  =====  =====  =================
Untrimmed offset (mV)                   -0.5     1.5    -1.5   -0.5
First trim step, larger side (mV)       4.38     2.62   6.84   1.15
Full scale down (mV)                    85.6     73.1   128.1  71.9
Full scale up (mV)                      84.4     63.1   116.9  53.1
Residual after the bench's search (mV)  1.13     1.63   1.88   1.13
Decision delay, sliding clock (ps)               3.1           18.5
Clock charge (fF)                       16.0     15.1   20.1   15.7
Energy (pJ a decision)                  0.130    0.114  0.151  0.109
======================================  =======  =====  =====  =================

The narrowest side, 53.1 mV up at ss and -40 C, is 5.5 times the assumed 9.6 mV sigma, and full scale varies by
2.4 times over the four points, against 6.5 times for the gate capacitors (16.9 to 109.4 mV). The model bench at
slow then trained every lane: ``train_failures`` 0, ``overrange_flagged`` 1, 1198336 bits with no error in the
long run, and no failed case (bench model at slow on 4e6bf09, model on parameters characterised from the
schematic, 2209 CPU seconds), and so did the model bench at typical and at fast, with decision delays of 8.0 and
7.4 ps (same commit, 891 and 931 CPU seconds). The table characterised at slow is monotonic over the nine codes of
each bank, and so is the same characterisation at typical and at fast (on 4e6bf09), where code 1 moves the
threshold 1.7 and 3.6 mV down and 4.8 and 8.1 mV up.

The first step misses 3 mV at typical and at fast. Near its threshold the slicer alternates its decisions
on a steady input over a band of a few mV, and this was so with the gate capacitors too. We kept bit 0 at
about half a unit, because characterisation fails on a code that moves the threshold the wrong way, and a
smaller step would sit inside that band at fast. A smaller bit 0 was not tried.

Bench pins at typical gives 29.9 fF on the pad pin and 33.8 fF on the vref pin (27.7 and 31.6 fF before), and
the clock pin is unchanged at 8.8 fF to mid-rail and 14.5 fF over the full swing (on 4e6bf09).
The stand-ins ``SLICER_PAD_PIN`` and ``SLICER_VREF_PIN`` in ``bigslope/clockprobe.py`` now carry these
figures.

Bench vrefgen at slow gives a start-up shift of 11.03 mV and a ripple of 4.90 mV, against 10.75 and 4.4 mV
with the gate capacitors (on 4e6bf09). The trim's gates add to the charge that the held
references share with vref once the clock starts.

Bench slicer_timing at ss, 1.14 V and -40 C gives a decision delay of 18.5 ps and a worst clock-to-q of 753 ps
(18.2 and 697 ps before), and at tt, 1.2 V and -40 C 9.3 ps (on 4e6bf09). The
model bench's characterisation gives 3.1 ps at slow, 8.0 ps at typical and 7.4 ps at fast (the bench model
runs on 4e6bf09 above).

Planted circuit fault
~~~~~~~~~~~~~~~~~~~~~

Fault ``slicer_clock_inverter`` narrows the NMOS of the slicer's ``clkb`` inverter from 6 to 0.6 um, so the tail
turns on and the sampling switches open late. On a copy of 4e6bf09 with its patch the model's
characterisation (``characterise.slicer_decisions`` alone, outside signoff) gives a decision delay of 70.2 ps
at slow, and bench slicer_timing at ss, 1.14 V and -40 C gives 56.9 ps, both against 40 ps.

We first planted a sampling gate resistor ten times too long (``xrsmp`` 60 um). It gave 61.0 ps in bench
slicer_timing at ss and -40 C on the gate-capacitor trim of 0fc535b, but on the new trim of 4e6bf09 the
characterisation gave only 29.7, 21.3 and 6.8 ps at slow, typical and fast. Why the new trim shortens the effect
was not traced. With a resistor 100 times too long the measurement found a decision that matched no input, which
is no catch.

RX clock: even and odd edges, and the cold start (clkrx)
--------------------------------------------------------

The even slicer fires on ``clk`` rising and the odd one on ``clkb`` rising. With one trim chain and a split
behind it, ``clkb`` rose on the chain's falling edge, so the chain's rise-fall mismatch put the odd sampling edge
up to 57 ps away from half a period after the even one (clk duty error -114 to +85 ps at the crossings). clkrx
now has one trim chain for each slicer clock. ``p1`` of clkamp feeds the even chain (``t0`` to ``t32``) and
``clk``, ``n1`` feeds the odd chain (``u0`` to ``u32``) and ``clkb``, and each chain drives its clock through its
own NAND and driver. Both sampling edges are then rising edges of identical chains, so the chains' own mismatch
no longer reaches the spread. Every ``rx_skew`` line switches the same units on both chains, so the trim map,
its range and its steps are those of one chain. The split and its keepers are gone. ``clk`` and ``clkb`` are no
longer forced to cross together, which nothing downstream needs: the slicers sample on rising edges, and the
odd capture latch only needs ``clk`` high for its own phase.

We chose the second chain over a duty-correction loop. A loop needs a sense stage and a settle time after every
trim step and every wake from PAUSE, and the lane deck would spend hundreds of ns settling it before the first
bit. The second chain needs nothing of the logic, has no settle time and keeps the one-step trim moves as they
were. It costs 32 inverters, 95 units and a driver.

The remaining spread comes from clkamp. ``n1`` rises sooner after the pad falls than ``p1`` after the pad rises,
most at ss and -40 C, where the far-end clock rises in about 142 ps and falls in 105 ps. The odd chain's input
NMOS is 0.5 um against 0.6 um on the even side, which delays ``clkb`` rising by about 10 ps at ss and -40 C and
about 5 ps at fast.

Figures
~~~~~~~

We measured both designs with bench ``clkrx_static`` (schematic, static runs at settings 0, 48 and 95 driven
through the clock pin and channel at the detector's code), at the locked corners and the crossings of
``benches/crossings.toml``. The single chain is the design and bench of commit 2f46029 with the new measure.
Spread is the worst of the three settings, negative when the odd edge is early, and duty error is ``clk``'s. The
narrowest pulse counts ``clk`` and, for the two chains, ``clkb``. The two chains are the design and bench of
commit 747728e. The figure of row ``clock_even_odd`` is the same worst spread, taken from
bench ``clkrx``'s own static runs, and bench ``clkrx`` itself was not rerun after the change, so its walk (largest
step, 29.5 ps at slow before) and bench ``clkrx_walk`` (narrowest pulse over one-step moves, 347 ps before) have
no new figures. Every trim line loads the same units as before on the even chain, which sets ``clk``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Single chain: spread, duty error (ps)
     - Two chains: spread, duty error (ps)
     - Two chains: range, mean step, narrowest pulse (ps)
   * - typical
     - -3.8, -1.9
     - +10.4, +14.9
     - 1622, 17.1, 491
   * - slow
     - not run (duty -73 in bench clkrx, commit 4b082ea)
     - +2.3, -48.0
     - 2577, 27.1, 476
   * - fast
     - +11.3, +29.9
     - +11.6, +30.6
     - 1017, 10.7, 485
   * - ss cold
     - not run (duty -114 in the run of commit 4b082ea)
     - -14.9, -90.1
     - 2513, 26.5, 455
   * - ff hot, rails low
     - +25.1, +63.4
     - +13.5, +51.4 (settings 0 and 48; the run at 95 hit the bench's time limit)
     - not measured
   * - sf
     - not run (duty +45 in the run of commit 4b082ea)
     - +6.3, +40.9
     - 1600, 16.8, 480
   * - fs
     - not run (duty -41 in the run of commit 4b082ea)
     - not run
     - 
   * - sf, 105 C
     - not run (duty +85 in the run of commit 4b082ea)
     - not run
     - 
   * - fs, 105 C
     - not run (duty -18 in the run of commit 4b082ea)
     - not run
     - 
   * - sf, -40 C
     - not run (duty +25 in the run of commit 4b082ea)
     - -2.2, +20.4
     - 1572, 16.5, 484
   * - fs, -40 C
     - not run (duty -51 in the run of commit 4b082ea)
     - +9.2, -23.4
     - 1609, 16.9, 477
   * - tt, wcs passives
     - not run (duty +3 in the run of commit 4b082ea)
     - not run
     - 
   * - tt, bcs passives
     - not run (duty -3 in the run of commit 4b082ea)
     - not run
     - 
   * - ss, bcs passives
     - not run (duty -49 in the run of commit 4b082ea)
     - +4.6, -34.2
     - 2106, 22.2, 483
   * - ff, wcs passives
     - not run (duty +32 in the run of commit 4b082ea)
     - +10.2, +32.9
     - 1244, 13.1, 484

Energy at typical rises from 2.09 to 3.07 pJ a cycle at setting 48 (supply charge of the same static runs), about
0.06 pJ a bit in the lane's energy row, which counts an eighth of clkrx. The row read 0.68 pJ a bit in the CI run
of commit 8e6a464, so it should land near 0.74 against the 1.5 limit. The lane was not rerun at typical.

Failures met
~~~~~~~~~~~~

* The first cut of the two chains had equal inputs. The spread was -25 to -27 ps at ss, 1.14 V, -40 C (settings
  0, 48 and 95), -9 ps at slow and +6 ps at fast (bench ``clkrx_static``, schematic, and a one-setting copy of
  its deck at fast). clkamp alone gave -28.7 ps at ss and -40 C, measured from ``p1`` to ``n1``. An odd-side
  input NMOS of 0.45 um moved ss and -40 C to -8.3 ps and 0.36 um to +8.8 ps, with fast at +22.5 ps for 0.36 um
  (same copies of the deck, setting 0). 0.5 um puts the two ends about equally inside 20 ps.
* The two chains made the clkrx deck about four times slower than the single chain at ss and -40 C (an 8 ns
  run at the lane's time step: 56 s against 14 s, 43 s of it in the sparse factorisation). The cause was the
  same near-singular matrix as the failed start below, and the shunt brought the run to 11 s.

Cold start (E7)
~~~~~~~~~~~~~~~

At ss, 1.14 V and -40 C the operating point of every deck with clkrx failed. gmin stepping, source stepping and
the transient operating point failed in turn ("timestep too small"), with NaN on every node. At setting 0 the
transient operating point crawled instead. We reproduced it with clkrx alone (tie cells on ``en`` and the trim
lines, the pad at 0 V, setting 48): 3.7 CPU minutes to fail. It is only the solver, and clkrx has one operating
point there:

* with ``en`` tied straight to the supply node the same deck converges in 4 s, and a nodeset on ``en`` gives the
  same node voltages to seven digits,
* clkamp alone and the chains alone (with ``p1`` and ``n1`` from sources) both converge,
* at 105 C gmin stepping fails on the same deck and source stepping recovers.

The nodeset alone is not enough. With the single chain at setting 95 and every line on the tie, the deck still
failed with the nodeset. The kit tie cells hold an inner gate node only through a diode-connected device at
zero current (``net1`` of ``sg13g2_tiehi``, ``net2`` of ``sg13g2_tielo``). At -40 C that conductance is far below
the 1e-12 S that SPICE assumes at every junction, so those rows are nearly singular. In the converged operating
point they moved by 22 and 61 mV when the shunt went from 1e12 to 1e14 ohm, while no clkrx node moved by more than
40 nV. Newton steps through them fail during the homotopies, and the sparse solver's pivoting on them made every
transient slow.

Every deck with clkrx now carries ``.options rshunt=1e12`` (1 pA at the rail on each node) and a nodeset of the
enable at its driven level (``lane.CLKRX_START``, bench ``clkrx``, bench ``clockpath``). The lane's timing run
holds the same tie cells without clkrx and also crawled (13 CPU minutes unfinished against 4 with the shunt), so
it carries the shunt as well. With the shunt every case above converges, and an 8 ns transient of the single
chain gives the same clock edges to 1 fs while its factorisation time drops from 6.9 s to 0.17 s. In the lane at
ss, 1.14 V and -40 C the clock probes at settings 48 and 95 still fail gmin stepping, and source stepping then
finds the operating point.

Lane at the cold slow crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the shunt the lane starts at ss, 1.14 V and -40 C. We ran it once by hand outside CI (``signoff sim
signoff/bigslope.toml lane --corner slow --at temp=-40`` on 747728e, schematic). Beside it are the slow corner's
figures from the CI run of commit 8e6a464, with the single chain.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.14 V, -40 C, two chains
     - slow (105 C), single chain
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 254
   * - rx_skew setting, passing range (settings, UI)
     - 17, 16, 0.79
     - 10, 16, 0.80
   * - Eye height (mV), eye width (UI)
     - 311, 0.88
     - 306, 0.86
   * - Far-end rise / fall (ps)
     - 161 / 118
     - 163 / 142
   * - Sampling offset, even / odd (UI)
     - -0.015 / -0.106
     - +0.017 / -0.090
   * - Energy (pJ a bit)
     - 0.64
     - 0.60
   * - CPU seconds a simulated bit
     - 8.9
     - 4.6

The odd slicer still samples 0.09 UI before the even one there. In the run from PRBS7 phase 0 the odd clock edge
sits 45.7 ps early at the slicer clock pins, while the forwarded clock reaches the far-end pad with a duty error of
-51.9 ps (``clkq`` after the Q-phase split already -29.5 ps, and the far-end edges rise in 161 ps and fall in
118 ps). clkamp passes half of a pad duty error into the spread, so about 26 ps of the 46 come from the TX die and about
20 ps from clkrx, which agrees with bench ``clkrx_static`` (-14.9 ps with a pad duty error of +4.8 ps). The TX
clock pin's duty error is open. The lane was not run at slow (105 C) with the two chains.

Duty loop, built and kept out of the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane's clock deck at ss, 1.14 V, -40 C with probes along the path (setting 0, schematic, 14 ns,
on ce0f4b9) puts the odd slicer clock 46.8 ps early at the slicer pins. The far-end
pad carries a duty error of -51.2 ps, which gives -25.6 ps of spread, and most of it arises in the clock pin's
txout, whose rise is slower than its fall at that corner (-15.6 ps after the pin's ser_mux, -70.2 ps at the
near-end pad). clkamp adds about 32 ps of its own, since the far-end pad rises in about 160 ps and falls in about
120 ps.

A duty loop was then designed in clkrx with its ports kept: a latch set by ``t3`` and reset by ``u3`` (three
stages into each chain), two rhigh dividers with cap_cmim filters, a PMOS-input integrator with a 40 kohm and
200 fF zero, and a series NMOS under the odd input stage driven by the integrator (an equal device held on by
``en`` under the even one). Sensing at ``clk`` and ``clkb`` rang at ss, -40 C, so the loop senses at ``t3`` and
``u3``. With the TX clock pin and the lane's clock loads in bench ``clkrx_static`` (the loop of
6755e30, schematic, read after 70 ns) the odd edge sat +6.5 / +6.9 / +6.2 ps
(typical), +4.3 / +3.2 / +5.6 (slow), +9.4 / +9.4 / +9.3 (fast) and +6.4 / +6.7 / +11.6 ps (ss, 1.14 V, -40 C)
after half a period at settings 0, 48 and 95, and the lane's clock deck gave +5.5 ps at ss cold, setting 0.

The loop starts at either end of its control range and needs 50 to 66 ns to settle. The characterisation's
clock decks stop 10 ns after the first launch, clockpath settles for 6 ns, and the lane's PRBS7 decks compare
bits from about 10 ns on, so every one of them would measure the loop unsettled, and the model's spread and the
lane's sampling offsets would come from a transient that the link never sees after its 2 us settle time. The
loop is therefore not in ``circuits/clkrx.sp``. It needs a settled start in every deck that holds clkrx (its
control node set from a settling run at the corner, or a settle period ahead of the first launch), which is not
built, so the lane's spread at the slicer pins stays open in ``signoff/pending``.

Settled start, second attempt
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

We ran the loop of the first attempt (``circuits/clkrx.sp`` of commit 6755e30, which is the present clkrx with the
loop added) in the lane's own clock deck (``clock_body`` at the lane's fast step, code 9, setting 0, schematic).
Every deck ties ``en`` high from the operating point on, and the
pad stays quiet until the TX clock starts at about 2 ns, so the latch sits in one state and the integrator runs
towards one end of its range before the first edge arrives. Run times are the wall time of the single-threaded
ngspice process on a loaded machine, a little above its CPU time.

.. list-table::
   :header-rows: 1

   * - Run
     - Start of the loop
     - Spread at the slicer pins (ps)
     - Run time (s)
   * - slow, 80 ns from the operating point
     - ``vc`` at 1.07 V, the top of its range
     - -58 at 6 ns, -50 at 14 ns, -21 at 42 ns, -5 at 60 ns, -2.2 from 60 to 80 ns
     - 238
   * - ss, 1.14 V, -40 C, 80 ns from the operating point
     - ``vc`` near 0 V, and ``clkb`` loses or misplaces pulses until 16 ns
     - swings of +68, -50 and +97 between 16 and 32 ns, inside 20 ps from 48 ns, +6.6 from 60 to 80 ns
     - 360
   * - ss, 1.14 V, -40 C, 24 ns from an ``.ic`` of the settled loop
     - ``vc`` and ``vz`` at 0.728 V, ``fq`` at 0.318 V and ``fqb`` at 0.307 V, from the run above
     - ``clkb`` pulses lost or misplaced until 8 ns, -49 to -61 from 10 to 17 ns, -10.5 at 22 ns
     - 122

The ``.ic`` run shows that the loop's state can't be carried into a deck from a settling run. Before the first
clock edge the quiet pad pulled ``fq`` to 0.21 V, ``fqb`` to 0.38 V and ``vc`` down to 0.48 V, and the loop then
needed about 18 ns to come back. A settled start would need every node of the clock path from a run that is
already clocking, or a settle period of 50 to 66 ns ahead of the first launch in every deck with clkrx. At the
lane's step such a period takes about 180 s at slow and 270 s at ss, -40 C in a clock deck (60 ns of the 80 ns
runs above), and more in a PRBS7 deck. The lane's characterisation alone holds clkrx in a probe, three
clock decks and two rail decks, and the lane adds its own probe and two PRBS7 decks, so the lane would grow by
far more than the 10 percent that CI can carry.

A preset applied while ``en`` is low does nothing in these decks, since ``en`` is high from the start. The
settled control voltage lies close at both corners (0.69 V at slow, 0.73 V at ss, -40 C), so a loop that
presets ``vc`` and ``vz`` from a divider while the pad is quiet, and holds its integrator until the filters have
seen a few clock periods, could start near its end point. That needs a clock-activity detector and a faster
final approach than the present 15 to 20 ns, and it is not built. The loop stays out of ``circuits/clkrx.sp``.

Because both dies of the lane sit at the same corner, we also measured how far the present static skew of the
odd input stage (``xnjn``, 0.5 um against 0.6 um on the even side) would have to move to centre the lane's
spread. The table gives the mean spread of the pairs after 10 ns in the same clock deck (20 ns, on
0fc535b with each row's NMOS), at setting 0 and, where given, at setting 95 after the slash.

.. list-table::
   :header-rows: 1

   * - Odd input NMOS
     - ss, 1.14 V, -40 C
     - slow
     - typical
     - fast
   * - 0.5 um (circuit)
     - -46.2
     - -26.6
     - -9.9
     - -5.2
   * - 0.36 um
     - -22.4
     - -4.3
     - +5.8
     - +5.3
   * - 0.33 um
     - -15.4 / -14.0
     - +3.8 / +5.2
     - +9.5 / +11.1
     - +8.5
   * - 0.3 um
     - -7.9
     - +13.6
     - +13.9
     - +12.8

The lane's worst pair reads 3 to 7 ps below the deck's mean (the lane runs below and the CI run of d6ea828,
against the first row). A 0.33 um input brings all four points inside 20 ps, the one at ss, -40 C with about
1 ps to spare after that difference, but it is not taken. It cancels the TX die's duty error,
about half of the spread, with a fixed skew on the RX die, which holds only while both dies share process, rail
and temperature. It also moves bench ``clkrx_static``, whose pin has no Q-phase split and no ser_mux, out of row
``clock_even_odd``: +36.4 ps at slow and +31.9 ps at typical against +2.1 and +10.3 ps with 0.5 um (worst of
settings 0, 48 and 95, on 0fc535b). A fix of the clock pin's rise-fall mismatch
on the TX die would remove the larger part of the spread without that dependence.

With the loop out, the lane on the present circuit (``signoff sim signoff/bigslope.toml lane``, commit 0fc535b,
schematic, two runs of 127 bits) gave these figures. The clock decks' spread is the mean of each deck's pairs
after 10 ns at settings 0, 48 and 95.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - ss, 1.14 V, -40 C
   * - Options
     - ``--corner slow``
     - ``--corner slow --at temp=-40``
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 254
   * - Spread at the slicer pins, worst pair (ps)
     - -33.1
     - -49.7
   * - Spread in the characterisation's clock decks (ps)
     - -26.6, -28.5, -33.3
     - -46.2, -46.1, -50.8
   * - ``rx_skew`` setting (passing range)
     - 13 (7 to 19)
     - 16 (11 to 21)
   * - Sampling offset, even / odd (UI)
     - -0.021 / -0.078
     - -0.036 / -0.128
   * - Eye height (mV), width (UI)
     - 301.5, 0.862
     - 308.1, 0.878
   * - Far-end rise / fall (ps)
     - 168.4 / 145.6
     - 167.6 / 119.6
   * - Slicer decision delay, characterisation (ps)
     - 3.1
     - 18.3
   * - Energy, of it clkrx (pJ a bit)
     - 0.688, 0.133
     - 0.689, 0.135
   * - Bench CPU, of it training (s)
     - 2635, 1308
     - 3914, 2014

At ss, 1.14 V, -40 C the odd offset of -0.128 UI leaves 0.022 UI to the 0.15 UI limit.

Bench clock pin at the slow corner's 11/9 pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row ``clock_even_odd`` failed at slow in the clean-clone CI run of commit 072eb09, at +37.43 ps, while row
``lane_even_odd`` passed at all three corners in the same run. The map had moved the slow corner from 9/9 to
11/9, and the clock pin takes the data pins' pair. Bench ``clkrx_static`` drove its txout from an ideal
50 percent pulse through a kit ``sg13g2_buf_8``, on ideal rails. With the stronger pull-up that pin held the
far-end pad high for longer (duty error +19.7 ps), and the odd slicer clock came late. In the lane the same
driver sits behind the Q-phase split, clkdummy and the pin's ser_mux on the packaged TX rails, and its pad duty
error has the other sign. At 9/9 the bench had read +2.3 ps (Figures, above) against -29.6 ps in the lane (CI
run of bad9b24), so the idealised pin had put the bench about 30 ps away from the lane before the map changed.

``clkrx.clock_pin`` is now the lane's clock pin, built from the lane's own deck functions:
``rails_and_clocks`` (the bench clock ``clk_q`` through its kit buffer, and the TX rails through the package
model), ``pin_clocks`` (the pin's clksplit and clkdummy, which ``tx_clocks`` and the lane's clock deck now take
from the same function) and ``clock_pin_and_channel`` at the detector's pair. The RX side is as it was: quiet
bench rails, vrefgen, the slicer and capture loads on ``clk`` and ``clkb`` and the clock samplers on the pad.

* The data split, its reset synchroniser and the serialisers' pin loads are left out, as in the lane's clock
  deck. Added to the slow deck at setting 0 (commit 7ccf474) they moved the far-end pad's duty error by less
  than 0.01 ps and ``clk``'s by 0.24 ps, and that deck took 94.8 CPU s against 86.5 s (one run each, run alone
  in ngspice).
* The lane's data clock and reset sources run from the ideal bench rail and drive nothing here, so they are
  left out too. The data clock's breakpoints had added 5 percent to the time points of a static deck (2673
  against 2541 at typical, setting 48).
* The pad now first crosses vref at 2.2 ns at slow rather than 0.65 ns, since ``clk_q`` starts at 1.25 ns. The
  static runs keep their 12 ns, their 4 ns settle and their 5 ps maxstep. From 4 ns on, the pad's duty error
  moves by about 1 ps from cycle to cycle with the package's ringing (-31.8 to -33.9 ps at slow).
* The pin serves benches ``clkrx``, ``clkrx_walk`` and ``clkrx_noise`` as well, and these three were not run
  again. Their walks count edges from 2 ns and make their first change at 5 and 8 ns, which now leaves the
  slow corner about 1.5 ns less of clock before the first change.

Bench ``clkrx_static`` before (commit 9c9ebc0) and after (commit 7fa0bf1), schematic, ``signoff sim
signoff/bigslope.toml clkrx_static --corner CORNER --schematic``. Spread is the odd edge less half a period
after the even one at settings 0, 48 and 95, and the row takes the worst. Duty errors are high time less low
time, ``clk``'s the worst of the three settings, the pad's at the vref crossing. The before runs gave the CI
figures of 072eb09 at slow and fast.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Spread at 0, 48, 95 (ps), before / after
     - Far-end pad duty error (ps), before / after
     - ``clk`` duty error, worst (ps), before / after
   * - slow, 11/9
     - +30.8, +31.6, +37.4 / +1.1, +1.2, +2.4
     - +19.7 / -32.9
     - +18.5 / -75.4
   * - typical, 7/7
     - +16.6, +16.8, +16.9 / -1.7, -1.4, -1.3
     - +15.4 / -21.6
     - +21.7 / -18.4
   * - fast, 6/6
     - +15.4, +15.6, +15.7 / +3.4, +3.7, +3.8
     - +6.9 / -18.0
     - +39.5 / +15.5

Row ``clock_even_odd`` now reads +2.44, -1.70 and +3.78 ps at slow, typical and fast, against its 20 ps
window. The delays at the three settings moved by less than 10 ps at every corner.

At slow we followed the duty error along the path, in the bench's deck at setting 0 with the path's nodes
written (the deck of the slow run above, run alone in ngspice, edges from 4 ns). Logic nodes cross at half of
VDD, the pads at vref.

.. list-table::
   :header-rows: 1

   * - Node
     - Duty error (ps)
   * - ``clk_q``, the lane's bench clock after its kit ``sg13g2_buf_4``
     - -25.3
   * - ``clkq`` after the pin's clksplit
     - -31.0
   * - ``cdout`` after the pin's ser_mux
     - -13.9
   * - near-end pad ``cnear``
     - -32.9
   * - far-end pad
     - -33.2
   * - ``clk`` / ``clkb`` at the slicer clock pins
     - -49.6 / -24.1

The ideal pin's deck (the before run at slow, setting 0, written and read the same way) gave +17.2 ps after
its ``sg13g2_buf_8`` on the quiet rail, +19.5 ps at the near-end pad and +19.7 ps at the far end. txout therefore adds about +2 ps from that buffer on quiet rails and about -19 ps
from the ser_mux on the packaged rails, and most of the pad's -33 ps arrives with ``clk_q`` itself. The lane
carries the same kit buffer on its bench clock, so the bench and the lane now see the same input. The pad's
duty error at slow therefore also depends on the duty cycle of the clock that reaches ``clk_q``, which both
benches take from that buffer.

The static decks take about a quarter more CPU, since clkdummy alone adds 134 devices. Run side by side on one
load, the deck at setting 48 took 63.4 CPU s before and 80.9 s after at slow, and 57.8 and 73.4 s at typical
(ngspice's ``rusage``: 2553 and 2541 time points, matrix load 54.5 and 68.8 s at slow). The whole bench took
267, 204 and 211 CPU s before and 268, 276 and 298 s after at slow, typical and fast. These are single runs on
a machine shared with other runs, which moves a bench's CPU by a third or more, so we expect about 50 CPU s
more a corner from the deck counts.

Clock path bench CPU (clockpath)
--------------------------------

Bench clockpath runs, for each split-rail case, one 62 ns trim sweep at the lane's fast settings and one or two
10 ns runs at the fine step. At typical it took 1637 CPU seconds (``signoff sim signoff/bigslope.toml clockpath
--corner typical``, schematic, commit 9e7c49b, load average 5 to 9 on the 8 cores). CPU a ngspice run, read from
``/proc`` while it ran:

.. list-table::
   :header-rows: 1

   * - Run
     - TX low
     - TX high
   * - sweep
     - 502
     - 577
   * - fine run at the sweep's choice (setting)
     - 141 (38)
     - 174 (17)
   * - second fine run (setting)
     - 135 (39)
     - none

The detector run that gives the segment code took about 98 seconds of the rest. Almost all of a run goes into
loading the matrix, since every PSP device is evaluated at every Newton iteration: in a fine run the load took
94 of 105 seconds of transient time. The fine run's step is held by its 5 ps maxstep at every point (2297 points
in 10 ns, none rejected), so its tolerances made no difference. The sweep deck held 1459 PSP instances, of which
clkrx has 371. Far1's two slicers had 196, the quiet neighbours' two drivers 172, the two branch flops 68 and the
trim-line buffers 100, and none of these is part of the clock path.

Each cut was checked on the fine deck at typical with the TX rails high (1.26 / 1.14 V) at setting 17, against
the fine run of the run above (schematic, copies of the fine deck of 9e7c49b with the cut). Edges are
the rising crossings of ``rclk`` and ``rclkb`` at mid-rail, and the crossings of far1 and ``cfar`` at vref.

* The KLU solver gives the same edges within 0.03 ps. It cut the factor time from 11.2 to 4.5 s and the solve
  time from 2.7 to 1.4 s of a run of about 130 s.
* The fast tolerances (reltol 2e-3, abstol 1e-10 A, vntol 10 uV) leave the fine run's 2297 points as they are and
  take 6804 iterations against 7131, with the edges within 0.05 ps.
* A 7 ps maxstep in the fine run takes 1748 points against 2297 and moves ``rclk`` and ``rclkb`` by +1.0 ps. A
  10 ps maxstep took 1570 points and moved them by +2.1 ps, so it was not used.
* Far1's even and odd slicers stand in by their pin charge in bench pins, as the lane's other slicers do (8.7 fF
  of clock pin up to mid-rail, 7.6 fF of pad pin, 9.5 fF of vref pin). ``rclk`` moved by -0.6 ps, ``rclkb`` by
  -0.04 ps and far1 by -0.35 ps.
* The quiet neighbours' drivers stand in by the pull-down resistance and pad capacitance of one txout held low
  at the corner's code and the case's TX rail, from its pad admittance at 1 GHz (69 and 59 ohm, 53 fF at
  typical). The branch flops stand in by the kit flop's clock-pin charge up to mid-rail at the case's RX rail
  (2.6 fF at typical). Both are measured in the bench at every run, in about 4 CPU seconds a case. Against the
  same deck with the real drivers and flops, run side by side, ``rclk`` and ``rclkb`` moved by -0.13 and -0.10 ps,
  far1 and ``cfar`` by less than 0.01 ps, and the run took 79 CPU seconds against 107.
* Trim lines that move together in the sweep share one PWL and kit buffer, so the sweep has 6 buffers rather
  than 25. The lines settle long before the window's last edges are read.

With these cuts the sweep deck holds 943 PSP instances (1459 before) and the fine deck 919 (1359 before).

We also tried clock sources without breakpoints (tanh edges of the same 10 to 90 percent time), since ngspice
cuts its step at each of a pulse source's four corners a period. The fine deck took 9 percent fewer points
with its edges within 0.6 ps, but in the whole bench at typical (a trial, not committed) the
sweep took longer steps without the breakpoints. Its clock came 3 to 4 ps later against the fine run, its odd
offset moved by 5.9 ps and its choice with the TX rails high went from 17 to 16, which needed a second fine
run. The pulse sources stay.

The whole bench before and after, each ``signoff sim signoff/bigslope.toml clockpath --corner CORNER`` on the
schematic (user and system CPU of the command, before on 9e7c49b and after on bf384e6):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (CPU s)
     - After (CPU s)
     - After, a run (CPU s)
   * - typical
     - 1637
     - 1113
     - sweeps 326 and 392, fine runs 85, 84 and 82, detector 124
   * - slow
     - not measured
     - 992
     - sweeps 306 and 321, fine runs 75, 73 and 77, detector 121
   * - fast
     - 2293
     - 1075
     - sweeps 375 and 402, fine runs 83 and 83, detector 117 (before: sweeps 722 and 703, fine runs 196, 196,
       168 and 180, detector 115)

The machine was shared with other runs, at a load average of 9 to 10 during the typical run after the cuts and up
to 23 during the fast one, against 5 to 9 during the typical run before. The detector run, which did not change,
took 124 CPU seconds in the typical run after the cuts against about 98 in the one before, so the figures after
the cuts carry about a quarter more contention than the one before. The bench still costs about 1000 CPU seconds a
corner. The detector run alone is 100 to 125 seconds of it, and it belongs to the detector bench as well.

Every figure that the bench prints at typical is within 0.0035 UI (1.7 ps) of the run before the cuts, with the
same settings, passing ranges and number of fine runs. At slow every figure is within 0.0036 UI of the clean-clone
CI run of commit 328d164 (bench clockpath at slow), with settings 32 and 14
again. At fast, against the bench before the cuts run the same way (commit 9e7c49b, load average up to 22), the
worst offset of the row moved from -0.054 to -0.050 UI and both rail cases still meet it, but not every figure
stayed within 0.01 UI:

* With the TX rails low the setting is 35 in both, with the offsets within 0.0044 UI. The sweep chose 35 rather
  than 34, so it printed offsets 0.022 UI later and needed no second fine run, and its passing range lost one
  setting (39 rather than 40, 0.795 rather than 0.816 UI). Its clock at setting 0 came 4.0 ps later.
* With the TX rails high the setting is 50 rather than 51, so the printed offsets are -0.014 and -0.019 UI
  rather than +0.012 and +0.005 UI, one trim step away. The passing range gained one setting at its lower end
  (33 to 68 rather than 34 to 68) when the eye came out 0.6 ps wider, and the middle of the range moved down. On
  this sweep every bias from -7 to -10 ps gives 50, so the step bias does not decide it.

A range end moves by a setting wherever a clock edge sits nearer the eye's half width than the few tenths of a
picosecond that a stand-in or a step setting moves it, so the sweep's choice can differ by one setting from run
to run of a changed deck. The row is met at every corner either way.

A few things were left. The data split's clkdummy (134 PSP instances) is a load copy that sets the data launch,
and a stand-in for it would need its own comparison. The sweep holds every setting for 8 cycles, which only the
highest settings at slow need, but shorter windows also shorten the data that the eye is taken from. Cutting the
eye of the typical run before the cuts at 46 ns rather than 62 ns moved its centre by up to 1.8 ps and one end of
a passing range by one setting, so the windows stay as they are.

Two targets are missed and stay open. The decision delay is 83 ps at slow against 40 ps, so a further
halving is needed, most of it in the 45 ps from ``clk`` to a conducting tail and in the integration from
ground to the latch threshold. The capacitor trim misses its step everywhere and its range at slow: the first
step is 5.9 mV at slow and 8.0 mV at typical, and full scale moves from 111 and 94 mV at typical to 44 and
32 mV at slow (bench slicer_search), against at most 3 mV and at least 80 mV each way. A trim whose effect
tracks the corners, and smaller first steps, need a new scheme.

Block bench CPU (detector code, clkrx_static, slicer_timing, capture, txout_own)
--------------------------------------------------------------------------------

Every bench that needs the segment code ran the whole detector deck (22 ns, two measurements), and
``clkrx_static``, ``slicer_timing`` and ``capture`` each run a few long decks at every corner. We tried the cuts
below one at a time against the bench as it was (commit 3bc40e9), on the schematic, and kept them in commit
370a56b. A bench's CPU is the user and system time of its ``signoff sim`` command, and the machine
was shared with other runs at a load average of 4 to 7, which moved the CPU of one deck by a third or more
between runs. Where a change is small, we compare ngspice's own counts instead (``rusage all``: iterations,
accepted time points, and the load, factor and solve times of one run).

Detector code
~~~~~~~~~~~~~

The segment code needs only the first count, which is read 20 ps before the third ``tx_clk`` edge at 9.1 ns.
``detector.count`` runs the same deck, with the same circuit and stimulus, stopped at 9.4 ns and writing only
``start``, ``tx_clk`` and the 16 thermometer levels. It takes 2021 time points against 4727. Bench
``detector`` keeps its full run and every figure. ``clkrx`` (and so ``clkrx_static``, ``clkrx_walk`` and
``clkrx_noise``), ``clockpath``, ``txout`` (and ``txout_own``) and ``lane`` now call ``detector.count``, and
bench ``detector`` and the short run read the count through the same function.

We ran the full and then the short run in one scratch bench at each corner (schematic, a script that was not
committed):

.. list-table::
   :header-rows: 1

   * - Corner
     - Stages, full / short
     - Largest level difference (mV)
     - CPU s, full / short
   * - typical
     - 10 / 10
     - 0
     - 60.1 / 23.1
   * - fast
     - 13 / 13
     - 0
     - 48.3 / 30.4
   * - slow
     - 7 / 7
     - 0
     - 75.6 / 33.0
   * - slow, -40 C
     - 7 / 7
     - 0
     - 82.6 / 33.9

The levels agree to the last digit, because up to its stop the short run takes the same time points as the
full one. The CPU of one run moved with the load (41.5 and 45.0 s for the full run in an earlier
comparison at typical and fast), and the short run saves 18 to 49 CPU seconds wherever the code is needed.

KLU in the short run took the same 5616 transient iterations, halved the factor and solve time (0.83 against
1.65 s of a 25 s run) and left every level within 1 nV. It was not kept:
the gain is about 3 percent, and KLU failed the capture deck's operating point at -40 C (below), while the
short run serves every corner and crossing.

On commit 370a56b, bench ``detector`` at typical printed the same figures as before (``signoff sim
signoff/bigslope.toml detector --corner typical``, stages 10 and 10, 2.829 ns start to held, 1.932 pJ), and
clockpath's code step alone gave stages 10, 13 and 7 and codes 7, 5 and 9 at typical, fast and slow. Bench
``clockpath`` itself was not run again.

clkrx_static
~~~~~~~~~~~~

The bench runs three static decks of 12 ns, at settings 0, 48 and 95, with 32 chain probes written. At 2 ps a
deck took 6152 time points and about 62 s, of which 54 s was the load of the PSP devices, 3.4 s the
factorisation and 1.0 s the solve (setting 48 at typical). Changes tried:

* KLU left every figure within 0.0002 ps at typical and fast and took the same 18353
  transient iterations. It cut the factor and solve time from 4.4 to 2.7 s, but its operating point took 1877
  iterations against 597 (gmin stepping), which costs more than it saves. Not kept.
* A save list of the written vectors and the supply current (``.save``) cut the deck's memory from 186 to
  62 MB and left the waveforms as they were. Its CPU gain is within the noise. Kept, since up to 8 decks share
  the machine's memory in CI.
* A 5 ps maxstep (the step stays 2 ps) takes 2553 time points against 6152 and 7898 transient iterations
  against 18353, and the deck took 28 s against 62 s. The clock edges come later by 0.4 to 1.8 ps, most at
  setting 0, and the row's figure (``even_odd_spread_ps``) moves by 0.03 ps. Kept.
* A 10 ps maxstep took 94 CPU s for the bench against 110 s at 5 ps, and moved the spread by -0.29 ps and the
  delay at setting 0 by +5.2 ps at typical. Not kept.
* The fast tolerances of the lane (reltol 2e-3, abstol 1e-10 A, vntol 10 uV) on top of the 5 ps maxstep kept the
  2553 time points and took 7737 transient iterations against 7898 at setting 48, typical. Every figure stayed
  within 0.04 ps at typical and fast, against the runs with the save list and the 5 ps maxstep. The 2 percent was
  not worth a second set of tolerances, so they were not kept.

The bench before and with the save list and the 5 ps maxstep:

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - typical
     - fast
     - slow
   * - even_odd_spread_ps
     - 10.357 / 10.322
     - 11.610 / 11.640
     - 2.079 / 2.051
   * - delay_0_ps
     - 1548.2 / 1549.4
     - 1129.0 / 1130.8
     - 2176.3 / 2177.2
   * - delay_48_ps
     - 2355.8 / 2356.5
     - 1634.4 / 1635.5
     - 3461.0 / 3461.5
   * - delay_95_ps
     - 3170.6 / 3171.1
     - 2145.7 / 2146.5
     - 4753.5 / 4753.9
   * - duty_error_worst_ps
     - 11.51 / 11.46
     - 30.74 / 30.75
     - -63.59 / -63.68
   * - skew_worst_ps
     - 6.16 / 6.14
     - 7.42 / 7.43
     - 33.87 / 33.89
   * - narrowest_pulse_ps
     - 488.78 / 488.83
     - 484.54 / 484.53
     - 468.17 / 468.13
   * - bench CPU s
     - 261 / 147
     - 226 / 152
     - 205 / 161

Both columns ran with the short detector run, and with ``WORKERS`` at 1 in the run copy, so one deck ran at a
time. The bench CPU carries the load noise (the run with only KLU and the save list took 200 s at typical),
so the deck's own count, 62 against 28 s, is the better measure of the cut.

At ss and -40 C, with both benches run side by side on the same load (the bench before the cuts
and commit 370a56b, both with ``WORKERS`` at 1), the spread moved from -15.209 to -15.243 ps,
the delays by +0.3 to +0.6 ps, the worst duty error from -102.06 to -102.18 ps and the narrowest pulse from
448.96 to 448.90 ps, and the bench took 150 CPU s against 271. On commit 370a56b as it stands (two workers), the
bench at typical (``signoff sim signoff/bigslope.toml clkrx_static --corner typical``) took 128 CPU s and
96 s of wall time with the figures of the typical run with the save list and the 5 ps maxstep above.

Fewer chain probes were not tried. The edges are followed node by node through the chain, so probing fewer
nodes would change the measurement, and with the save list the probes cost little.

slicer_timing
~~~~~~~~~~~~~

The bench's one deck (125 ns at a 5 ps maxstep) takes 27602 time points at typical, and 88 percent of its run goes
into loading the devices (211 of 241 s). With KLU every figure stayed within 0.0001 ps at slow and typical, with
the same time points: decision delay 82.95 and 59.06 ps, first missed 93.08 and 64.52 ps, clock-to-q 423.2 and
252.8 ps. The factor and solve time fell from 17.8 to 11.6 s, but the operating point took 1255 iterations against
254, so the net gain is about 4 s of 240. The bench CPU varied more than that from run to run (177 and 198 s at
typical, 226 and 158 s at slow). KLU was not kept, because it saves under 2 percent and its operating point is
untried at fast. The lane's fast tolerances took 82136 transient iterations against 84601 and 27433 time points
against 27602 at typical, about 3 percent less. They moved the decision delay by -0.08 ps at typical and +0.007 ps
at slow, and clock-to-q by up to 0.3 ps at slow, and were not kept either. The slide step, the cycles and the 5 ps
maxstep set what the row measures, so they stay, and this bench has no cut.

capture
~~~~~~~

The bench at slow, -40 and 105 C, as it was, took 235 CPU s, its two capture decks 111 and 107 s of
analysis with 9407 and 8981 time points. With KLU the clock run at -40 C failed its operating
point ("Transient op failed, timestep too small"), and the capture deck at 105 C ran for more than 7.5 CPU
minutes before we stopped it. KLU was not kept, and nothing else was tried on this bench.

txout_own
~~~~~~~~~

Besides the shorter detector run, we tried KLU in the edge sweep at both crossings of its rows. The figures
stayed the same to 0.00001 ps (rise 143.618 and fall 105.841 ps at ss and -40 C, 123.108 and 131.763 ps at
ff, 105 C and rails low), with the same 11496 and 11327 transient iterations. At ss and -40 C it cut the factor
and solve time from 5.3 to 1.8 s of a 53 s run. At ff and 105 C
its operating point took 1253 iterations against 175, more than the
factor and solve time that it saves. It was not kept.

CI CPU
------

The clean-clone CI run of bad9b24 took 40,550 CPU s and 5499 s, more than three times the run of de6688b.
In that run every lane and bench model characterised its corner again. The lane's characterisation and training
grew from 707 to 894 CPU s to 2317 to 2808 CPU s. In ``signoff sim signoff/bigslope.toml characterise --corner typical`` on a309f78 the clock sampler's own trim bisection took about 240 s of wall time on two
workers beside the slicer's 280 s, and the clock decks, which now carry nine slicer and capture loads on each
phase and the samplers' pad pins, about 460 s. The lane's PRBS7 deck
grew from 2.1 to 3.0 to 5.2 to 7.7 CPU s a simulated bit with the clock samplers and their loads, and bench
clockdrift adds 1109 to 1682 CPU s a corner. One characterisation shared by the lane and bench model at each
corner would save about a third of the run.

The lane's training and bench model now share it. Both call ``bigslope.store.characterised``, which keeps each
set under ``build/characterised/KEY``, outside the folders that signoff empties. KEY is a sha256 over the header
and netlist, ``$HOME/.spiceinit``, the kit files that these name, the package source, the circuits and the
arguments (temperature, trim codes and workers, which group the step tables' codes into decks). The first bench
makes the set while it holds an ``flock`` on the key, and a second bench at the same key waits on the lock and
reads the result. A marker, written last by rename and holding the result's sha256, makes an entry usable, so
a run that fails or is killed leaves none and the next caller characterises again, as it does for an entry
whose result does not match its marker. The entry holds its own copies of the header and netlist, so its decks
stay readable, and each bench's ``characterise`` folder gets ``store.txt`` naming the entry. The bench log
and the ``Run`` lines of the bench's ``params.svh`` say whether the set was made or read, and ``cpu_characterise``, ``time set`` and ``training_cpu_s`` count only
the bench's own CPU time, so they are near zero for a set that was read. ``make clean`` empties the store.

We started two processes 3 s apart through ``tests/shared_characterise.py`` at typical on commit d719ac3
(schematic, 2 workers, the lane's and bench model's header and netlist from the CI tree of 072eb09 with the
txout cell of d719ac3). The first characterised in 1464 s of wall time and 2563 CPU s. The second waited
1461 s on the lock, read the set and used 1.0 CPU s, with the same ``clk_delay0_ps`` of 1544.6 ps. The
clean-clone CI run of 7a9f09e, the first with the store, took 4976 s and 36,139 CPU s against 6683 s and
50,354 CPU s for 072eb09. The lane read its set at every corner (training 201 to 226 CPU s against 2317 to
2808 before), and bench model made it (2427 to 2535 CPU s, 5191 at slow with the cold set).

Signoff titles each bench's netlist with the bench's name (``* The cells of bench lane``), so the lane's and bench
model's ``cells.spice`` differ in their first line (CI trees of 072eb09 and 8be2d5d, where the rest and the
headers are the same). A
key over the whole text would never have matched. Whole-line comments are left out of the key, since ngspice
ignores them.

At slow, bench model waited for the lane's set and only then made its cold set, so in the clean-clone CI run
of 699c82e it took 3850 s of wall time (1703 s of it waiting) against its 90-minute time-out. It now makes the
cold set first and reads its own set from the store afterwards, when the lane has made it. The sets are the
same, and ``tests/test_model_bench.py`` holds the order. In the clean-clone CI run of 3cea297
the bench at slow read its own set after 0 s of waiting and took 3719 s of wall time and 4187 CPU s, on a machine
that also carried four other ngspice runs for the first 55 minutes.

That CI run took 7399 s and 46,510 CPU s and ended SIGNOFF OPEN with every failure on the pending list. The
lanes took 17,369 CPU s, bench clockdrift 7999, bench model 5233, clockpath 3316, the logic bench 1281 and
``make check`` 1351 s of wall time on one thread (pytest's own count). The fast lane took 5790 s of wall time against 3954 s in the run of
699c82e.

The clean-clone CI run of 750512f, with the machine to itself, took 6067 s and 45,215 CPU s. The run of 1533fd5
(txout's pull-up unit at 2.68 um) took 6870 s and 45,662 CPU s with about a dozen other ngspice runs on the
machine for its first hour: the lanes 14,433 CPU s (training 2892, 2878 and 243 at typical, slow and fast, the
fast lane reading the set that bench model made), bench model 7784 (characterising 3302 at slow and 3065 at
fast), bench clockdrift 8541, clockpath 3084, the logic bench 1476 and ``make check`` 1087 s of wall time.

The clean-clone CI run of commit c632dd1 took 25,452 CPU s and 3620 s, against about 12,000 CPU s for a 2-core
machine in 120 minutes (from that run's command logs under ``build/signoff/bigslope/spec``). Seven
characterisations make up half of it: one in each corner's lane (its training), one in each corner's model
bench, and the cold set of the model bench at slow. The lane's two PRBS7 decks take most of the rest of the
lane.

==================== ========== ========== ========== ====================================================
Bench (CI, c632dd1)  Slow       Typical    Fast       Of which
==================== ========== ========== ========== ====================================================
lane                 3441       3977       4716       training 1679 / 1768 / 1875
model                3955       1811       1918       characterisation 3709 / 1681 / 1790
clockpath            1942       \          \          the three corners together, not printed a corner
==================== ========== ========== ========== ====================================================

CPU of each deck in one characterisation, read from ``/proc`` once a second while it ran (schematic, seconds,
2 ngspice processes at a time on a machine shared with other runs), so each of the short slicer runs may read up
to a second low. ``base`` is ``signoff sim signoff/bigslope.toml
characterise --corner typical`` on commit 0fc535b, ``lane`` the characterisation in the lane's training at
typical after the cuts below (bench lane at typical on 6eff229), and ``slow`` the same function at slow with
one worker on 6eff229, run outside signoff on the header and netlist of the CI run.

============================================ ======== ======== ========
Deck                                         base     lane     slow
============================================ ======== ======== ========
slicer_timing (sliding clock, 126 ns)        264      252      220
clock probe at setting 0 (30 ns)             233      227      181
step tables                                  241      62       71
slicer trim, pad-side bank (79 runs)         137      125      97
slicer trim, reference-side bank (79 runs)   132      122      137
clock decks at settings 0, 48 and 95         157      156      95
RX rail decks                                105      98       80
ld_clk timing deck (24 ns)                   55       58       50
detector count                               37       32       30
untrimmed offset (9 runs)                    18       13       15
all decks                                    1382     1148     979
the bench's ``cpu_seconds``                  1458     none     1060
============================================ ======== ======== ========

The figures of one deck move by 10 to 20 percent from run to run with the load, so the cuts below were judged
by what they remove and by the figures, not by a bench's total.

Cuts kept
~~~~~~~~~

* The step tables are taken at the corner's own segment code only, not at its two neighbours among the map's
  codes. Every case of bench model and the lane applies the set's own code, and a code without a table takes the
  nearest one's in the model, so the neighbours' tables were never read except for a code change of one
  ``tx_clk`` cycle. The step deck went from 241 to 62 CPU s at typical. ``vref_mv``, the mean over the tabled
  codes, moves by less than 0.001 mV (codes 6, 7 and 8 at typical gave 200.2275, 200.2277 and 200.2278 mV in the
  CI run). ``params.svh`` loses the neighbours' tables, and its table spans, which follow the slowest table,
  shorten from 1430 to 1210 ps (own) and 910 to 820 ps (coupled) at typical and from 1640 to 1460 ps and 1020 to
  950 ps at slow. The own code's tables are within 0.5 mV of their final value after the shorter span. Every
  other value of ``params.svh`` is the same to the last printed digit at typical, and every printed figure of
  the set at slow is the same. At fast (same function, one worker, on 6eff229) the own
  code 6 already had the slowest table, so the spans stay at 980 and 700 ps and every value that the set keeps
  is the same as in CI.
* The lane takes its ld_clk edges, start word, serialiser latency and buffer delay from the probe that its
  training's characterisation ran in the same run, when that probe ran at the lane's segment code, and runs its
  own probe otherwise. It still runs its own 40 ns timing deck with two serialisers for the bring-up count and
  their skew (139 CPU s at typical). This removes one 30 ns probe deck (227 CPU s at typical). The
  characterisation's edges come from a deck with one serialiser, and the lane's own ld_clk follows them within
  0.2 to 3.7 ps at typical (first four edges in the CI run), against 3.6 to 7.3 ps for the two-serialiser
  deck's edges, so the lane's data sources now step about 7 ps earlier than before. The serialiser's latency is
  taken from the same edges, so the aggressors keep their place against the victim.
* Bench clockpath prints ``cpu_seconds``, as the lane and the model do.

The lane at typical after both cuts (bench lane on 6eff229) against the CI run: the codes, settings,
passing range, errors and bits compared, bring-up edges and ld_clk skew, and every model figure are the same.
The eye height moved by -0.21 mV (332.82 to 332.60 mV), the eye width by -0.0006 UI, the sampling offsets by
+0.0005 UI (0.25 ps), the even/odd spread by -0.13 ps, the split skew by +0.006 ps, the rise time by +0.1 ps and
the energy by less than 1e-5 pJ. We hold 1 ps on clock and timing figures, 0.5 mV on eye and trim figures, and
exactly equal codes, counts and settings. The bench took 2775 CPU s with 1317 s of training, against 3977 and
1768 s in CI, but the same two PRBS7 decks took 658 and 659 CPU s here against about 886 each in CI, so most of
that difference is the load of the CI machine. At equal load the two cuts remove about 400 CPU s from the lane
and about 170 s from each characterisation, about 2000 CPU s of a CI run. Run again alone at a load of 2 to 5
(the two decks as 0fc535b builds them), the removed decks took 76 CPU s (the step deck of codes 6 and 8) and 126 s
(the probe), against 160 and 233 s in the loaded run, so on a quiet machine the cuts are worth about 200 CPU s
a lane and 76 s a characterisation.

The lane at slow (bench lane on 6eff229) against the CI run: the codes, settings, passing range, errors
and bits compared, bring-up edges and ld_clk skew, and every model figure are the same. The eye height moved by
-0.15 mV, the eye width by +0.0005 UI, the even and odd sampling offsets by -0.0011 and -0.0005 UI (0.54 and
0.24 ps), the even/odd spread by +0.26 ps, the split skew by -0.06 ps, the rise and fall times by -0.1 and
+0.2 ps and the energy by less than 1e-5 pJ, all within the tolerances above. The training's ``params.svh``
differs from CI's only in the neighbours' tables and the spans, as above.

Bench model at typical on 6eff229 printed every line of the CI run again, each scan count,
case, register and figure, so the shorter table spans change none of the model's decisions there. It took
1100.8 CPU s with 1024.3 s in its characterisation, against 1810.6 and 1681.2 s in CI. At slow
(same commit) it printed every line of the CI run again too, the four failed cases and the
``scan_cold`` case trained at -40 C and run at 105 C on code 9 at both ends included. It took 1657.7 CPU s with
1528.2 s in its two characterisations, against 3954.5 and 3708.6 s in CI, at a load average of 2 to 6.

Load
~~~~

The CPU that a deck takes depends on how busy the machine is, by up to a factor of two on these 8 cores. The lane
at slow took 1511 CPU s with 729 s of training at a load average of 2 to 3 (the lane run at slow above), against
3441 and 1679 s in CI, where the benches ran side by side on the 8 cores, and its PRBS7 decks took 1.99 CPU
seconds a simulated bit against 3.93. The same sliding-clock deck at slow took 220 CPU s at a load average near 10
(the characterisation at slow with one worker above) and 119 s at 2 to 3 (the lane run at slow above). A 2-core
machine running two processes would see figures nearer the quiet ones, so the CI total of a loaded 8-core run
overstates what it would take there, but by how much is not measured here.

Cuts tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~

* One-sided rail slope. From the CI waveforms, the slope of the delay from one RX rail case against the corner
  rail's clock decks is 2.67 ps/mV (rail low) or 2.19 ps/mV (rail high) at typical against 2.43 ps/mV from both
  cases, and 4.28 or 3.42 against 3.85 ps/mV at slow. The delay is curved in the rail, so both cases stay.
* Fewer trim codes. From the CI sets, leaving out code 3, 12 or 24 and mapping it through the other measured
  codes moves the table by 0.6 to 10.8 mV at the dropped code (worst at slow, raise bank, code 12). No bank's
  table is straight enough at any corner.
* The data split's clkdummy in bench clockpath by the capacitance of the seven serialisers that it copies (the
  bench's own stand-in when there is no dummy). In the fine run at typical, TX rails high, setting 17
  (a trial on 6eff229), ``rclk`` and ``rclkb`` moved by less than 0.2 ps but far1's crossings moved by up to
  4.2 ps, because the dummy sets the data launch, and the run took 55 CPU s against 59.
* A shorter tail on the lane's PRBS7 decks. Cut from the CI waveforms, a 10 ns tail after the last needed
  launch edge rather than 12 ns gives every figure unchanged at the three corners, but a 9 ns tail already
  loses a compared bit, which leaves too little room at the crossings for 2 percent of the deck.
* A shorter tail on the probe. The probe's eye window ends about 2 ns before the deck, so there is nothing to
  cut.
* Earlier reads in the RX rail decks. The delay read at each of a window's eight cycles wanders by 2 to 3 ps,
  so a shorter window moves the rail slope.

Where the rest goes
~~~~~~~~~~~~~~~~~~~

Measured here, the aims of about 2200 CPU s for the lane, 1300 for bench model at a corner and 1000 for clockpath
over the corners are met by the runs made on a lightly loaded machine and missed by those made on a loaded one.
The lane at slow took 1511 CPU s, bench model 1101 s at typical and 1658 s at slow with its cold set, and bench
clockpath at typical took 315 CPU s at a load average of about 2 (bench clockpath on 6eff229, every figure
as in CI, ``cpu_seconds`` printed), against 1113 s at a load of 9 to 10 in its own notes. The lane at typical, run
at a load of about 10, took 2775 s. In a CI run the benches run side by side on the 8 cores (an earlier CI run
reached a load average of 15.6), and the same decks cost about twice as much.

What is left in a characterisation are decks whose length the measurement sets (the sliding clock, the probe's
eye, the trim bisections of the slicer bench), and the lane's two PRBS7 decks cost 700 to 1800 CPU s a corner,
depending on the load. The largest cut left is outside these benches: the lane's training and bench model
characterise the same corner with the same decks and write the same ``params.svh`` (the CI run's two files at
typical differ only in their header), so three of the seven characterisations would go if one bench printed
both benches' figures, but the rows name their bench.

The slicer bench runs one ngspice process for each decision, and loading the deck and finding its operating
point took 0.95 CPU s of a 2.5 s run at typical (the same deck on 6eff229 with its transient
left out). Several decisions in one process would cut the trim's 158 runs a characterisation by up to a third.
The slicer bench is not changed here.

CI runs with the cuts
~~~~~~~~~~~~~~~~~~~~~

Two clean-clone CI runs on a machine that carried nothing else took 13,265 CPU s and 1969 s (commit fc4ca4d)
and 12,799 CPU s and 1775 s (commit c4b4cb9), against 25,452 CPU s for c632dd1, which ran beside other work.
Both also carry the input-copy trim and case ``skew_dies``, which adds a second set to bench model at fast. In
the run of c4b4cb9 the lane took 1822, 1579 and 2170 CPU s at typical, slow and fast (848, 748 and 935 of them
in training), bench model 870, 1740 and 1681, and bench clockpath 431, 386 and 397. The run is still about
800 CPU s over the 12,000 that a 2-core machine has in 120 minutes (``signoff/pending``, ``ci_cpu``).

Logic bench CPU time
--------------------

The logic bench cost 7094.7 CPU seconds for its 21 Icarus runs in the clean-clone CI run of commit 328d164,
about 7 CPU seconds a simulated microsecond with both links running. Icarus on these machines executes about
3 to 5 million vvp instructions a second, because every load of a variable goes through a C++ dynamic cast
whose type check compares strings. The cost is therefore the number of statements executed per bit, not the
arithmetic.

Profile
~~~~~~~

We timed the first 8 us of case ``clock_offset_0_4`` (reset, CAL and the first part of the scan) with pieces
of the model stubbed in a scratch copy outside the repository, all variants side by side on the same load.
Shares of the CPU time of the model as it stood:

* Channel far-end sums: about 60 percent. Each of the 16 slicer decisions a nanosecond summed up to 11 step
  responses by interpolation, each through an automatic function call.
* Transition history: about 20 percent. Each driver transition was pushed into three rings (its own channel
  and both neighbours' channels), each push walking the ring.
* Slicer handshakes and noise: about 12 percent. Every decision drew a normal deviate through
  ``$dist_normal``, recomputed its threshold through two function calls and exchanged a request event with
  its channel.
* RTL, serialiser, drivers, detector and clock path together: about 4 percent.
* Start-up: 2.9 s a run, most of it each of the 16 channels loading its own copy of the step tables.

Changes
~~~~~~~

* The channel is one model per direction for all eight lines (``rnm_channel``). Each transition is stored
  once, in its own line's ring, and a neighbour reads it through the coupled span. The step tables live in a
  package (``model/rnm_steps.svh``) shared by every line of a TX corner and are loaded on a code's first use.
* On the bit grid every step of a ring sits a whole number of table samples behind the newest one, so the
  ring's level is A + share x B. A and B depend only on the newest step's sample index, direction and code and
  on the pattern of older transitions in whole UI. They are summed once on first use and kept, for the own and
  the coupled view together. A ring that leaves the grid (a transition off the grid, out of turn, at another
  code, or a first transition that falls) is summed step by step until the break is older than the span.
* The eight slicers of one clock edge decide in one process with one request for all eight levels, and each
  threshold is kept until its trim or injection changes. No noise draw is made for a level more than 10 sigma
  (30 mV) from its threshold, since the draw can't turn that decision.
* The eight capture stages are one 8-bit model. The driver looks its code up only when the code changes, and
  the serialiser reads its latency once.

The model test (``model/tb/link_model_tb.sv``) compares the ring store with the step-by-step sum on random
words with a code change half way: the largest difference is 1.2e-13 mV. The same test fails on a store
whose second step is read one sample late (0.30 mV) and on a swapped base level.

Two behaviours differ from the model before. The noise draws are skipped on wide-open bits, so the sequence
of draws differs, and the error counts at the eye crossings and the calibration's majority votes on slicers
near zero offset differ between the two models. A neighbour's transitions are forgotten when the
pads float, with the line's own. Before, each channel kept its copy of its neighbours' transitions until their
next transition. All eight pads of a direction float together, so this moves only the decisions between
re-enable and a neighbour's first transition, by the settled coupled values (within 0.5 mV each).

Result
~~~~~~

The whole bench (``python3 -m bigslope.logic --jobs 3``, commit d0eec0b, model) took 2476.8 CPU seconds and
18.1 min of wall time, with every case passing, bits_checked = 5462912 and overrange_flagged = 1. That is 2.9 times
less than the CI run of 328d164. A case of about 45 us now costs 100 to 120 CPU seconds, about 2.3 CPU seconds a
simulated microsecond on a machine loaded to about 9. The RTL, serialiser, drivers and clock path alone cost about
0.3 of those seconds (model stubbed out in the scratch copy), and the channel levels, the transition pushes and
the slicer process share the rest in roughly equal parts. Each is now a few tens of statements a bit, so a further
large step needs fewer events a bit rather than cheaper ones.

Every case reaches READY and MISSION at the same times as in the CI run, the four ``clock_offset`` cases
choose the same ``rx_skew`` settings, and ``from_reset`` chooses 47 in 36 to 58 on both dies as before.

Shorter training
~~~~~~~~~~~~~~~~

A scan of 4 words a setting (case ``start_word``, in a scratch copy of the bench and an intermediate model)
ended die A's LOCK at 14.0 us and die B's at 17.7 us, so die A's RX was READY at 22.0 us, one frame before die
B's at 30.6 us. Die B's TX left TRAIN at 26.5 us on die A's READY, its frames stopped, die A never decoded
``far_ready`` and its TX stayed in TRAIN until the 80 us limit. A TX that leaves TRAIN before its own die's RX
is READY can therefore hold the other direction in TRAIN for good. With 8 words both scans end in the same
frame. The hazard was then closed in the RTL (Training exit, below).

Verilator
~~~~~~~~~

The bench now runs on Verilator 5.046 (``--binary --timing``). ``python3 -m bigslope.logic`` compiles the
bench top once for each model variant (typical and crossed), both at once, and runs the cases with the same
plusargs as before. ``--simulator icarus`` runs the bench on Icarus as before, and the reset test stays on
Icarus, because it looks for unknown bits. We found four causes of the stalled forwarded clock met earlier and
of differences between the two simulators, by printing the clock edges, the slicer seeds and the decisions of
case ``from_reset`` in scratch copies under both:

* Verilator keeps one pending value for each statement with an intra-assignment delay (``x <= #d v``). A
  second assignment from the same statement before the first lands replaces the value in flight. The
  serialiser placed a word's eight bits with one such statement, and the clock path's delay (1.3 ns at
  setting 0, more above it) is longer than half a clock period, so ``clock_din`` and ``rx_clk`` hardly moved.
  Each word and each clock edge now waits in a forked process of its own (``fork`` and ``join_none`` around an
  automatic task). The
  other intra-assignment delays (``ld_clk``, the detector's hold, the slicer's clock-to-q, the core's 1 ps)
  never have two values in flight from one statement.
* Verilator 5.046 takes the seed of ``$dist_normal`` for an output only. In the clock path, where
  ``int seed = SEED`` was read nowhere else, it dropped the initial value and started the jitter draws from
  seed 0. The clock path now copies its state into the seed before each draw and back after it, as the
  slicers already did.
* ``rx_clk_n`` was a continuous ``~rx_clk``. In Icarus it rose from unknown at time 0, so the odd slicers
  decided once on the floating pads and each drew one noise sample that Verilator never drew. Every later
  draw was then one apart, and the error counts at the eye edges differed (913 in Icarus against 919 in
  Verilator at die A's setting 8). ``rx_clk_n`` now starts high without an edge.
* ``$urandom(seed)`` gives another sequence in each simulator, so ``random_reads`` draws its reads with
  ``$dist_normal``.

Verilator first copied the four step tables into every caller of ``rnm_steps::load``: 157 MB of C++ and 283
CPU seconds of compile. ``sample_mv`` is now kept out of line (``verilator no_inline_task``), which gives 13 MB
and 60 to 90 CPU seconds a variant, depending on the load. At ``-O1`` the compile took as long, and at ``-O0`` it
took 42 s but ``from_reset`` ran 56 s rather than 9 s, so the default (``-Os``) is kept. The bench resets start
high under Verilator (``ifdef VERILATOR``), so that every flop on ``rst_n`` or ``preset_n`` sees the falling edge
at 1 ps as in Icarus.

The two simulators then agree exactly. The Icarus bench on commit 20e67d8 (``python3 -m bigslope.logic
--jobs 3 --simulator icarus``) and the Verilator bench on commit 5b7978f (the same without ``--simulator``),
whose sources differ only in the reset block that Icarus does not compile, printed the same lines in every
case: verdicts, reasons, READY, MISSION and FAIL times, chosen settings and ranges, every scan count, words
checked and lost. Only the order of the state lines at time 0 differs. The trace of ``from_reset`` differs
before the first ``tx_clk`` edge only. Under Verilator, flops behind the reset synchronisers are 0 until their
clock's first edge (``seg_code`` reads 0 until 201.6 ns on die A and 302.0 ns on die B), where Icarus
records the reset values at 1 ps. The bench's checks for unknown values (``seg_code`` unknown, ``rx_valid``
unknown) can't fire in a 2-state simulator. The reset test covers unknown outputs, and ``--simulator icarus``
runs the bench 4-state.

Against the Icarus bench of commit 3bc40e9 before these changes, every
case gives the same verdict, READY and MISSION times and chosen settings on the new models. Two figures
moved: the eye-edge error counts of ``from_reset`` (the time-0 draw), which moved die A's passing run from
13 to 35 to 12 to 35 with 24 still chosen, and the ``random_reads`` split, 4958 and 5042 rather than 5023
and 4977.

CPU time of the whole bench, ``python3 -m bigslope.logic --jobs 3`` on this machine at a load of 2 to 7 (model):

=========  =======  ============  =============  ========
Simulator  Commit   CPU s, total  of it compile  Wall
=========  =======  ============  =============  ========
Icarus     3bc40e9  1064.2        0.9            9.1 min
Icarus     20e67d8  1144.3        0.8            6.5 min
Verilator  5b7978f  284.1         175.7          2.1 min
=========  =======  ============  =============  ========

The Icarus run of 3bc40e9 ran two cases at a time, the others three. Every run printed failures = 0,
bits_checked = 5626112 and overrange_flagged = 1. The Verilator cases took 108.2 CPU seconds together (Icarus
1143.6), about 0.13 CPU seconds a simulated microsecond in ``from_reset`` against about 1.3 in Icarus, so most
of the bench is now its two compiles. In the CI run of commit ce65488 the Icarus bench took 2557 CPU seconds on
a fully loaded machine. In the clean-clone CI run of commit 1377f03 the Verilator bench printed the same three
figures and cpu_seconds = 282.2, of which 179.1 went to the two compiles.

Lane run time
-------------

The fast corner's lane bench is the longest path of CI. Per corner it runs the detector, the slicer trim and the
TX timing run side by side, then the three clock probes, then the two PRBS7 runs. At fast, the bench of commit
9e7c49b (schematic) printed the figures of the CI run of commit 328d164
exactly and took 4452 CPU seconds. Its serial path took 2108: 223 in the timing run, 436 in the probe at setting
0 (352 and 345 at settings 48 and 95), and 1449 and 1412 in the two PRBS7 runs of 92.7 ns. The load on the
machine (5 to 23 on 8 cores) added 5 to 30 percent to the CPU seconds of a deck, so each deck's accepted time
points were counted as well and converted at the first run's CPU seconds a point.

None of the following was kept.

* Starting the probes and the PRBS7 runs on the first ld_clk edge after the reset release (4 ns sooner at
  typical and fast), with the two periods in three runs side by side (a trial on 9e7c49b), moved
  the passing range down by one setting and the search to setting 35 rather than 36, and both sampling offsets
  by 0.027 UI. The probe at setting 0 then reads its clock delay at a pad edge that has not settled.
* Four PRBS7 runs of 62 to 64 bits behind an 8-bit preamble (a trial on 9e7c49b) cut the path to
  1363 CPU seconds by points, 35 percent less, for about 5 percent more CPU. Setting, codes, errors, edges,
  offsets and energy held, but the eye height read 4.9 mV taller, because each run's eye covers only its own
  64 bits. Folded over all four runs at one centre the same waveforms give 345.9 mV but a width 0.011 UI
  narrower than the two-run bench. A combined eye and the cause of the wider crossings (the earlier start or
  the shorter preamble) would need another comparison run at two corners.
* Pausing the timing run at 25.5 ns to hand its early ld_clk edges to the probes saves about 82 CPU seconds of
  the path (4 percent). The resume restarts the step control, which moved the later edges by up to 2.1 ps at
  fast, and the bench in that form was not run to the end, so it was left out.
* KLU in place of Sparse 1.3 on 20 ns of the fast corner's PRBS7 deck took 289 CPU seconds against 322 and moved
  the ld_clk and rclk crossings by up to 2 ps. It was kept later, after the comparison below.

KLU and clock decks
~~~~~~~~~~~~~~~~~~~

Two changes were kept (commit f6a2c21). Both were first compared deck by deck, in a scratch copy of the bench
that ran the old decks of 3bc40e9 and the new decks side by side at one corner on the same ld_clk edges and
codes (at fast and at typical, schematic, CPU by ``/usr/bin/time`` on each ngspice run, load average 4 to 7).

Every fast deck of the lane now solves with KLU: the timing run, the clock search and the PRBS7 runs. The
deck start of ``CLKRX_START`` is kept, and the operating point held at every corner. The reference deck keeps
Sparse 1.3, so that it also checks the solver. Against Sparse on the same decks:

* The timing run kept its ld_clk edges, with every ld_clk and ld_clk2 crossing within 1.0 ps at fast and 0.9 ps
  at typical. It did not get cheaper (137.5 CPU seconds against 133.3 at typical), since its matrix is small.
* The probe at setting 0 kept every crossing count. far1, cfar and dout moved by at most 1.3 ps, and rclk and
  rclkb by at most 3.4 ps at fast and 2.4 ps at typical at single edges, with their mean after 12 ns within
  0.35 ps. Its eye width moved by 0.001 and 0.002 UI and the latency by less than 0.1 ps. It took 242 CPU
  seconds against 263 at fast and 207 against 225 at typical, 8 percent less.
* The first 30 ns of the fast corner's PRBS7 deck (phase 0 of the whole bench below on f6a2c21, run by hand
  on both solvers side by side) took 318 CPU seconds against 342 and 3596 time
  points against 3608. Every crossing of far1, near1, rclk, rclkb, clkd and clkq stayed within 1.2 ps, cfar and
  ld_clk within 2.2 ps with means within 0.3 ps, and each supply group's charge after 10 ns within 0.02 percent.
  The capture flops settle from power-up to other states before 6 ns, before the first launch edge, so no
  compared decision changes. Every later capture crossing stayed within 0.7 ps.

The probes at settings 48 and 95 are replaced by clock decks. A clock deck holds the clock pin's clksplit and
clkdummy, its ser_mux and txout, the channel, vrefgen and clkrx. The three data lines are held low by one
txout's pull-down resistance and pad capacitance at the corner's code, which bench clockpath's stand-in deck
measures at each run in about 2 CPU seconds. Every slicer and capture stage stands in by its pin charge from
bench pins, and the deserialiser's two first flops by the kit flop's clock charge up to mid-rail from the same
stand-in deck. That deck measures ``sg13g2_dfrbp_1``, whose clock input devices are those of the lane's
``sg13g2_dfrbpq_1``. The search runs clock decks at settings 0, 48 and 95 beside the probe at setting 0, with
at most three ngspice processes. The delay that the trim adds at 48 and 95 is each clock deck's delay less its
own delay at setting 0, and it is added to the probe's delay at setting 0. The probe still gives the eye, the
latency and the delay at setting 0, and the clock decks' own delay at 0 (6.5 ps longer at fast, 0.9 ps at
typical, for rclk) drops out.

The table compares the full probes of the old search (Sparse) with the clock decks. The search figures are
those of the probe at setting 0 on Sparse with the clock decks' added delay, so that only the decks differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast, probes
     - Fast, clock decks
     - Typical, probes
     - Typical, clock decks
   * - Added delay of rclk at 48 / 95 (ps)
     - 500.2 / 1011.4
     - 498.2 / 1007.5
     - 803.5 / 1616.3
     - 802.6 / 1615.8
   * - Added delay of rclkb at 48 / 95 (ps)
     - 501.9 / 1013.4
     - 500.0 / 1008.9
     - 805.6 / 1617.9
     - 802.4 / 1614.7
   * - Setting, passing range (settings, UI)
     - 36, 46, 0.948
     - 36, 46, 0.944
     - 28, 29, 0.937
     - 28, 29, 0.936
   * - Search offsets, even / odd (UI)
     - -0.005 / -0.010
     - -0.008 / -0.013
     - +0.010 / -0.011
     - +0.008 / -0.015
   * - CPU seconds of the runs at 48 and 95
     - 217 and 177
     - 34 and 34 (48 at setting 0)
     - 175 and 151
     - 33 and 38 (37 at setting 0)

The clock decks add 0.5 to 4.5 ps less delay than the probes, at most 0.07 ps a setting, and the search chose
the same setting with the same number of passing settings at both corners. With KLU as well, the search
offsets were -0.012 / -0.015 UI at fast and +0.007 / -0.015 UI at typical, again at settings 36 and 28. The
printed sampling offsets come from the PRBS7 runs at the chosen setting, so the search offsets print nowhere.

The whole bench with both changes (``signoff sim signoff/bigslope.toml lane --corner CORNER``, commit
f6a2c21, schematic) printed the figures of the CI run of commit
ce65488 at each corner within their printed digits, with the same settings:

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast, ce65488
     - Fast, f6a2c21
     - Typical, ce65488
     - Typical, f6a2c21
     - Slow, ce65488
     - Slow, f6a2c21
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - Eye height (mV), width (UI)
     - 345, 0.885
     - 344.8, 0.884
     - 337, 0.905
     - 337.0, 0.905
     - 305, 0.863
     - 305.4, 0.863
   * - Edge, rise / fall (ps)
     - 137 / 138
     - 137.1 / 137.6
     - 137 / 126
     - 136.8 / 126.5
     - 165 / 142
     - 165.1 / 142.3
   * - Sampling offset, even / odd (UI)
     - -0.025 / -0.032
     - -0.025 / -0.032
     - -0.022 / -0.045
     - -0.022 / -0.044
     - -0.016 / -0.073
     - -0.016 / -0.073
   * - Energy (pJ a bit)
     - 0.88
     - 0.879
     - 0.78
     - 0.781
     - 0.70
     - 0.701
   * - rx_skew setting
     - 36
     - 36
     - 28
     - 28
     - 32
     - 32
   * - CPU seconds a simulated bit
     - 8.21
     - 4.98
     - 6.45
     - 3.94
     - 5.71
     - 3.33

CPU seconds of each ngspice run, sampled every 2 s from ``/proc`` while the bench ran (load average 4 to 6 on
the 8 cores, from other work on the machine):

.. list-table::
   :header-rows: 1

   * - Run
     - Fast
     - Typical
     - Slow
   * - detector, slicer trim (all runs)
     - 53, 30
     - 77, 51
     - 75, 47
   * - timing run
     - 119
     - 133
     - 129
   * - probe at setting 0
     - 235
     - 226
     - 131
   * - stand-in deck
     - 2
     - 1
     - 1
   * - clock decks at 0, 48 and 95
     - 45, 51, 49
     - 36, 44, 45
     - 33, 29, 29
   * - PRBS7 runs, phases 0 and 64
     - 913, 934
     - 725, 739
     - 594, 596
   * - whole command (user and system)
     - 2467
     - 2111
     - 1698

The fast corner's serial path (timing run, probe at setting 0, the longer PRBS7 run) took 1288 CPU seconds and
the command 21.6 minutes of wall time. The bench of commit 9e7c49b took 4452 CPU seconds at fast with a serial
path of 2108, but at a load of 5 to 23, so the two totals do not compare directly. At one load, the clock decks
cost 116 CPU seconds at fast and 108 at typical in place of 394 and 326 for the two probes, and KLU cuts the
probe at setting 0 by 8 percent. The PRBS7 runs took 12077 and 11942 time points at fast, 9776 and 9780 at
typical and 8373 and 8355 at slow. The three corners together took 6276 CPU seconds against the 11743 of the
CI run, at a lower load. At slow the clock decks were not compared with the full probes, and the search chose
setting 32 with 17 passing settings (0.854 UI), the setting of the CI run. The clock decks add nothing to the serial path, since they finish before the probe at setting 0.

Training exit (bsl_tx)
----------------------

The TX left TRAIN on ``tx_go``, which held the OR of the core's pin, the register bit and ``auto_go`` AND
``far_ready``, once the wake-frame minimum had been sent. Nothing tied the exit to the local RX, so a die
whose TX decoded the far READY first could stop its frames before its own RX was READY. The far RX then
never decoded ``far_ready`` and the far TX stayed in TRAIN for good (see Shorter training above).

We added case ``late_ready`` to the logic bench. Die A scans 4 words a setting and die B 24, with 2 wake
frames on both. On a scratch copy of the RTL of commit bf74c2e outside the repository, with the new
bench (``python3 -m bigslope.logic``, model at typical), die A's RX was READY at
22.0 us and die B's TX left TRAIN at 35.2 us on that READY. Die B's RX was READY at 39.3 us, after its
frames had stopped, and die A's TX never left TRAIN. The case printed
``case late_ready FAIL failures=1 bits=1036672 : at 100.0 us: simulated time limit of 100 us reached``.

Fix: the TX keeps manual go and auto-go apart (``tx_go`` and ``auto_go`` of ``bsl_tx``, each retimed on
``pclk`` and synchronised into ``tx_clk``). Under auto-go it leaves only at the end of a frame whose
status block carried READY in every word, which ``tx_frame`` reports as ``ready_sent`` (its
``ready_held``, taken from the local READY at the block's first word). A manual ``tx_go`` still leaves
after the wake frames whatever the local RX does. The register map and its reset values are unchanged.
``bsl_tx_tb`` now checks that auto-go holds the TX in TRAIN with the local RX not READY, and that a READY
that rises inside a status block lets the TX go one frame later.

With the fix the same case on commit 00c59d0 (``python3 -m bigslope.logic --jobs 3``, model, typical)
passed: READY at 22.0 us (A) and 39.3 us (B), and MISSION at 43.9 us (B) and 52.5 us (A), each TX after its
own READY. The cases that kept their registers (``from_reset``, ``clock_offset``, ``clock_late``,
``reset_rx_late``, ``reset_rx_early``, ``one_asleep``) reached READY at the same times as in the run of
commit d0eec0b.

Recovery cases (logic bench)
----------------------------

The logic bench holds six cases for the link's recovery (F3, F4, F6 and F8 of the sixth review). Each prints
its figures in its case line as name=value pairs, the case's own first and then one group a die, and
``bigslope.logic`` fails a passing line that lacks a figure or whose counts break the protocol. The core model
counts every word that it finds missing after a gap in ``rx_valid`` (it looks up to 2048 words ahead), and a
word with ``rx_valid`` high that matches no sent word is still an error. The die checks now hold ``rx_skew`` to
one setting a move and at most one move every 4 words (32 ns, measured in time, also across a lane reset), and
``rx_valid`` to READY alone.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Case
     - Limit (us)
     - What it does and checks
   * - ``clock_stall``
     - 160
     - Die B's PLL stops for 2 us in MISSION. Both dies must leave READY and be READY and in MISSION again, and
       each core may find missing at most the far die's ``unsure_words``. Both TXs must retrain, die B's RX must
       count die A's stop run, and any FAIL on the way (two at most a die) must be SKEW, ALIGN or LOCK and be
       retried.
   * - ``die_reset``
     - 170
     - Die B's ``rst_n`` is low for 1 us in MISSION with ``preset_n`` high. Die A may find at most 10 of die B's
       words missing (die B's word register and gear, its serialiser, the pins and die A's RX pipeline), and die
       B at most die A's ``unsure_words``. Die A's TX must retrain.
   * - ``narrow_eye``
     - 200
     - Link AB's clock jitter is 60 ps rms from reset and ``min_width`` is 32/64 UI, with 16 scan words. Die B's
       RX must fail with SKEW twice, each retry 20 us after its FAIL (within 0.1 us), with STATUS ``retries`` 2.
       The jitter then goes back to 11.7 ps and the next retry must bring the link up.
   * - ``sleep_wake``
     - 150
     - Both TXs sleep for 3 us and wake. No word may be missing, each RX counts one stop run, and neither die
       counts a retrain or an unsure word.
   * - ``one_asleep``
     - 200
     - Die A's TX sleeps and wakes while die B's stays in MISSION, with the same counts (die A's RX sees no stop
       run and must stay READY).
   * - ``rail_step``
     - 200
     - On the fast set (both links), 16 scan words. The RX rails step by -20 mV (B) and +20 mV (A) in MISSION,
       and both TXs sleep and wake. Each rescan must cover the window that the protocol sizes from the full
       scan, both ends of its passing range must lie inside that window, and its chosen setting must move by
       the shift that the model's clock path predicts at the kept setting, within 1.5 settings.

At jitter 40 ps rms die B's full scan (4 words) passed 17 settings (16 to 32, 0.59 UI at 29 settings a UI), and
at 60 ps 9 settings (21 to 29, 0.31 UI), with the case at 4 scan words before 6f22835 (model, typical). With 4 scan
words the jittered edges still hold single passing settings. On the RX and scan branches merged for a trial
(run folder not kept) such a setting at 18, between failing settings 2 and 19, gave an eye period of
17 settings in place of 29, and the 10-setting range 50 to 59 (0.34 UI) passed the 0.5 UI minimum. The case now
scans 16 words a setting, and with them die B failed as it should (6f22835 on the same trial). The period
taken from the first pair of like edges is fragile on a jittery eye at any word count.

On the controller of ``main`` (commit 7290f70, logic bench of commit 19ea652, ``python3 -m bigslope.logic`` with
the six cases, model, Verilator) every one of the six cases fails for the reason that the review gives:

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Case
     - CPU (s)
     - Reason printed
   * - ``clock_stall``
     - 13.0
     - Time limit: die A's RX in FAIL(SKEW) since 42.38 us, both TXs in MISSION (F3).
   * - ``die_reset``
     - 13.4
     - Die B at 35.9 us: ``rx_skew`` moved from 25 to 0 in one step; then the time limit with die B's RX in
       FAIL(SKEW) since 48.82 us and die A's TX in MISSION (F3).
   * - ``narrow_eye``
     - 1.7
     - Die A's RX entered FAIL(SKEW) at 22.5 us on its healthy eye, because ``min_width`` 32 is read as settings
       (F8), and no FAIL is retried.
   * - ``sleep_wake``
     - 5.0
     - 2 (A) and 3 (B) words missing across the pause, no stop run counted (F4).
   * - ``one_asleep``
     - 6.3
     - 3 words missing at die B, no stop run counted (F4).
   * - ``rail_step``
     - 6.1
     - 2 and 3 words missing (F4); windows 13 to 53 and 12 to 52 against 1 to 65 and 1 to 63 from the full
       scans, both rescan ranges cut by their window, and moves of 1 and -2 settings against 4.14 and -3.84
       predicted (F6).

The two compiles took 76.6 and 76.7 CPU seconds, and the six cases 45.5.

With the TX, RX and scan halves of the recovery merged (commits 4eb3cf5, 7faa887 and 1ac58fc on top of commit
1cdaef8 of the bench, ``python3 -m bigslope.logic``, model, Verilator, two cases at a time) every case of the
bench passed: ``failures = 0``, ``bits_checked = 6300416`` and ``overrange_flagged = 1`` in 322.9 CPU seconds,
of which 215.2 went to the three compiles. The recovery cases printed these figures (times in us):

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Case
     - CPU (s)
     - Figures printed
   * - ``clock_stall``
     - 5.0
     - Stall at 35.91. Die A left READY at 36.05 and its TX retrained (unsure_words 64), READY again at 50.91.
       Die B's TX retrained at 37.93, as its clock came back (unsure_words 64), and its RX counted one stop run
       and was READY again at 49.03. Both in MISSION by 62.23. Missing words 7 at die A against 64, none at
       die B. No FAIL.
   * - ``die_reset``
     - 6.5
     - Reset at 35.91. Die A's TX retrained (unsure_words 64), READY again at 49.87 and MISSION at 79.64. Die B
       READY again at 66.43 and MISSION at 71.78. Missing words 4 at die A against the reset's 10, and 23 at
       die B against 64. No FAIL, and ``rx_skew`` walked down one step at a time.
   * - ``narrow_eye``
     - 11.6
     - Die B in FAIL(SKEW) at 22.22 and 67.86, each retried 19.99 later, STATUS ``retries`` 2. The jitter was
       restored at 67.87, die B was READY at 126.31, and both TXs in MISSION by 139.51.
   * - ``sleep_wake``
     - 4.5
     - No word missing, one stop run at each RX, no retrain, READY again at 52.23 and MISSION at 56.73.
   * - ``one_asleep``
     - 6.2
     - No word missing, one stop run at die B, none at die A, whose RX stayed READY. Die B READY again at 60.93,
       die A in MISSION at 74.14.
   * - ``rail_step``
     - 6.9
     - Die A chose 33 in 12 to 53, rescanned 1 to 65 and chose 37 (+4 against +4.14 predicted, range 16 to 57).
       Die B chose 32 in 12 to 52, rescanned 1 to 63 and chose 29 (-3 against -3.84, range 9 to 48). No word
       missing.

The bench of ``main`` no longer compiled under Icarus 13 (a function port with an unpacked dimension in the
pin counts), and the recovery records first added two more faults there (variables used before their
declaration, and an exit from FAIL counted when ``link_fail`` fell from unknown at reset). With those fixed,
Icarus printed the same case lines as Verilator for ``clock_stall``, ``die_reset``, ``sleep_wake`` and
``rail_step`` on the merged trial with the bench of a291236 (``--simulator icarus`` against the Verilator run),
in 37.7 to 56.3 CPU seconds a case against 4.6 to 6.7.

At slow the first window was too narrow for a 20 mV step. Case ``rail_step`` compiled on the committed slow set
(the TX, RX and scan branches merged for a trial, run folder not kept, model) chose 29 in 22 to 35 on die A and 66
in 59 to 72 on die B. A half-width of three quarters of the range left a quarter of the width, 3.5 settings, on
each side, while the clock path moves the eye by 4.2 settings (A, +20 mV) and 5.3 (B, -20 mV) of 27.1 ps. Both
rescan ranges were cut by their windows (27 to 40 in 18 to 40, 55 to 66 in 55 to 77). The half-width is now the
whole width of the kept range, which leaves half the width on each side (7 settings at slow, 21 at fast).
With it, case ``rail_step`` compiled on the sets that bench model made in the clean-clone CI run of 0dc676a
passed at typical (+4 and -4 against +4.01 and -3.74 predicted), slow (+3 and -4 against +3.54 and -3.27) and
fast (+4 and -5 against +4.23 and -3.96), and so did ``sleep_wake`` and ``clock_stall`` there (on
9dbc5a2, model). On the committed slow set the same case still fails, and not in the rescan:
die B receives one wrong word (pin 6) at 44.89 us in MISSION, 0.6 us after the -20 mV step and before the pause
(on 9dbc5a2). The committed set's die B sits 6 settings from each end of its range, and the
step moves the eye by 5.3. The sets that bench model makes at each corner hold the step, and only the fast set
runs ``rail_step`` in the logic bench.

Two hazards of the protocol were found while the halves were merged, and neither had a case. A TX whose RX loses
its link while the TX sleeps clears its retrain request in the wake's TRAIN, and a die reset while the die's own
TX sleeps leaves the far RX in a planned pause. In both the far TX stays in MISSION and the RX that needs its PRBS
fails for good, because the far RX reports no loss. An RX that is READY again before the start word and decodes a
status block without READY now raises ``rx_lost`` too, so its TX retrains. The words that the far TX sends
meanwhile go into an RX that can't take them, thousands of words in the case below against a loss window of 64, so
the TX also counts every word taken while its RX is blind (from a planned PAUSE until the far start word) and a
retrain adds that count where it is more. Case ``stall_asleep`` (die A asleep, die B's clock stopped for 2 us, die
A awake 3 us later) passed with both dies in MISSION by 94.7 us, die A missing 2577 words against die B's 2698
(``python3 -m bigslope.logic`` on f9b1017, model, typical). With the status-block rule taken
out of a copy of f9b1017, the case failed at 183.6 us with die A's RX in FAIL(SKEW) once more than the case
allows. The die reset while its own TX sleeps has no case.

The period was first taken from the first pair of like edges, and the jittered eye above showed it fragile.
``skew_scan`` now takes the mean over every pair of the full scan from ranges at least 4 settings wide (Skew
scan limits and lane reset, above).

Run history
-----------

Every figure below names the run that made it. Transistor figures are from the schematic (transistor blocks
with junction areas and estimated wire loads, the channel model, and no layout). The controller's figures are
from the logic bench, which runs the RTL on the real-number models.

Lane on the logic's codes, CI runs of d6ea828, fc4ca4d, c4b4cb9, 6854dd4, de6688b, bad9b24 and 1533fd5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each run is ``.ci/run`` on a clean clone, 8 cores, schematic lane with its codes from the logic on the model.

* d6ea828, the slicer with sampling switches and the capacitive trim: 3142 s and 22,085 CPU s, 32 of 47 spec
  items. Rise / fall 140.1 / 128.9, 168.4 / 145.6 and 113.2 / 114.2 ps, eye at slow 301.5 mV and 0.862 UI,
  sampling offsets -0.026 / -0.050, -0.021 / -0.078 and -0.043 / -0.054 UI, even/odd spread -15.4, -33.1 and
  -8.3 ps, energy 0.823 pJ a bit at typical (typical, slow, fast). Bench model at slow ended in
  FAIL(CAL_RANGE).
* fc4ca4d, the input-copy trim, the CPU cuts and case ``skew_dies``: 1969 s and 13,265 CPU s, SIGNOFF FAIL
  with 37 of 47 items, because the lane at slow rose in 170.5 ps against 170 (below). Bench model met every
  row at every corner, and both planted faults were caught.
* c4b4cb9, the txout pull-up at 1.7 times the pull-down: 1775 s and 12,799 CPU s, SIGNOFF OPEN with 38 of 47
  items, 560 tests.
* 6854dd4, the controller with its recovery (stop run, retrain, retries, rescan window and minimum width in
  UI): 1827 s and 13,276 CPU s, SIGNOFF OPEN with 39 of 48 items (row ``reset_skew_hold`` is new), 634 tests,
  both planted faults caught. Every lane and model figure equals that of c4b4cb9. The logic bench checked
  6,300,416 bits in 25 cases in 357 CPU s, and bench model's ``rail_step`` passed at every corner.
* de6688b, with the blind count and case ``stall_asleep``: 1684 s and 12,374 CPU s on a quieter machine, SIGNOFF
  OPEN with 39 of 48 items, 640 tests, both planted faults caught. The logic bench checked 6,516,224 bits in 26
  cases in 347 CPU s, and every other figure equals that of 6854dd4.
* bad9b24, with the clock samplers and the clock-edge tracking: 5499 s and 40,550 CPU s, SIGNOFF OPEN with 40
  of 49 items (row ``sample_offset_drift`` is new), 759 tests, both planted faults caught. Rise / fall 131.3 /
  129.5, 157.6 / 145.9 and 104.8 / 114.8 ps and the eyes equal those of de6688b within 0.4 mV and 0.002 UI.
  ``rx_skew`` is 56, 50 and 35, because the full scan now picks the passing range nearest setting 48, and the
  sampling offsets are -0.043 / -0.060, -0.003 / -0.056 and -0.053 / -0.058 UI. The even/odd spread at slow
  grew from -25.2 to -29.6 ps with the clock samplers on clk and clkb, and the energy at typical from 0.768
  to 0.830 pJ a bit (clkrx 0.168 to 0.205, clock samplers 0.025). Bench clockdrift's tracked offsets are
  within 0.072, 0.133 and 0.064 UI, against 0.564, 1.277 and 0.648 UI with the setting held. The logic
  bench checked 11,031,040 bits in 29 cases in 980 CPU s.
* 1533fd5, txout's pull-up unit at 2.68 um (1.675 times the pull-down) with ``model/params.svh`` from
  characterise on that circuit: 6870 s and 45,662 CPU s with about a dozen other ngspice runs on the machine
  for its first hour, SIGNOFF OPEN with 56 of 64 items (the other 8 on ``signoff/pending``), 919 tests, both
  planted faults caught. Rise / fall 133.7 / 129.4, 130.6 / 146.5 and 107.2 / 114.8 ps, eyes 336.4 mV and
  0.906 UI, 315.2 mV and 0.873 UI, 368.0 mV and 0.905 UI, sampling offsets -0.040 / -0.060, -0.037 / -0.052
  and -0.049 / -0.058 UI, even/odd spread -14.1, -10.8 and -7.4 ps, energy 0.830, 0.739 and 0.902 pJ a bit,
  0 errors of 254 bits at each corner (typical, slow, fast). Codes, trims and ``rx_skew`` equal those of
  3cea297. Bench clockdrift's tracked offsets -0.096, -0.099 and +0.044 UI, with 27, 15 and 27 trim codes
  left. Its figures are the README's.

Lane and controller, CI run of commit 1377f03
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The last run in which the lane took its segment code from a Python map, its slicer trim from a Python search
and ``rx_skew`` from a geometric search of its own eye, with the StrongARM slicer before its sampling switches.
The clean-clone run took 1578 s on the 8-core machine and ended SIGNOFF OPEN; 401 tests passed, and 25 of 40
spec items passed.

====================================================================  ==========================  ===============  ===============  ====================================  ========================================================  =============
Figure                                                                Typical                     Slow             Fast             Limit                                 Run                                                       From
====================================================================  ==========================  ===============  ===============  ====================================  ========================================================  =============
Detector stages, segment code                                         10, 7                       7, 9             13, 5                                                  CI run of 1377f03, bench lane                             schematic
rx_skew setting, passing range (settings, UI)                         28, 29, 0.94                32, 17, 0.85     36, 46, 0.94                                           CI run of 1377f03, bench lane                             schematic
PRBS7 errors, bits compared                                           0 of 254                    0 of 254         0 of 254         0, at least 254                       CI run of 1377f03, bench lane                             schematic
Far-end edge, rise / fall (ps)                                        137 / 126                   165 / 142        137 / 138        100 to 170                            CI run of 1377f03, bench lane                             schematic
Eye height (mV), width (UI)                                           337, 0.91                   305, 0.86        345, 0.88        at least 150 and 0.6 at slow          CI run of 1377f03, bench lane                             schematic
Sampling offset, even / odd slicer (UI)                               -0.022 / -0.045             -0.016 / -0.073  -0.025 / -0.032  within 0.15                           CI run of 1377f03, bench lane                             schematic
Sampling offset with the rails split, worst (UI)                      -0.027                      -0.045           -0.050           within 0.15                           CI run of 1377f03, bench clockpath                        schematic
Energy (pJ a bit)                                                     0.78                        0.70             0.88             at most 1.5 at typical (stretch 1.0)  CI run of 1377f03, bench lane                             schematic
CPU seconds a simulated bit, each process                             4.2                         3.6              5.1                                                    CI run of 1377f03, bench lane                             schematic
Logic bench failures, bits checked                                    0, 5626112                                                    0, at least 80000                     CI run of 1377f03, bench logic                            model
Overrange case ends in FAIL(CAL_RANGE)                                1                                                             1                                     CI run of 1377f03, bench logic                            model
from_reset: READY on die A / B (us), rx_skew setting (passing range)  74.2 / 74.1, 24 (12 to 35)                                                                          bench logic on 5b7978f                                    model
Output bits unknown after reset, of 383                               0                                                             0                                     reset test on 00c59d0                                     RTL on Icarus
====================================================================  ==========================  ===============  ===============  ====================================  ========================================================  =============

Lane, CI run of commit 8e6a464
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane figures come from the lane bench at each corner in the clean-clone CI run of commit 8e6a464
(schematic), with the slicer and the single-chain clkrx of that commit; the faster slicer and the two-chain
clkrx are described under Slicer decision and clock edges. Each run characterises the detector and the slicer
trim at the corner, finds the ``rx_skew`` setting from three short runs of the victim and the clock pin at
settings 0, 48 and 95, and then runs two ngspice processes side by side. Each process compares one PRBS7 period (127 bits) after a 16-bit
preamble, from PRBS7 phases 0 and 64, with both aggressors switching on their own phases. That is 254 bits a
corner, which proves no low error rate. Bits are read from the capture stage ``rxcap``, in the ``rx_clk`` domain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Detector stages, segment code
     - 10, 7
     - 7, 9
     - 13, 5
     -
   * - Slicer trim code (search at the corner)
     - 0
     - 35
     - 0
     -
   * - rx_skew setting, passing range (settings, UI)
     - 24, 27, 0.87
     - 10, 16, 0.80
     - 31, 46, 0.95
     -
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0, at least 254
   * - Far-end edge, rise / fall (ps)
     - 136 / 127
     - 163 / 142
     - 136 / 137
     - 100 to 170
   * - Eye height at the slicer input (mV)
     - 337
     - 306
     - 346
     - at least 150 at slow
   * - Eye width (UI)
     - 0.91
     - 0.86
     - 0.89
     - at least 0.6 at slow
   * - Sampling offset, even / odd slicer (UI)
     - -0.010 / -0.056
     - +0.017 / -0.090
     - -0.033 / -0.038
     - within 0.15
   * - Energy (pJ a bit)
     - 0.68
     - 0.60
     - 0.76
     - at most 1.5 at typical (stretch 1.0)
   * - Clock pin split less data split (ps)
     - -2.4
     - -5.8
     - -0.5
     - own row, within 10
   * - CPU seconds a simulated bit, each process
     - 5.6
     - 4.6
     - 7.0
     - at most 8

Energy at typical, in pJ a bit: serialiser 0.178, predriver 0.057, driver 0.048, slicers 0.090, capture 0.062,
local clocks 0.045, clock pin 0.080, clock pin q 0.012, clkrx 0.110, 0.680 in all.

Every lane row is met at the three corners on the schematic, with the detector's own code at each corner. The
far-end edge at slow has 7 ps of margin on its rise. The odd slicer sits 0.05 to 0.11 UI earlier than the
even one at typical and slow, because the trim chain's duty error moves ``clkb`` against ``clk``, and the search
places both inside the eye. At slow two passing ranges of the same width (16 settings) lie one clock period
apart; with the shorter probe the search now takes the lower, setting 10, where the CI run of commit b65bb62
took setting 47. Energy counts the capture stage in full and an eighth of the clock pin and clkrx.

CPU seconds a bit depend on the machine's load. In the CI run of commit b65bb62, where up to 17 ngspice
processes shared the 8 threads, the fast corner's deck took 8.6 CPU seconds a bit; in the run of commit
8e6a464, with the clock-path bench cheaper and giving way to the lanes, it took 7.0.

Lane with the faster slicer and the two-chain clkrx, CI runs of commits 328d164, ce65488 and 1377f03
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 328d164 ran the same lane bench on the faster slicer and the two-chain clkrx
(schematic, 254 bits a corner). The CI run of commit ce65488, on the same circuits and lane bench, printed the
same figures to the digits below, except 8.2 rather than 8.5 CPU seconds a bit at fast. The CI run of commit
1377f03, whose lane solves with KLU and takes the trim's delays at 48 and 95 from clock decks, printed them
within 1 mV, 0.5 ps and 0.001 UI, with the same settings and a passing range at fast 0.944 UI wide rather than
0.948, at 4.2, 3.6 and 5.1 CPU seconds a bit (typical, slow, fast):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Detector stages, segment code
     - 10, 7
     - 7, 9
     - 13, 5
     -
   * - rx_skew setting, passing range (settings, UI)
     - 28, 29, 0.94
     - 32, 17, 0.85
     - 36, 46, 0.95
     -
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0, at least 254
   * - Far-end edge, rise / fall (ps)
     - 137 / 126
     - 165 / 142
     - 137 / 138
     - 100 to 170
   * - Eye height (mV), width (UI)
     - 337, 0.91
     - 305, 0.86
     - 345, 0.88
     - at least 150 and 0.6 at slow
   * - Sampling offset, even / odd slicer (UI)
     - -0.022 / -0.045
     - -0.016 / -0.073
     - -0.025 / -0.032
     - within 0.15
   * - Energy (pJ a bit)
     - 0.78
     - 0.70
     - 0.88
     - at most 1.5 at typical (stretch 1.0)
   * - CPU seconds a simulated bit, each process
     - 6.4
     - 5.7
     - 8.5
     -

Energy at typical rises from 0.68 to 0.78 pJ a bit: the slicers from 0.090 to 0.132 and clkrx from 0.110 to
0.168, the rest unchanged. The rise on the slow corner's edge (165 ps) leaves 5 ps to the limit. The lane still
chooses ``rx_skew`` from its own eye geometrically, so the slicer's decision delay does not move these offsets;
the odd slicer's offset at slow came in from -0.090 to -0.073 UI.

Controller on the model, logic bench on commit 5b7978f
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench (``make logic``, ``signoff sim signoff/bigslope.toml logic``) runs two dies, each with its own
``bsl_ctrl``, 1 GHz TX clock, ``pclk`` and reset, joined by one ``link_model`` each way at full eight-pin width. A
core on each die sends words while ``tx_ready`` is high and checks every word delivered with ``rx_valid`` high
against the word sent, in order, on every pin. The bench is compiled with Verilator once for each model variant,
and each case is a separate run of it (``--simulator icarus`` runs it on Icarus). The figures below come from
``python3 -m bigslope.logic --jobs 3`` on commit 5b7978f at typical, with the model parameters of commit bf74c2e
(model, Verilator). The same bench on Icarus (commit 20e67d8, ``--simulator icarus``) printed the same lines in
every case. Every case shortens its training through the SCAN and CONTROL registers: the cases about the scan,
bring-up times and wake training scan 8 words a setting, the others 4, all train at least 2 frames (3 in
``one_asleep``), and ``from_reset`` keeps every default.

.. list-table::
   :header-rows: 1

   * - Case
     - Review item
     - Result
   * - from_reset
     - B1, D1, D8
     - READY at 74.2 us (A) and 74.1 us (B), 96 settings scanned, setting 24 chosen (12 to 35 on both dies), no data error
   * - word_order
     - B2
     - 1276 and 200 words in order on all eight pins
   * - start_word
     - B3
     - no word taken before MISSION, word 0 delivered first on both dies
   * - ready_in_frame
     - B5
     - far READY decoded at 26.5 and 26.4 us, MISSION with no other path between the dies
   * - clock_late
     - B6
     - FAIL(NO_CLOCK) at 200.2 us, then READY at 242.4 and 240.4 us with no register write
   * - reset_rx_late
     - R8
     - RX released 20 us after the TX, READY at 50.6 and 48.0 us
   * - reset_rx_early
     - R8
     - RX released 149.8 us before the clocks start, READY at 180.4 us
   * - late_ready
     - B5
     - die B's RX READY at 39.3 us, 17 us after die A's; both TXs in MISSION (43.9 and 52.5 us), neither before its own READY
   * - no_clock
     -
     - FAIL(NO_CLOCK) at 200.2 us, read in STATUS
   * - sleep_wake
     - R6, R7
     - both links asleep 3 us with ``tx_clk`` running, no wrong word; 2 and 3 accepted words lost in flight
   * - one_asleep
     - E4
     - die B READY again at 60.9 us, before die A's TX re-entered MISSION at 74.1 us; the other link kept delivering
   * - detector_sweep
     - R5
     - the code follows the detector 3 steps up and 3 down from 7 with no turn back and no data error
   * - random_reads
     - C7, E5
     - 10^4 reads of 9 (4958) and 10 (5042) stages, code 7 held
   * - clock_offset_k_k+4
     - E3
     - every offset from 0 to 7/8 UI reaches READY at 30.7 us
   * - corners
     - C1, D2
     - slow TX to fast RX chose setting 33 (range 15 to 50), fast TX to slow RX chose 11 (4 to 18); neither hit an end of the range
   * - temp_swing
     - D6
     - scan at -40 C, MISSION at 105 C, no data error
   * - rail_step
     - E2
     - RX rails stepped by -20 and +20 mV in MISSION, no data error
   * - overrange
     -
     - an offset beyond the trim range ends in FAIL(CAL_RANGE), read in STATUS

The bench printed ``failures = 0``, ``bits_checked = 5626112`` and ``overrange_flagged = 1``, in 284.1 CPU
seconds and 2.1 minutes of wall time, three cases at a time on a machine loaded to about 5. Of those seconds
175.7 went to the two compiles and 108.2 to the cases. The Icarus run took 1144.3 CPU seconds and 6.5 minutes
at the same load (``doc/design_notes.rst``, Logic bench CPU time, Verilator). Verilator is 2-state, so the
bench's checks for unknown values act only on Icarus, and the reset test runs on Icarus. The
reset test (``python3 -m bigslope.logic --reset`` on commit 00c59d0) checks all 383 output
bits of ``bsl_ctrl`` after reset and finds none unknown. Sleeping loses the two or three words that are still in
the far RX's pipeline when its clock stops, which the core must resend.

Under auto-go a TX leaves TRAIN only after a frame whose whole status block carried its own RX's READY, as
well as the far READY and the wake-frame minimum. Before this rule, case ``late_ready`` hung with die A's TX in
TRAIN (``doc/design_notes.rst``, Training exit).

The model's parameters (``model/params.svh``, written by ``python3 -m bigslope.model_params``) come from benches
detector, ser8to1, slicer_search, channel_steps, clockpath and slicer_timing at typical, slow and fast on the
schematics with the faster slicer and the two-chain clkrx (commit 9e7c49b). Detector, slicer_timing and
clockpath at slow are read from the CI run of commit 328d164, whose circuits are the same, ser8to1 from its
runs of 20 December on the serialiser as it still stands, and the others were run again. The file's header
lists every run folder. The noise (3 mV rms at the slicer) and jitter (3 mV rms of RX rail noise times the
rail sensitivity, 8.1 to 14.3 ps rms) are assumptions stated in that file.

.. figure:: training_trace.png

   Training trace, logic bench case from_reset at typical (model)

Slicer decision and clock edges, benches slicer_timing and clkrx_static
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slicer decides on its input some time after its clock edge. Bench ``slicer_timing`` slides a clock with a
1004.5 ps period through PRBS7 at the far end of the channel model, and the last vref crossing after the clock
edge that still changes the decision gives the decision delay (schematic):

=================  ===================================  ======================================
Corner             Decision delay, before / after (ps)  Clock-to-q median, before / after (ps)
=================  ===================================  ======================================
typical            101.1 / 59.1                         372 / 253
slow               148.4 / 82.9                         494 / 423
fast               70.6 / 43.1                          263 / 211
ss, 1.14 V, -40 C  152.9 / 88.2                         558 / 450
=================  ===================================  ======================================

The faster slicer (a skewed clock inverter, a 10 um tail and 4 um pair, a lighter latch) decides about 40
percent sooner but still misses the 40 ps that the sampling-offset budget allows, and its trim now misses its
step and range (first step 5.9 mV and range 44 / 32 mV at slow, against 3 mV and 80 mV). Both stand open in
``signoff/pending`` with the attempts in the design notes.

Each slicer clock now has its own trim chain from one of clkamp's two outputs, so both sampling edges are
rising edges of equal chains. The odd edge against half a period after the even one, worst of settings 0, 48
and 95 (bench ``clkrx_static``, schematic; negative is early):

======================  ===========  =========================
Corner                  Before (ps)  After (ps)
======================  ===========  =========================
typical                 -3.8         +10.4
slow                                 +2.3
fast                    +11.3        +11.6
ss, 1.14 V, -40 C                    -14.9
ff, 1.14 V, 105 C, bcs  +25.1        +13.5 (settings 0 and 48)
sf; sf -40 C; fs -40 C               +6.3; -2.2; +9.2
ss bcs; ff wcs                       +4.6; +10.2
======================  ===========  =========================

Before, clk's duty error (up to -114 ps at ss and -40 C) set the spread, since the odd slicer fired on clk's
falling edge. The second chain adds about 1 pJ a clock cycle at setting 48, about 0.06 pJ a bit.

The lane deck at ss, 1.14 V and -40 C failed its operating point at high ``rx_skew`` settings. The cause was the
solver, not the circuit: the kit tie cells have an inner node held only by a device at zero current, so at
-40 C the matrix is nearly singular. Every deck that holds clkrx now carries ``rshunt=1e12`` and the nodeset on
``en``. The lane there (``signoff sim signoff/bigslope.toml lane --corner slow --at temp=-40``, schematic, with the
two-chain clkrx and the slicer before its change) compared 254 bits with no error: eye 311 mV and 0.879 UI,
edges 161 / 118 ps, sampling offsets -0.015 (even) and -0.106 UI (odd), 0.638 pJ a bit, 8.9 CPU s a bit. The
odd edge is still 46 ps early there because the forwarded clock reaches the far pad with a duty error of
-52 ps from the TX clock pin, and clkamp passes about half of it on.

Fast deck against the reference deck, commit d1f68a5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane's fast deck keeps the victim's serialiser, driver, slicers and capture stage, every driver, both
clock splits, clkrx and the channel as transistors. The aggressors' serialisers are replaced by their serial
streams through kit buffers, timed from the victim serialiser's own latency, and the other pins' slicers and
capture stages by their pin capacitance from bench ``pins`` at typical (6.0 fF of slicer pad pin and 8.0 fF of
slicer vref pin by charge over swing; 4.75 fF of slicer clock pin and 9.4 and 9.7 fF of capture clock pins by
a rising edge's charge up to mid-rail). It runs with the largest time step at 20 ps, reltol at 2e-3, abstol at
1e-10 A and vntol at 10 uV, and solves with KLU. The reference deck (``make lane-reference``) keeps all
sixteen slicers, all capture stages and the aggressors' own serialisers, with the first lane's steps (2 ps, at
most 5 ps), the default tolerances and the Sparse solver.

The clock search (a short run of the victim at setting 0, and clock decks without the data path at settings 0,
48 and 95 that stop once their clock edges have paired with the pad's) and the timing run use the fast settings
in every deck, so that each deck's figures are measured at one ``rx_skew`` setting. Three recorded runs at typical, each
``signoff sim signoff/bigslope.toml BENCH --corner typical`` with the circuits of commit e80e65e (unchanged since)
and the first clock-pin stand-ins, chose setting 23:

- ``lane_reference``: the reference deck, both PRBS7 phases (254 bits), 30.4 CPU seconds a simulated bit.
- ``lane_real_slicers``: the fast deck with all sixteen slicers and eight capture stages, phase 0 (127 bits),
  15.2 CPU seconds a bit.
- ``lane_real_serialisers``: the fast deck with the aggressors' own serialisers, phase 0 (127 bits), 9.1 CPU
  seconds a bit.

The slicer run showed that the first clock-pin stand-ins (charge over the full swing) put ``rclk`` 12 ps late, so
both sampling offsets read 0.022 and 0.024 UI late. The RX clock pins now stand in by a rising edge's charge
up to mid-rail (bench ``pins``: 4.75 fF a slicer, 9.4 and 9.7 fF a capture stage), which moves the fast deck's
own search to setting 24. For the comparison the fast deck was run with the setting held at 23
(``python3 -m bigslope.lane --setting 23``, with the header and netlist that ``signoff sim`` wrote for the typical
reference run) on commit d1f68a5, whose fast settings add abstol 1e-10 A and vntol 10 uV to reltol 2e-3; 5.7
CPU seconds a bit, with the fast corner's lane bench running beside it. All figures are from the schematic:

================================  ===============  ===============  ===============  ===============
Figure (typical, setting 23)      Fast deck        Reference deck   Difference       Agreement asked
================================  ===============  ===============  ===============  ===============
PRBS7 errors, bits compared       0 of 254         0 of 254         0
Eye height (mV)                   336.9            335.0            -1.9             5 mV
Eye width (UI)                    0.907            0.903            -0.004           0.01 UI
Rise / fall (ps)                  135.4 / 126.3    136.1 / 126.8    +0.6 / +0.5      3 ps
Sampling offset, even / odd (UI)  -0.046 / -0.092  -0.050 / -0.098  -0.003 / -0.006  0.01 UI
Energy (pJ a bit)                 0.680            0.686            +0.85 %          2 %
================================  ===============  ===============  ===============  ===============

The same comparison on commit 2db1b04, before abstol and vntol were set, gave -2.1 mV, -0.004 UI, +0.6 / +0.4 ps,
-0.004 / -0.007 UI and +0.85 %.

Each stand-in against the part it replaces, PRBS7 phase 0 at setting 23 (difference = real less stand-in):

.. list-table::
   :header-rows: 1

   * - Figure (typical, phase 0)
     - Slicers and capture stages
     - Aggressors' serialisers
   * - Runs compared
     - fast deck with ``--setting 23`` and ``lane_real_slicers``
     - fast lane at typical with the first clock-pin stand-ins (setting 23) and ``lane_real_serialisers``
   * - Eye height (mV)
     - -0.7
     - -1.6
   * - Eye width (UI)
     - +0.000
     - +0.002
   * - Rise / fall (ps)
     - -0.2 / -0.1
     - -0.3 / +0.3
   * - Sampling offset, even / odd (UI)
     - +0.008 / +0.007
     - +0.006 / +0.007
   * - Energy
     - +1.0 %
     - 0.0 %

Both stand-ins hold every figure inside the agreement asked of the whole deck. The slicer stand-in leaves the
clock about 3.5 ps early and the fast deck's step and tolerance about 5 ps late (real slicers at the fast
settings against the reference, phase 0: -0.010 / -0.012 UI), so the whole deck lands closer to the
reference than either part alone. The serialiser comparison was made before the clock-pin stand-ins changed,
with the first ones on both sides.

Blocks, block benches at typical, slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===============================================================  =========  =========  =========  ==========
Bench (schematic)                                                Typical    Slow       Fast       Limit
===============================================================  =========  =========  =========  ==========
txout into the channel, detector's stages and code               10, 7      7, 9       13, 5
txout far-end rise / fall, neighbours switching (ps)             120 / 112  144 / 128  121 / 121  100 to 170
capture: bits lost of 127, slicer clock-to-q (ps)                0, 442     0, 604     0, 308     0
capture: odd latch setup at slow, 105 and -40 C (ps)                        393, 377
clocksplit: Q split less data split, all eight serialisers (ps)  -1.3       -1.9       -0.8
===============================================================  =========  =========  =========  ==========

- txout: bench ``txout``, 28 bits of PRBS7 at far1 with both neighbours driven by their own txouts from PRBS7
  phases 41 and 87, two real slicers on far1. The window is met at every code the map can pick at these
  corners.
- capture: bench ``capture``, one slicer pair and ``rxcap``, 127 bits of PRBS7 with every third bit 20 mV off
  vref. At slow the odd decision lands 90 to 108 ps after the next ``rx_clk`` rising edge, so a plain flop would
  miss it, and the latch leaves about 380 ps.
- clocksplit: bench ``clocksplit``, the data split driving eight real ser8to1 and the reset synchroniser, the Q
  split driving the clock pin's ser_mux and ``clkdummy``.

The clock trim (clkrx with ``rx_skew``), from the lane's own clock search at each corner (delay from the clock
pad to ``rclk`` at settings 0, 48 and 95, final trim chain) and from bench ``clkrx`` at slow on commit 4b082ea
(schematic; its branch loads are the pins' charge over the full swing):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Need
   * - Trim range, setting 95 less setting 0 (ps), lane clock search
     - 1619
     - 2580
     - 1014
     - at least 960 at fast
   * - Mean step (ps), lane clock search
     - 17.0
     - 27.2
     - 10.7
     - at most 31.25 at slow, every step
   * - Largest and smallest step (ps), walk of all 95 steps, bench clkrx
     -
     - 29.5, 23.5
     -
     - at most 31.25 at slow
   * - Trim range (ps), same walk, bench clkrx
     -
     - 2580
     -
     -
   * - Delay at setting 0, pad to clk (ps), bench clkrx
     -
     - 2256
     -
     -
   * - Duty error, setting 0 and worst (ps), bench clkrx
     -
     - -35, -73
     -
     -
   * - clk to clkb skew (ps), bench clkrx
     -
     - 7.7
     -
     -
   * - Energy a cycle at setting 48 (pJ), bench clkrx
     -
     - 1.83
     -
     -

- A static run at slow toggles at settings 0, 48 and 95. At a high setting the chain can swallow the narrow
  first pulse after start-up, so the clock search counts edges from rest and puts back any period lost.
- The largest step (bench ``clkrx``, slow, final chain, commit 4b082ea): walking all 96 settings one step at a
  time, the largest step is 29.5 ps (setting 47 to 48, where three fine units go off and a segment of four
  goes on) and the smallest 23.5 ps, against UI/16 = 31.25 ps. The bench follows each pad edge through the
  chain node by node, because the output stage swallows the narrow first pulse after start-up even at setting
  0 at slow, and edges counted from rest had read every delay one period long.
- One-step moves (bench ``clkrx_walk``, slow, final chain, all lines switching at once at eight clock phases):
  no pulse is lost, the narrowest pulse is 373 ps stepping 47 to 48 and back and 347 ps walking the whole
  range down, against the kit flop's 214 ps minimum (sg13g2_stdcell_slow_1p08V_125C.lib), a margin of
  133 ps.
- Rail noise (bench ``clkrx_noise``, typical, setting 48, final chain): a 30 mV, 123 MHz tone on the clkrx rail
  moves the clock edges by 213 ps peak-to-peak and 76 ps rms against the same run without it. The trim
  chain's 2.2 ns of CMOS delay at that setting is about seven times as sensitive as the data path, so the
  chain needs a supply-independent bias or a filtered local rail. This is open.

Crossed corners, configuration benches/crossings.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was also run once, outside CI, at crossings that the specification's ranges
allow (``make crossings``, configuration ``benches/crossings.toml``, and the crossing rows of
``signoff/bigslope.toml``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, rails, temperature, passives
     - Detector stages
     - txout code, rise / fall (ps)
     - Other benches
   * - ss cold
     - ss, 1.14 / 0.38 V, -40 C, wcs
     - 7
     - 9, 142 / 105
     - slicer, vrefgen, capture work
   * - ff hot, rails low
     - ff, 1.14 / 0.38 V, 105 C, bcs
     - 11
     - 7, 123 / 130
     - slicer, vrefgen work
   * - sf
     - sf, 1.20 / 0.40 V, 25 C
     - 10 and 11
     - 7, 133 / 119
     - slicer, vrefgen work
   * - fs
     - fs, 1.20 / 0.40 V, 25 C
     - 10
     - 7, 109 / 106
     - slicer, vrefgen work
   * - tt, wcs and bcs passives
     - tt, 1.20 / 0.40 V, 25 C
     - 10
     - 7, 120 / 112
     - slicer, vrefgen work
   * - ss, bcs passives
     - ss, 1.14 / 0.38 V, 105 C
     - 7
     - 9, 144 / 128
     - slicer search lands 6.1 mV off
   * - ff, wcs passives
     - ff, 1.26 / 0.42 V, -40 C
     - 13
     - 5, 121 / 121
     - slicer, vrefgen work

- The detector counts 7 stages at ss at both -40 and 105 C, while the driver's pull-down is about 23 percent
  stronger cold. The first map (code 10 for 7 stages) fell in 92 ps at ss and -40 C, below the floor. Code 9
  holds both ends, with 5 ps of margin on the cold fall. The two crossings are project rows
  (``edge_time_ss_cold``, ``edge_time_ff_hot``).
- At sf and 25 C the two reads of one detector run differ (10, then 11 stages), which the map's dead band must
  hold once the logic is built.
- At ss with bcs passives the slicer's trim search ends 6.1 mV from zero with one LSB of 2.3 mV. It still
  meets the residual's 10 mV, but the search can land several LSB off, which the calibration logic must not
  copy.
- The slicer's clock-to-q is longest at ss and -40 C (619 ps, against 577 ps at slow), which the capture
  bench covers at that crossing.
- The detector, vrefgen and slicer figures come from ``signoff sim benches/crossings.toml`` on the committed
  blocks, and the txout figures from the same configuration and from the two crossing rows.

The serialiser, the capture stage and the clock trim at every crossing (``signoff sim benches/crossings.toml
ser8to1 capture clkrx_static``, schematic; ser8to1 and capture on commit aa11e6c, clkrx_static on commit
4b082ea). ``clkrx_static`` is clkrx's shortest run: static runs at settings 0, 48 and 95, with each pad edge
followed through the chain, and clk's duty error and narrowest pulse once the chain has filled.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ser8to1: errors of 96, crossing spread (ps)
     - capture: errors of 127, odd decision after the next clk rise (ps; negative is before it)
     - clkrx: range, mean step (ps)
     - clkrx: worst duty error, narrowest pulse (ps)
   * - ss cold (wcs)
     - 0, 16.5
     - 0, 108
     - 2517, 26.5
     - -114, 443
   * - ff hot, rails low (bcs)
     - 0, 16.1
     - 0, -138
     - 1284, 13.5
     - +63, 468
   * - sf
     - 0, 30.4
     - 0, -100
     - 1603, 16.9
     - +45, 478
   * - fs
     - 0, 9.5
     - 0, -36
     - 1651, 17.4
     - -41, 480
   * - sf, 105 C
     - 0, 35.1
     - 0, -108
     - 1633, 17.2
     - +85, 457
   * - fs, 105 C
     - 0, 10.6
     - 0, -44
     - 1689, 17.8
     - -18, 491
   * - sf, -40 C
     - 0, 30.5
     - 0, -99
     - 1574, 16.6
     - +25, 488
   * - fs, -40 C
     - 0, 9.5
     - 0, -37
     - 1612, 17.0
     - -51, 475
   * - tt, wcs passives
     - 0, 12.2
     - 0, -67
     - 1790, 18.9
     - +3, 498
   * - tt, bcs passives
     - 0, 12.2
     - 0, -67
     - 1461, 15.4
     - -3, 499
   * - ss, bcs passives
     - 0, 19.7
     - 0, 90
     - 2110, 22.2
     - -49, 475
   * - ff, wcs passives
     - 0, 10.9
     - 0, -199
     - 1247, 13.1
     - +32, 484

- Nothing failed: no serialiser or capture error, the trim toggles at 0, 48 and 95 everywhere, its range is at
  least 1247 ps (960 ps needed at a fast die) and its mean step at most 26.5 ps (31.25 ps allowed at a slow
  die), and the narrowest clk pulse, 443 ps at ss and -40 C, is twice the kit flop's 214 ps.
- The first run of ``clkrx_static`` failed its operating point at ss and sf at -40 C (NaN on every node).
  Bisection showed the kit buffer that drives ``en`` together with clkrx; with a nodeset on ``en`` the operating
  point converges, and the bench now carries it.
- The clk duty error spans -114 ps (ss, -40 C) to +85 ps (sf, 105 C). clkb rises at clk's fall, so the odd
  slicer samples up to 57 ps away from half a period after the even one. At the slow corner (duty error -73 ps
  at setting 0, bench clkrx) the lane's odd offset is -0.090 UI at setting 10 (CI run of commit 8e6a464) and
  was -0.105 UI at setting 47 (CI run of commit b65bb62), so at ss and -40 C it would come nearer the 0.15 UI
  limit.
  The lane is not run at the crossings, and the logic's eye scan must count both slicers. This is recorded,
  not mended.
- At ss the odd decision settles 90 to 108 ps after the next clk rise, which the capture stage's latch takes.

CI runs of commits 1377f03, 328d164, 8e6a464 and earlier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``.ci/run`` on commit 1377f03 (a fresh clone with a copy of shared/ beside it, an empty
HOME, nothing else running on the 8-core machine) took 1578 s (26 minutes) and ended SIGNOFF OPEN with every
failure on the pending list. 401 tests passed beside the sign-off, 25 of 40 spec items passed in 1515 s, and
the logic fault was caught in 57 s. The specification aims CI at 30 minutes, and we hold it to 45 at most. The
ngspice, Verilator and vvp processes used about 10700 CPU seconds (sampled every 2 s from /proc), against
about 21000 in the run of commit ce65488, which took 3027 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU seconds, three corners, 1377f03
     - ce65488
     - Change
   * - lane
     - 6475
     - 11743
     - KLU in the fast decks, clock decks in place of the probes at 48 and 95 (design notes, KLU and clock decks)
   * - clockpath
     - 1942
     - 2958
     - the segment code from the detector's short run
   * - slicer_timing
     - 707
     - 1190
     - none (the load was lower)
   * - clkrx_static
     - 494
     - 1506
     - only the written vectors saved, at most 5 ps a step (design notes, Block bench CPU)
   * - logic
     - 396
     - 2557
     - Verilator in place of Icarus (design notes, Logic bench CPU time)
   * - txout_own, detector, capture
     - 650
     - 1061
     - the segment code from the detector's short run

The figures of the run agree with those of ce65488 as these notes round them (eye within 1 mV, edges within
0.5 ps, offsets within 0.001 UI). The lane printed 0 errors in 254 bits
at each corner and the same ``rx_skew`` settings (28, 32 and 36 at typical, slow and fast), bench ``clockpath``
gave worst sampling offsets of -0.027, -0.045 and -0.050 UI, and the logic bench printed ``failures = 0``,
``bits_checked = 5626112`` and ``overrange_flagged = 1``. The fast corner's lane was again the last bench to
finish, at 5.1 CPU seconds a simulated bit against 8.2.

The run of commit 328d164, the first with the controller, the faster slicer and the two-chain clkrx, took
4081 s and ended SIGNOFF FAIL, because bench ``clockpath`` ran out of its 60 minutes at typical and fast.
The earlier runs below used the single chain and no logic bench.

The clean-clone run of ``.ci/run`` on commit 8e6a464 (a fresh clone with a copy of shared/ beside it, an empty
HOME, nothing else running on the 8-core machine) took 2132 s, 36 minutes, and ended SIGNOFF OPEN with every
failure on the pending list: 248 tests passed and 19 of 38 spec items passed, the others being the rows of
parts not built yet. The runs of commits b65bb62 and 7f7ce11 took 3362 s and 2803 s.

Three changes brought it under 45 minutes:

- Bench ``clockpath`` ran its 62 ns trim sweep at the fine step, 27 CPU minutes a run and six runs. The sweep now
  runs at the lane's fast settings and only chooses the setting; a run at the fine step at that setting gives
  the offsets, the setting is chosen again on the sweep's edges moved by that run's offset error, and a second
  fine run follows when the choice moves (design notes, Lane). In this run the choice moved by one setting in
  3 of the 6 cases, where the sweep's clock was 7.8 to 11.3 ps late.
- The lane's clock-search probes above setting 0 give only clock edges and now stop 10 ns after the first
  launch edge; the probe at setting 0 sends 24 bits rather than 40.
- Bench ``clockpath`` runs its ngspice at niceness 10. The fast corner's lane is the longest path
  (characterisation 4.5 minutes, clock search 8, then its two PRBS7 runs 22), and in the run of 7f7ce11 the load average
  reached 15.6 on the 8 threads in its first 20 minutes. Here clockpath finished within a minute of the
  lanes.

A machine with fewer cores takes longer in proportion.

The split-rail rows of bench ``clockpath`` in the same run (sampling offset after the ``rx_skew`` search, even /
odd slicer, in UI, from the fine-step run at the chosen setting):

====================  ============================  ====================  ====================
Rails                 Typical                       Slow                  Fast
====================  ============================  ====================  ====================
TX 1.14 V, RX 1.26 V  +0.007 / -0.060 (setting 35)  +0.023 / -0.054 (6)   +0.008 / -0.055 (31)
TX 1.26 V, RX 1.14 V  +0.006 / -0.033 (14)          +0.012 / -0.050 (11)  +0.011 / -0.009 (47)
====================  ============================  ====================  ====================

In the run of commit b65bb62, with the whole bench at the fine step, the same cases gave +0.009 / -0.057,
+0.023 / -0.054, +0.033 / -0.031 (first row) and +0.008 / -0.031, +0.016 / -0.046, +0.013 / -0.007 (second row).

The crossing rows in the same run: txout's edge 142 / 105 ps at ss and -40 C and 123 / 130 ps at ff, 105 C
and both rails low, and the capture bench lost 0 of 127 bits at slow at 105 and -40 C.

.. figure:: lane_eye_typical.png

   Eye at the slicer input, typical corner: lane bench, CI run of commit b65bb62, schematic

.. figure:: channel_loss.png

   Channel loss and coupling
