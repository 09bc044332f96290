====================
Miyrin design notes
====================

All figures here come from schematic simulations in ngspice 45 with the
kit's combined models, with estimated wire loads. None comes from an
extracted layout yet. Each figure names the run that made it.

1. Changes from the published converter
=======================================

Miyrin follows the delay-loop converter of "A Fully Digital ADC Using A New
Delay Element With Enhanced Linearity" (Farkhani, Meymandi-Nejad and
Sachdev), which closes 16 delay elements into a loop, counts laps and
latches the phase (Section II and Section V). The changes and their reasons
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Published converter
     - Miyrin
     - Reason
   * - Plain inverter in parallel with a current-starved inverter whose
       starving device takes the input (Section III)
     - Same topology. The starving nfet is a native thick-oxide device
       (nfet_05v0_nvt, l = 6 um)
     - A regular nfet sits near threshold at the bottom of the range at
       ss_cold, which the review showed as harmonics of -16 to -29 dBc. The
       native device keeps 0.3 V or more of overdrive at 0.5 V
   * - Plain inverter of ordinary size
     - The plain inverter's pull-down is a short switch over a 20 um
       thick-oxide nfet whose gate is tied to vdd
     - The floor current must be about 1 uA. A device that weak with its
       gate on the ring node would load the node with tens of fF
   * - Loop started by a start pulse
     - Loop closed by a NAND start gate whose pull-down copies a delay
       element's two legs
     - 17 inversions give 34 states a lap, and the copied legs keep the two
       NAND states as wide as the others
   * - One up-down counter on both edges of one node
     - Two 5-bit lap counters on the rising edges of nodes 1 and 9 (a
       quarter lap apart), and the decoder trusts the one far from the
       wavefront
     - A counter whose tap is mid-edge at the freeze can count a false edge.
       The other counter is then at least five states from its own edges
   * - Latch on every loop output, all toggling
     - Seventeen transmission-gate latches. Fifteen of them have a slave
       stage, so their outputs settle once after the freeze
     - The phase bus and decoder would otherwise toggle with the loop and
       cost 2.5 uW or more
   * - Input applied continuously
     - Transmission-gate sample switch on a hold capacitor
     - The input is held for the whole window, so the code is that of one
       instant
   * - 6-bit output over a 44 ns start pulse (Section V)
     - 9-bit raw count over a 500 ns window, about 170 codes across the
       range at tt
     - 7-bit resolution with margin at the slow corner

2. Delay element and loop
=========================

2.1 Sizing
----------

The element's falling edge is set by the floor current and the starved
current together, and its rising edge by two pfets of l = 0.5 um. The
rising edge stays at about a fifth of the falling one, which compresses the
top of the range. Together with the floor this bends the convex square law
of the starving device towards a straight line, as Section IV of the
reference describes.

The planned native device, nfet_03v3_nvt, has model bins only up to
l = 0.908 um, so about eight would be needed in series for the required
current of a few uA. nfet_05v0_nvt is the same native implant on the same
oxide with bins up to 25 um, and is used as one device.

.. _starving-length:

The starving length sets the code at the top of the range. It was chosen
from free-running loop runs with the latches and wire loads in place
(miyrin_core with sample, run and track held high), given in the following
table as codes over a 500 ns window.

==========  ========  ========  ========  ============
l (um)      tt 0.5 V  tt 1.3 V  tt span   ss_hot span
==========  ========  ========  ========  ============
9           108.7     249.5     140.8     96.1
7           117.5     276.3     158.8     106.5
6           124.0     296.4     172.4     114.5
==========  ========  ========  ========  ============

With l = 6 um the code at 1.3 V is 296 at tt, inside the 280 to 320 target,
and 443 at ff_cold, under the 470 budget.

2.2 Linearity attempts
----------------------

The curve of code against input bows above the straight line at tt and at
the slow corners (section 6.1), which makes a second harmonic of -22 to -27
dBc. That is short of the SNDR row, which the model will judge. The bow
remains when the floor is removed, so it is not the floor's doing. Most of
it comes from the next element's trip point, which moves down as the
starved current grows, so a faster stage must also swing further before the
next one switches. The element changes tried so far and their effect at
ss_hot are given in the following table (free-running loop, codes at 0.5,
0.9 and 1.3 V).

