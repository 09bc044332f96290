Miyrin loop bench: drawn loop free-running at 0.5 and 1.3 V
*******************************************************************************
* loop.sp                     span of the delay loop alone
*******************************************************************************

.include $ROOT/analog/sample_hold.spice
.include $ROOT/analog/phase_latches.spice
.csparam half = {vdd/2}

* supplies and controls
vcore     vdd        0 {vdd}
vbench    vdd_bench  0 {vdd}
vsample   sample       0 {vdd}
vtrack    track_source 0 pwl(0 0 5n 0 6n {vdd})
vrun      run_source   0 pwl(0 0 20n 0 21n {vdd})
xtrackbuf track_source 0 0 vdd_bench vdd_bench track sky130_fd_sc_hd__buf_2
xrunbuf   run_source   0 0 vdd_bench vdd_bench start sky130_fd_sc_hd__buf_2

* The latches start closed, so the operating point stores the static ring
* state in them, and open before the loop starts, as after a frame.

* inputs through the source impedance and the closed hold switch
vlow      low_source  0 0.5
vhigh     high_source 0 1.3
rlow      low_source  low_in  10k
rhigh     high_source high_in 10k
xholdlow  low_in  sample low_hold  vdd 0 sample_hold
xholdhigh high_in sample high_hold vdd 0 sample_hold

* loop at 0.5 V with its latches
xlow start low_hold l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 vdd 0 delay_loop
xlatchlow l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 track low_stop
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 lp15 lp16 vdd 0 phase_latches

* loop at 1.3 V with its latches
xhigh start high_hold h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16 vdd 0 delay_loop
xlatchhigh h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16 track high_stop
+ hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 vdd 0 phase_latches

* estimated phase-line wire to the controller, about 150 um
clp0  lp0  0 30f
clp1  lp1  0 30f
clp2  lp2  0 30f
clp3  lp3  0 30f
clp4  lp4  0 30f
clp5  lp5  0 30f
clp6  lp6  0 30f
clp7  lp7  0 30f
clp8  lp8  0 30f
clp9  lp9  0 30f
clp10 lp10 0 30f
clp11 lp11 0 30f
clp12 lp12 0 30f
clp13 lp13 0 30f
clp14 lp14 0 30f
clp15 lp15 0 30f
clp16 lp16 0 30f
chp0  hp0  0 30f
chp1  hp1  0 30f
chp2  hp2  0 30f
chp3  hp3  0 30f
chp4  hp4  0 30f
chp5  hp5  0 30f
chp6  hp6  0 30f
chp7  hp7  0 30f
chp8  hp8  0 30f
chp9  hp9  0 30f
chp10 hp10 0 30f
chp11 hp11 0 30f
chp12 hp12 0 30f
chp13 hp13 0 30f
chp14 hp14 0 30f
chp15 hp15 0 30f
chp16 hp16 0 30f
clowstop  low_stop  0 4f
chighstop high_stop 0 4f

.control
save v(l8) v(h8)

* A 1 ns step ceiling leaves the edges to the truncation error control. At
* tt the span reads 147.4 against 145.5 with a 100 ps ceiling, in a ninth
* of the time. The slowest loop, at 0.5 V and ss_cold, ends its second lap
* by about 0.72 us.
tran 1n 0.85u

* second lap of node 8, as ring states in 500 ns
meas tran low_first  when v(l8)=$&half rise=2
meas tran low_last   when v(l8)=$&half rise=3
meas tran high_first when v(h8)=$&half rise=2
meas tran high_last  when v(h8)=$&half rise=3
let low_states  = 34 * 500e-9 / (low_last - low_first)
let high_states = 34 * 500e-9 / (high_last - high_first)
let span = high_states - low_states
print low_states high_states span
.endc
.end
