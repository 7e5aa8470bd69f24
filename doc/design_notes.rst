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
  Drift is taken up by the scan, which runs again on every exit from PAUSE. Removing it saves its energy
  (about 0.03 pJ a bit) and its devices in every lane run.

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
  It runs the victim, the clock pin and clkrx at settings 0, 48 and 95 and interpolates the rest.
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

The slicer as it stood (commit 2f46029) gives the figures below (bench slicer_timing, schematic, run folders
``/work/runs/slicer/timing_{typical,slow,fast,sscold}_before``; ss at -40 C is the slow corner with
``--at temp=-40``).

=========  ===================  =================  ===============  ===================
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

The new slicer gives the figures below (bench slicer_timing, schematic, run folders
``/work/runs/slicer/timing_{typical,fast,sscold}_after`` and ``/work/runs/slicer/timing_slow_v4``). The
decision delay drops by 39 to 44 percent at every corner but still misses 40 ps everywhere.

=========  ===================  =================  ===============  ===================
Corner     Decision delay (ps)  First missed (ps)  Clock-to-q (ps)  Clock-to-q max (ps)
=========  ===================  =================  ===============  ===================
typical    59.1                 64.5               253              410
slow       82.9                 93.1               423              491
fast       43.1                 48.3               211              254
ss, -40 C  88.2                 97.8               450              667
=========  ===================  =================  ===============  ===================

Bench slicer_search at slow (``/work/runs/slicer/search_slow_v4``) gives an untrimmed offset of -2.5 mV, a
first trim step of 5.9 mV, a full scale of 44 mV down and 32 mV up, a clock charge of 15.2 fF and
0.126 pJ a decision. At typical (``/work/runs/slicer/search_typical_after``) it gives -1.5 mV, 8.0 mV,
111 and 94 mV, 16.2 fF and 0.144 pJ, where the old slicer gave -0.5 mV, 2.55 mV, 66 and 54 mV, 9.2 fF and
0.103 pJ (``/work/runs/slicer/search_typical_before``), so it already missed the 80 mV range. The slicer
therefore costs about 0.04 pJ more a decision at typical. Bench pins at typical
(``/work/runs/slicer/pins_typical``) gives 8.7 fF of clock pin up to mid-rail (14.5 fF over the full swing),
7.6 fF of pad pin and 9.5 fF of vref pin, which the lane now uses for the other pins' slicers. Bench capture
at slow compares 127 bits with no error at both 105 and -40 C, and puts the slicer's clock-to-q at 500 and
519 ps, against 604 and 621 ps before (``/work/runs/slicer/capture_slow_after``).

Most of the sizing was explored in a short deck of ten slicers, each seeing a 300 mV step that crosses vref
at its own time after the clock edge, and a second deck of nine slicers at fixed input levels for the trim
(schematic, ``/work/runs/slicer/explore``). These decks start every slicer from its operating point and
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

Two targets are missed and stay open. The decision delay is 83 ps at slow against 40 ps, so a further
halving is needed, most of it in the 45 ps from ``clk`` to a conducting tail and in the integration from
ground to the latch threshold. The capacitor trim misses its step everywhere and its range at slow: the first
step is 5.9 mV at slow and 8.0 mV at typical, and full scale moves from 111 and 94 mV at typical to 44 and
32 mV at slow (bench slicer_search), against at most 3 mV and at least 80 mV each way. A trim whose effect
tracks the corners, and smaller first steps, need a new scheme.