========================================  =====  =====  =====  ==============
Element change                            0.5 V  0.9 V  1.3 V  bow at 0.9 V
========================================  =====  =====  =====  ==============
As built (pfets l = 0.5, switch l = 0.5)  89.6   156.4  204.1  +9.5
Pull-up pfets l = 0.3                     120.0  213.2  281.8  +12.3
Starved switch l = 0.15                   106.3  182.9  237.7  +10.9
========================================  =====  =====  =====  ==============

Neither change helped. The shorter pull-ups also push ff_cold to 565 codes,
over the full count. The sndr row stays pending until the model exists, and
these runs count as its first recorded attempt.

3. Phase latches
================

Each of the 17 latches has an input transmission gate of minimum devices
into a storage node, a storage inverter and a keeper that closes through a
second transmission gate. The keeper loop closes several gate delays after
the input gate opens, once the storage inverter has followed the frozen
level, so a stale keeper never writes back into the storage node. In the
fifteen held latches the storage inverter and keeper are switched off while
tracking, so slow ring edges draw no crowbar current, and a clocked-inverter
slave stage passes the frozen level to the phase line once track has
fallen. The two tap latches (nodes 1 and 9) follow the ring and drive their
phase lines directly.

One latch loads its ring node by 3.3 fF (section 6.2). clk and clk_b are a
NOR3 and a NAND3 of track with the keeper and slave gate lines, so at track
rise no latch opens before the keeper and slave gates have shut. stop_n is
taken from the far end of the clock line through four inverters, two of
them long, so the start gate can stop the ring only after every latch has
closed.

The figures below come from scratch runs of the block alone, its ring
nodes driven from sources through 5 kohm onto 12 fF (0.5 ns rising and
3 ns falling edges, 2 ns states), with an estimated clock wire of 18 ohm
and 4 fF for each 20 um latch pitch.

============================================  ========  ========  ========
Figure                                        tt        ss_cold   ff_cold
============================================  ========  ========  ========
Freezes decoded exact or one state early      16 of 16  16 of 16  16 of 16
Held outputs while tracking, largest swing    3.6 mV    3.2 mV    3.6 mV
Latch clock skew, first to last               13.4 ps   13.0 ps   13.5 ps
stop_n fall after the last latch has closed   322 ps    426 ps    196 ps
Latch energy per ring transition              7.7 fJ    5.8 fJ    9.8 fJ
Metastable time constant, following latch     59 ps     522 ps    19 ps
Longest resolution seen, output               1.13 ns   4.60 ns   0.64 ns
============================================  ========  ========  ========

At 330 ring transitions a conversion, the latches take about 2.5 pJ and
the two tap lines about 2.1 pJ at tt. One track fall and rise costs
0.61 pJ without and 1.94 pJ with the estimated clock wire.

4. Sample and hold
==================

The switch is a transmission gate of nfet_01v8_lvt (0.84/0.15) and
pfet_01v8_lvt (0.84/0.35), with half-size dummies on vhold to cancel charge
injection. The clock inverter sits inside the block. The hold capacitor is
two cap_mim_m3_1 units of 30 by 30 um (the largest the kit's generator
draws), 3.64 pF nominal, with the top plate on vhold and the bottom plate on
vss. One unit was planned, but at l = 6 um the 17 starving gates take about
120 fF, so a single 1.82 pF unit would sit near the tenfold margin and
double the kickback.

The figures below come from scratch runs of the block alone, loaded by 17
starving gates, with one 1.82 pF unit. The second unit halves the pedestal
spread and doubles the settling time constant, which the convert bench
covers at every corner.

