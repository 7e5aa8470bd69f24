* BEHAVIOURAL BLOCKS FOR THE BRING-UP LANE
* Ideal sources, delays and switches stand in for every IP block here, with the transistor blocks' ports.

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model gate_fast d_buffer(rise_delay=30p fall_delay=30p)
.model gate_inv d_inverter(rise_delay=30p fall_delay=30p)
.model rx_delay d_buffer(rise_delay=150p fall_delay=150p)
.model rx_delay_inv d_inverter(rise_delay=150p fall_delay=150p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
.model gate_xor d_xor(rise_delay=10p fall_delay=10p)

* The word is taken when ld_clk falls, half an ld_clk period after its launch, and bit i leaves in half-cycle
* i of the next four clk cycles.
.subckt ser8to1 d0 d1 d2 d3 d4 d5 d6 d7 clk clkb mux_en rst_n ld_clk dout vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 clk mux_en rst_n] [gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gclk gen grst] logic_in
anq0 gq0 gnq0 gate_inv
ad0 [grst gnq0] gn0 gate_and
ax1 [gq1 gq0] gt1 gate_xor
ad1 [grst gt1] gn1 gate_and
aff0 gn0 gclk NULL NULL gq0 NULL flop
aff1 gn1 gclk NULL NULL gq1 NULL flop
anq1 gq1 gnq1 gate_inv
anclk gclk gnclk gate_inv
aw0 gd0 gnq1 NULL NULL gw0 NULL flop
aw1 gd1 gnq1 NULL NULL gw1 NULL flop
aw2 gd2 gnq1 NULL NULL gw2 NULL flop
aw3 gd3 gnq1 NULL NULL gw3 NULL flop
aw4 gd4 gnq1 NULL NULL gw4 NULL flop
aw5 gd5 gnq1 NULL NULL gw5 NULL flop
aw6 gd6 gnq1 NULL NULL gw6 NULL flop
aw7 gd7 gnq1 NULL NULL gw7 NULL flop
as0 [gw0 gnq1 gnq0 gclk] gs0 gate_and
as1 [gw1 gnq1 gnq0 gnclk] gs1 gate_and
as2 [gw2 gnq1 gq0 gclk] gs2 gate_and
as3 [gw3 gnq1 gq0 gnclk] gs3 gate_and
as4 [gw4 gq1 gnq0 gclk] gs4 gate_and
as5 [gw5 gq1 gnq0 gnclk] gs5 gate_and
as6 [gw6 gq1 gq0 gclk] gs6 gate_and
as7 [gw7 gq1 gq0 gnclk] gs7 gate_and
aor [gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7] gsel gate_or
aen [gsel gen] gout gate_and
aout [gq1 gout] [ld_clk dout] logic_out
.ends ser8to1

.subckt ser_mux a b clk clkb en out vdd vss
bsel sel 0 v = v(en) > {vdd/2} ? (v(clk) > {vdd/2} ? v(a) : v(b)) : 0
rout sel out 100
cout out 0 5f
.ends ser_mux

.subckt clksplit in clk clkb vdd vss
ain [in] [gin] logic_in
abuf gin gclk gate_fast
ainv gin gclkb gate_inv
aout [gclk gclkb] [clk clkb] logic_out
.ends clksplit

.subckt rstsync clk rst_in rst_n vdd vss
ain [clk rst_in] [gclk grst] logic_in
aone grst gclk NULL NULL gfirst NULL flop
atwo gfirst gclk NULL NULL gout NULL flop
aout [gout] [rst_n] logic_out
.ends rstsync

.subckt txout din en seg0 seg1 seg2 seg3 pad vdd vddq vss
bsw drive 0 v = v(din) > {vdd/2} ? v(vddq) : 0
rslew drive slow 1k
cslew slow 0 40f
bbuf level 0 v = v(slow)
bout level pad i = (v(level) - v(pad)) * ((v(seg0) > {vdd/2}) + 2 * (v(seg1) > {vdd/2}) + 4 * (v(seg2) > {vdd/2}) + 8 * (v(seg3) > {vdd/2})) * (v(en) > {vdd/2}) / 750
cpad pad 0 60f
.ends txout

.subckt slicer pad vref cal clk trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss
bcmp sign 0 v = v(cal) > {vdd/2} ? 0 : (v(pad) > v(vref) ? {vdd} : 0)
ain [sign clk] [gsign gclk] logic_in
aff gsign gclk NULL NULL gq NULL flop
aout [gq] [q] logic_out
cin pad 0 10f
.ends slicer

.subckt clkrx pad vref en clk clkb vdd vss
bcmp sign 0 v = v(pad) > v(vref) ? {vdd} : 0
ain [sign] [gsign] logic_in
abuf gsign gclk rx_delay
ainv gsign gclkb rx_delay_inv
aout [gclk gclkb] [clk clkb] logic_out
cin pad 0 10f
.ends clkrx

.subckt clkrep clk_in seg0 seg1 seg2 seg3 clk_out vdd vddq vref vss
ain [clk_in] [gin] logic_in
abuf gin gout rx_delay
aout [gout] [clk_out] logic_out
.ends clkrep

.subckt vrefgen vddq vref vss
rtop vddq vref 200k
rbottom vref vss 200k
cres vref vss 20p
.ends vrefgen
