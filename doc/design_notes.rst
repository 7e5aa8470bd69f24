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

Driver (txout, txrep)
---------------------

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
* At exactly one eighth of every width, the replica's code-1 segment rose 19 percent slower than txout's,
  because narrow fingers carry less current per micron. Segments 0 and 1 of txrep are sized for current, and
  its front end is one quarter scale, because the NAND gates stop at the minimum width.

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

Clock receiver and replica (clkrx, clkrep)
------------------------------------------

* A current-mirror amplifier with 6 to 12 um mirror devices took about 170 ps. Two small PMOS-input amplifiers
  with opposite inputs, pulled together by cross-coupled keepers, replace it.
* Keepers near the first stage's strength slowed the edges and added up to 90 ps of duty error. They are about a
  third of the first stage.
* Parking one amplifier output high through a PMOS drew 74 uA through the input pair. Both outputs park low, and
  the first stage and keepers are NAND gates with ``en``.
* The replica's low-swing stage is far slower than planned: 283 ps at typical, 226 ps of it in the one-eighth
  driver's pre-driver, against 40 to 65 ps. A buffer one stage shorter left the replica 290 ps late. clkrx
  carries a 9-stage matching delay instead, which tracks the pre-driver over the corners and leaves -20 to
  +13 ps of replica error (clkrep bench). This moves clkrx's delay from about 150 ps to about 550 ps.

Channel and supply
------------------

* Line resistors written with ``temper`` in their value made the transient about 13 times slower to load. Each
  resistor carries ``tc1`` and ``tc2`` with ``dtemp`` instead.
* With only direct cap_cmim decoupling, the 0.7 nH supply loop rang near 720 MHz at about 60 ohm on vddq. A
  second bank in series with rppd near the loop's characteristic impedance brings the peak to about 4 ohm.

Bring-up lane
-------------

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
* Each lane process takes 75 to 80 CPU minutes (about 27 CPU seconds a simulated bit, with 3,800 transistors),
  much more than the plan's 4 to 5 seconds a bit. Every PSP device is evaluated at every time step, and the
  average step is about 4.5 ps.