================================================  ===========  ==============
Figure                                            Corner       Value
================================================  ===========  ==============
Switch resistance, worst over 0.5 to 1.3 V        ss_cold      30.3 kohm
Switch resistance, worst over 0.5 to 1.3 V        tt           9.7 kohm
Regular-threshold pair of the same size, worst    ss_cold      7.5 Mohm
Settling error after 3 us, 1.3 to 0.9 V step      ss_cold      under 0.1 uV
Time to settle within 0.16 mV                     ss_cold      636 ns
Pedestal spread over 0.5 to 1.3 V                 ff_cold      175 uV
Pedestal spread without the dummies               ff_cold      860 uV
Droop over 1.5 us of hold                         ss_hot       under 3 uV
kT/C noise at 85 C                                all          52 uVrms
================================================  ===========  ==============

The switch resistance at ss_cold is given in the following table (kohm).

=====  =====  =====  =====  =====  =====  =====  =====  =====  =====
vin    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2    1.3
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====
kohm   2.06   3.10   6.66   24.9   30.3   19.2   13.7   10.7   8.90
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====

A bound on kickback was taken by stepping all 17 starving drains from 0 to
0.3 V together, which moved a single 1.82 pF unit by up to 8.8 mV at 1.3 V
and tt. In the running converter only a few drains move at once, and the
convert bench measures the drift of the hold node over the window at under
2.3 mV (section 6.3).

5. Controller
=============

The controller (``rtl/miyrin_ctrl.sv``) holds a free-running 5-bit frame
counter, five sequencer flops, two 5-bit lap counters clocked by phase taps
1 and 9, the phase decoder and a code register behind a
sky130_fd_sc_hd__dlclkp_1 clock gate. Reset loads the state after edge 11,
so edge 0 falls on the ninth rising clock edge after rst_n rises. rst_n has
no synchroniser and must not be released on a clock edge.

The synthesised netlist has 376 cells (3013 um2): 10 flops on the free
clock, 10 on the gated code clock and 5 on each tap. It is typed out to
SPICE by ``scripts/netlist_to_spice.py`` with an estimated wire load of
0.2 fF plus 1.1 fF for each fanout pin on every net. The estimate was
fitted to the 580 extracted nets of the controller routed by
``scripts/flow_ctrl.sh`` (1609 fF estimated against 1576 fF extracted).

The kit's SPICE netlists of the standard cells carry no junction areas, so
the inner nodes of a flip-flop hold only gate and overlap charge, about
1 fC. Each cell that the controller uses is therefore extracted from its
layout in the kit by magic, with junction areas and perimeters and every
coupling capacitor inside the cell (``scripts/extract_cells.py``, run by
``make gates``). The extracted cells carry the suffix ``_extracted``,
because the kit's own library is loaded in every simulation and ngspice
keeps the first definition of a subcircuit. The 53 cell types extract with
the kit's pin order and device count, which the script checks.

Three decoder points differ from a first reading of the frame.

* The middle pair of a one-bit bubble sits on the bubble bit itself, whose
  level reads the other half of the lap. Its polarity is taken inverted,
  which puts the state between the outer pairs rather than 17 states away.
* Only the trusted counter may saturate the code. The other counter may
  have taken a runt edge from a latch that closed on its tap.
* The taps and the counters reach the decoder through AND gates that open
  only once track has fallen, so the decoder's adders do not toggle with
  the ring.

The testbench (``rtl/tb_miyrin_ctrl.sv``, ``make logic-sim``) runs the RTL
against a behavioural ring with codes across and above the range, enable
dropped at every edge of a frame, reset mid-frame and a check that no
output is unknown after reset. It ends with 127585 passed, 0 failed. It is
not yet wrapped as the logic bench of the sign-off configuration, so the
logic rows stay pending.

The controller also went through the stock OpenROAD flow
(``scripts/flow_ctrl.sh``, 156 s): no route violation, setup slack
+18.55 ns and hold slack +0.51 ns. Clock-tree synthesis did not finish on
the tap clocks, so only clk gets a tree. That run is not yet the flow bench
of the configuration, and its corner settings and 5 percent derate have
not been checked against the rows.

6. Recorded runs
================

6.1 Lap period against input
----------------------------

The loop with its latches and wire loads ran freely (sample, run and track
held high) at 9 inputs, by ``scripts/loop_curve.py``. The code is 34 times
500 ns over the lap period. A degree-5 fit through the points was driven by
a -1 dBFS sine, with no quantisation. Lap periods and codes are given in the
following table.

=====  ========  =======  =========  =======  ========  =======  =========  =======
Input  tt lap    tt code  ss_cold    ss_cold  ss_hot    ss_hot   ff_cold    ff_cold
(V)    (ns)               lap (ns)   code     lap (ns)  code     lap (ns)   code
=====  ========  =======  =========  =======  ========  =======  =========  =======
0.5    137.0     124.1    247.4      68.7     189.9     89.5     92.8       183.2
0.6    116.4     146.0    195.1      87.1     159.1     106.9    80.4       211.3
0.7    100.2     169.7    158.5      107.3    136.6     124.4    69.9       243.3
0.8    87.5      194.3    133.2      127.6    120.5     141.1    61.1       278.2
0.9    77.8      218.5    115.9      146.7    108.7     156.4    54.0       314.6
1.0    70.6      240.9    103.9      163.7    99.9      170.1    48.5       350.9
1.1    65.1      261.3    95.0       178.9    93.2      182.5    44.1       385.2
1.2    60.8      279.8    88.2       192.8    87.7      193.8    40.8       416.6
1.3    57.3      296.7    82.7       205.5    83.3      204.1    38.2       445.2
=====  ========  =======  =========  =======  ========  =======  =========  =======

The harmonics of the sine passed through each curve, and the largest
deviation from the line through the end points, are given in the following
table.

========  ===========  ===========  ===========  =========  ===================
Corner    Gain         2nd (dBc)    3rd (dBc)    THD (dBc)  Largest deviation
          (codes/V)
========  ===========  ===========  ===========  =========  ===================
tt        215.8        -27.1        -35.6        -26.5      +8.9 codes at 1.0 V
ss_cold   171.0        -23.5        -38.9        -23.3      +9.5 codes at 0.9 V
ss_hot    143.3        -22.2        -52.9        -22.2      +9.5 codes at 0.9 V
ff_cold   327.6        -51.7        -32.9        -32.8      -5.6 codes at 0.67 V
========  ===========  ===========  ===========  =========  ===================

The native device keeps the bottom of the range off threshold at ss_cold
(68.7 codes at 0.5 V, rising 18 codes for the next 0.1 V), which settles the
review's first finding. The bow described in section 2.2 is what now limits
the harmonics.

6.2 Node and hold capacitance
-----------------------------

The capacitance of ring node n8 at tt was taken from an AC run of
miyrin_core with the loop static, in the flat band from 1 to 10 MHz. Above
5 GHz part of each load hides behind the resistance of a switch, so the
figure there is 14 to 33 percent lower. The split was made by AC runs with
one load removed at a time, and is given in the following table (fF).

========  =====  ==========  =====  ==============  ===========
Node      Total  Next gates  Latch  Wire estimate   Own drains
========  =====  ==========  =====  ==============  ===========
n8 high   13.9   4.8         3.3    3.0             2.8
n7 low    31.4   4.7         3.3    3.0             20.4
========  =====  ==========  =====  ==============  ===========

A low node reaches the element's tail and floor nodes through its open
switches, and those sit at ground before every falling edge, so the high
figure (13.9 fF) is the one that sets the edge. It is inside the 20 fF
budget.

The capacitance on vhold without the hold units, and its ratio to the hold
capacitor, are given in the following table (tt, loop static; with the
loop running the figure is within 3 percent).

=====  ========  ===============  =====  ===================  ============
vin    Total     Starving gates   Wire   Switch and dummies   Hold / total
(V)    (fF)      (fF)             (fF)   (fF)
=====  ========  ===============  =====  ===================  ============
0.5    118.1     95.8             20.0   2.2                  30.8
0.9    141.3     118.2            20.0   3.2                  25.7
1.3    144.9     121.8            20.0   3.1                  25.1
=====  ========  ===============  =====  ===================  ============

6.3 Converter at the typical corner
-----------------------------------

The whole converter runs in the benches of ``signoff/miyrin.toml`` with
every analog block as transistors. convert, ramp and mid drive the
controller RTL in Icarus through d_cosim, whose frame outputs reach the
core through kit buffers. gates uses the controller's standard-cell
netlist. The figures of the CI run are given in the following table.

=========================  ======  ======  =======  =======
Figure                     tt      ss_hot  ss_cold  ff_cold
=========================  ======  ======  =======  =======
convert codes at 0.5 V     124     90      69       182
convert codes at 1.3 V     295     203     205      443
convert codes at 0.9 V     217     155     147      312
ramp span (codes)          171     113     136      261
ramp smallest step         0       0       1        0
ramp conversions           38      30      33       48
mid sigma (LSB, 30 runs)   0.67    0.42    0.56     0.79
mid hold drift, max (mV)   0.80    0.71    0.39     0.85
=========================  ======  ======  =======  =======

Every conversion of convert and ramp at every corner ended with one pair
of equal neighbours and with counters that agree. The gates bench at tt,
with the controller as its netlist of extracted standard cells, converted
0.5, 0.9 and 1.3 V to 125, 219 and 297 (the RTL gives 124, 217 and
295) and took 4.54 uW at worst over the three frames (core 1.29 uW at
worst, controller 3.09 uW on average). The whole CI run took 46 minutes
on 8 cores, against the 25 minutes aimed at. Each bench's wall time in that run is given in the following table,
with all benches sharing the machine.

==========================  ==============  ===========================
Bench                       Wall time       Time-out (minutes)
==========================  ==============  ===========================
convert, each corner        7 to 15 min     30
mid, each of 120 runs       1.5 min         30
ramp, tt and slow corners   17 to 23 min    80
ramp, ff_cold               35 min          80
gates, three decks at tt    45 min          100
==========================  ==============  ===========================

The three gates decks took 2583 to 2695 s of analysis each, of which most
is the bounded step in the window (section 6.4). The ramp's command runs
four decks at once while holding one of the run's cores, so the machine
carries 15 to 20 simulations at the start of the run. The time-outs of
ramp and gates were raised to at least twice these times. Shortening the benches
is still open.

6.4 Step control of the gates bench
-----------------------------------

The gates bench runs each of its three conversions as a deck of its own,
from reset to the next edge 0, so that the frame's power covers a whole
frame and the three decks run side by side. Inside the window of each
deck the step is bounded, and the reason is given below.

The earlier gates bench, one deck of three frames with the kit's cell
netlists and ``.option trtol=1 method=gear``, read 22 for 124 at 0.5 V.
Its waveforms at tt show the cause. At 8199.04 ns in the first frame,
bits 0 and 1 of lap counter B, which held 3, fell to 0 while their clock
phase[9] sat at 0 V and the flops' inner clock nodes did not move. The
slave node of bit 0 went from 1.80 V to 0.32 V within one step of 0.19 ns
that followed a step of 1.19 ns, with no conducting path to discharge it.
phase[9] rose 0.7 ns later and the counter went on from 0. The first
frame at 0.5 V (to 8.27 us) was then run with the step controls given in
the following table, with the accepted time points of each run. Counter A
and counter B must both end at 4.

============================  ==============================  ========  ========
Cell netlists                 Step control                    Counters  Points
============================  ==============================  ========  ========
kit                           Gear, trtol=1                   4, 1      3702
kit                           trapezoidal, defaults           12, 1     1349
kit                           trapezoidal, reltol=1e-4        3, 4      3329
kit                           trapezoidal, chgtol=1e-16       6, 6      3081
kit                           Gear, trtol=1, chgtol=1e-16     4, 4      13788
extracted                     trapezoidal, defaults           15, 1     1364
extracted                     Gear, trtol=1                   4, 4      4086
kit                           trapezoidal, step under 155 ps  4, 4      5680
kit                           trapezoidal, step under 80 ps   4, 4      10337
============================  ==============================  ========  ========

With ngspice's own step control the solver takes steps of 1 to 4 ns while
the ring runs, and counts are gained or lost with either integration
method. A tighter charge tolerance counts right only with Gear integration
and then needs 14000 points for the first frame. Breakpoints cannot bound
the step cheaply, because ngspice cuts the step to a tenth of the
breakpoint spacing after each one, and the pulse source tried for it
(50 ps edges with no flat top, 5200 pulses) set breakpoints over its first
period only.

The bench therefore bounds the step inside the window alone. An
unconnected pair of 2.5 GHz sine sources in series drives 1 pF; the second
starts in antiphase at the window's end, so the pair cancels from then on.
The truncation error test of that capacitor holds the step under 80 ps,
53 ps at the median, from 10 ns before edge 7 to 30 ns after edge 8, and
leaves the step free elsewhere. A dfrtp's two inner clock phases follow a
tap edge by 64 and 107 ps at tt, so the edge and each phase fall in
different steps.

The three conversions were run under two step controls, with the
controller's extracted cells, as given in the following table
(``signoff sim signoff/miyrin.toml gates --corner tt``, schematic).

==================================  =============  ============  ==========
Step control                        Codes          Counters      CPU (s)
==================================  =============  ============  ==========
trapezoidal, step under 80 ps       125, 219, 297  4, 7, 9 each  4522
Gear, trtol=1, free step            124, 219, 297  4, 7, 9 each  3270
==================================  =============  ============  ==========

The CPU time is that of the three decks together, with two such runs
sharing the machine. The counters agree in every conversion. At 0.5 V the two controls freeze
the ring one state apart (states 23 and 22), because the accumulated error
of the ring's timing differs between them over the 500 ns window. The
bench keeps the bounded step, whose reason is known; Gear integration with
trtol=1 counted wrongly with the kit's cell netlists and has no such
reason.

7. Design failures
==================

Each failure met so far is listed with its cause and fix.

* First ring, five times too fast. With minimum switches and no latch or
  wire load the lap was 11.5 ns at 1.3 V (code about 1470). Cause: a ring
  node of a few fF. Fix: switches and pull-ups of l = 0.5 um, which bring
  the node to its budget without a capacitor, and a longer starving device
  (section 2.1).
* Decoder off by 17 states on a one-bit bubble. Cause: the middle pair of a
  bubble sits on the bubble bit, whose level reads the other half of the
  lap. Fix: its polarity is inverted in the controller and in the
  measurement script, and both are tested in both directions.
* Code saturated by the untrusted counter. Cause: overflow looked at the
  top bit of both counters. Fix: only the counter the decoder trusts can
  saturate the code.
* Controller power of 4.4 uW (mean over three frames, gates bench at tt).
  Cause: the taps and lap counters drove the decoder's adders all through
  the window. Fix: AND gates that pass them only once track has fallen.
* Lap counters of the standard-cell netlist gained and lost counts in the
  gates bench, with no edge on their clock. Cause: ngspice's own step
  control takes steps of 1 to 4 ns while the ring runs. Gear integration
  with trtol=1, found by trial, gave exact codes in one run and read 22 for
  124 at 0.5 V in the next. Fix: the step is bounded under 80 ps inside
  the window by an unconnected sine pair and left free elsewhere
  (section 6.4).
* The kit's standard-cell netlists carry no junction areas, so the
  controller was simulated without the junction capacitance that the
  specification asks of every schematic. Fix: the cells are extracted from
  the kit's layouts at build time (section 5). The controller's power rose
  from 1.74 to 3.09 uW on average.
* Crowbar current in always-on latches of minimum devices, 0.3 to 29 fJ a
  ring transition by edge and corner. Fix: the storage inverter and keeper
  of the fifteen held latches are clocked off while tracking.
* Latches opened up to 267 ps before the keeper and slave gates had shut at
  track rise. Fix: the NOR3 and NAND3 interlock on clk and clk_b.
* pfet_01v8_hvt of w = 0.42 um is broken in the kit's ss model for l of 0.4
  to 0.6 um (fatal at 0.5 and 0.6, threshold near zero at 0.4). Fix: hvt
  devices are used only at l = 0.15 um.
* One MIM unit near the tenfold hold margin. Cause: the 17 starving gates
  take about 120 fF. Fix: two units, 3.64 pF.
* Injection dummy of half the switch could not be drawn at minimum width.
  Fix: switch width doubled to 0.84 um, which settling allows.
