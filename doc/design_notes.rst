====================
Miyrin design notes
====================

All figures here come from simulations in ngspice 45 with the kit's
combined models. The delay loop is drawn, and its extraction (capacitance
only) stands in every bench run; the other blocks are schematics with
estimated wire loads. Each figure names the run that made it and says
which form of the loop it used.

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
       (nfet_05v0_nvt, l = 3.8 um) over a 75 um poly resistor and its
       switch
     - A regular nfet sits near threshold at the bottom of the range at
       ss_cold, which the review showed as harmonics of -16 to -29 dBc. The
       native device keeps 0.3 V or more of overdrive at 0.5 V
   * - Plain inverter of ordinary size
     - The plain inverter's pull-down is four 5 um thick-oxide nfets in
       series, gates tied to vdd, over a short switch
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

2.1 Element
-----------

The element keeps the topology of the specification: a plain inverter in
parallel with a current-starved inverter whose native starving nfet takes
the held input on its gate only. Its inside was changed after the first
converter showed a curve that bowed by corner (section 2.3). Each device
and the reason for its size are given in the following table.

=========  ==================  ===========  ===========================================
Device     Type                W / L (um)   Reason
=========  ==================  ===========  ===========================================
xplain_p   pfet_01v8_lvt       0.84 / 0.35  fast rise, so the fixed part of the lap stays small at ss
xstarve_p  pfet_01v8_lvt       0.84 / 0.35  as xplain_p
xfloor1-3  nfet_g5v0d10v5      0.42 / 5     about 1.3 uA floor with its gate on vdd, three segments in series (section 2.4)
xplain_n   nfet_01v8           0.42 / 0.5   switch of the floor leg, below the floor
xstarve    nfet_05v0_nvt       0.42 / 3.8   native, 0.4 V or more above threshold at 0.5 V
xdegen     res_high_po         0.35 / 75    source degeneration of the native
xstarve_n  nfet_01v8           0.42 / 0.5   switch at the bottom of the starved leg
=========  ==================  ===========  ===========================================

The starved leg runs from the ring node through the native device, the
resistor and the switch to vss. With the switch on top, as first built,
the switch capped the native's drain near vdd - Vt, so the native ran in
triode at high input by an amount that moved with supply, and the bend of
the current differed by about 10 points of span between corners. With the
switch at the bottom the DC bend of the pull-down current is within 2
points at the four corners.

The floor is drawn as 5 um devices in series, three of them since
section 2.4 and four before. Its source end swings by about a volt on
every edge, and a single 20 um channel takes longer than an edge to
follow (a transit time of roughly L^2 / (mu Vov), about 20 ns). The kit's
model is quasi-static, so one 20 um device hands its channel charge to the
ring node at once, which sped every fall and made the curve look
straighter than the silicon would be. Segments of 5 um respond within
about 1.4 ns, and four and eight segments gave the same delays within 2
percent at 1.3 V and 5 percent at 0.5 V. The layout draws the devices, so
the schematic, the layout and the simulation agree.

The planned native device, nfet_03v3_nvt, has model bins only up to
l = 0.908 um. nfet_05v0_nvt is the same native implant on the thick oxide
with bins up to 25 um, and is used as one device.

The start gate copies the element's two legs under its start switch, so
its falling edge tracks the input like every other stage.

2.2 Loop
--------

The loop is 16 elements and the start gate in two rows of the drawn
layout (section 8). Each ring node carries the next element's gates, its
own drains, one latch input and the drawn hop. The node capacitance of the
drawn loop against the schematic is given in section 8.

2.3 Linearity attempts
----------------------

The code is 34 times 500 ns over the lap period of the free-running loop
with its latches and phase-line wire, at nine inputs from 0.5 to 1.3 V (an
earlier version of ``scripts/loop_curve.py``, section 6.1). THD is that of
a -1 dBFS sine through a degree-5 fit of the curve, with no quantisation.
A THD of -36 dBc or better at every corner is the design target that
leaves margin under the sndr row, with a span of at least 110 codes at
every corner, 280 to 320 codes at 1.3 V at tt and at most 470 at ff_cold.
The attempts are given in the following table as codes at
0.5 / 0.9 / 1.3 V and THD in dBc. Attempts 1 to 4 ran on the schematic
with an estimate of 3 fF of wire on every ring node, and 5 to 8 on the
extracted loop.

===  ==============================  ===================  ===================  ===================  ===================
No.  Element                         tt                   ss_hot               ss_cold              ff_cold
===  ==============================  ===================  ===================  ===================  ===================
1    First build: switch on top,     124/219/297, -26.5   90/156/204, -22.2    69/147/206, -23.3    183/315/445, -32.8
     pfets 0.42/0.5, native l 6,
     one 20 um floor below its
     switch
2    Switch at the bottom, 75 k      151/236/320, -55.5   104/175/242, -37.1   79/168/255, -42.4    229/331/437, -45.4
     resistor, lvt pull-ups
     0.84/0.35, native l 2.7, one
     20 um floor above its switch
3    As 2, native l 3.3              143/221/298, -53.7   97/161/223, -39.6    75/154/235, -40.7    221/315/413, -41.5
4    As 3, floor as four 5 um        117/227/333, -37.8   88/180/257, -27.6    not run              169/291/430, -30.7
     segments
5    As 4, pull-ups 1.68/0.35,       92/166/244, -38.0    67/131/191, -33.3    54/121/192, -34.5    136/220/316, -30.3
     native l 3.6
6    As 5, native l 3.0              97/180/264, -41.5    72/144/208, -31.2    58/131/207, -37.1    141/234/338, -31.4
7    As 5, native l 2.4, 150 k       not run              60/109/152, -30.1    not run              123/182/243, -44.2
8    As 4, native l 3.8 (built)      94/169/247, -39.4    68/133/191, -31.3    57/126/198, -35.8    139/225/322, -30.6
===  ==============================  ===================  ===================  ===================  ===================

Attempts 2 and 3 met the target, but only because the kit's quasi-static
model of the single 20 um floor handed its channel charge to the ring node
at once (design review, finding E1). With the floor segmented, the same
element bends down at ss_hot (+7.7 codes at 0.9 V from the line through
the ends) and up at ff_cold (-9.1 codes). A sweep on the segmented floor
at the two extreme corners is given in the following table (schematic,
3 fF wire estimate, THD in dBc, spans in codes).

==============================================  ============  ===========  =============  ============
Change from attempt 4                           ss_hot THD    ss_hot span  ff_cold THD    ff_cold span
==============================================  ============  ===========  =============  ============
none                                            -27.6         169          -30.7          261
pull-ups 1.68/0.35                              -29.0         169          -29.7          254
resistor 150 k                                  -27.4         118          -33.8          163
pull-ups 1.68/0.35, resistor 150 k              -28.7         118          -33.1          159
pull-ups 3.36/0.35, native l 2.0                -28.2         187          -33.9          275
native l 6                                      -34.6         115          -27.3          175
native l 6, resistor 150 k                      -34.0         82           -32.3          113
==============================================  ============  ===========  =============  ============

Two trends hold. A longer native device, with its lower current, straightens
the slow corners, whose lap carries the larger fixed part, and bends ff_cold
up. A larger resistor straightens ff_cold, where the native's square law
shows, and costs span everywhere. Stronger pull-ups act little. The slow
corners bend down mainly because the native leaves saturation at the top
of the range: it needs its drain above vhold - Vt, and a ring node falling
towards mid-rail on a 1.62 V supply is below 1.3 V for most of its edge
(design review, finding E3). The kit's resistor corner moves the wrong way
for a fix by degeneration, high at ss where less degeneration is wanted.

Attempt 8 is built. Attempt 6 was straighter at ss_hot, but its wider
pull-ups load every node and took the power row to 6.16 uW at tt (gates
bench), over the 6 uW limit. Attempt 8 takes 5.73 uW. Its worst corner is
ff_cold at -30.6 dBc, with ss_hot at -31.3, so the -36 dBc target is not
met at ss_hot or ff_cold. Its code at 1.3 V at tt is 247, under the 280 to
320 target, and its core takes 2.31 uW at 1.3 V and tt, over the 2.0 uW
budget of the loop and latches. The longer natives and larger resistors
that straighten further take the ss_hot span under the 96-code row
(attempt 7, and the last row of the sweep). The sndr row is judged by the
model (section 6.8), which gives 29.88 dB at ss_hot, so the row stays
pending. These runs are its recorded attempts on the element.

With the phase latches of section 3, attempt 8 reads 90/161/235, -38.1
(tt), 65/126/183, -32.6 (ss_hot), 55/120/190, -35.2 (ss_cold) and
134/214/306, -30.6 (ff_cold), on the extracted loop (section 6.1). The
power row then read 5.07 uW with the controller's synthesis netlist,
with the core at 2.12 uW, because the slower ring makes fewer transitions
in a window (5.50 uW with the routed controller then, section 6.3).

2.4 Start offset, ring power and the floor
------------------------------------------

A conversion does not start from a running ring. Between windows the ring
stood still for 9.5 us, and an element whose output stays high charges its
src and sw nodes through the native in weak inversion all that time, by
roughly n kT/q ln 10 for every decade of standing time. The first falling
edge of each such element must first remove that charge, so the first lap
is late, and later at low inputs, where the native's current is small.
The model bench shows the converter's own curve beside the free-running
one. Each block run's phase is taken after a frame's stop, and its
free-running equivalent is 34 times the window over the last lap before
the capture. The difference is the start offset, and THD is that of a
-1 dBFS sine through a degree-5 fit of each curve, with no quantisation.

The cause was cut in the frame. The ring and the latches are powered only
around the window (section 2.5), so a stopped element stands for about
1 us (edge 5 to edge 7) in place of 9.5 us, and the ring's rail is held at
ground in between, so every frame starts from the same inner charge. The
offset that remains is 0.8 to 1.6 states at 0.5 V and changes by 0.8 to
1.6 states across the range, against 1.8 to 2.8 states before. It was not
split further between the elements that still stand high for that
microsecond and the start gate, whose first fall starts from a full node
rather than from the partly discharged one of a running ring.

The offset across the range, and the bend that it adds, are given in the
following table for the element as it was (before) and as built, at 0.5
and 1.3 V, from the model bench on the extracted loop, one run a corner:
before from ``signoff sim signoff/miyrin.toml model --corner C``, and as
built from the CI run of section 6.3 (the run of section 6.8).

=========  =====================  =====================  =====================  =====================
Corner     Offset before (states  THD before, own /      Offset built (states   THD built, own /
           at 0.5 / 1.3 V)        free-running (dBc)     at 0.5 / 1.3 V)        free-running (dBc)
=========  =====================  =====================  =====================  =====================
tt         -2.83 / -0.01          -40.52 / -38.14        -1.40 / -0.85          -38.58 / -39.51
ss_hot     -2.53 / -0.07          -31.12 / -32.22        -1.17 / -0.63          -38.05 / -36.41
ss_cold    -1.69 / -0.19          -35.38 / -36.33        -0.77 / -0.21          -38.16 / -38.52
ff_cold    -2.02 / -0.37          -30.38 / -31.33        -1.56 / -1.09          -35.43 / -33.90
=========  =====================  =====================  =====================  =====================

The converter's own curve and the free-running one at the nine inputs of
the built element (the same CI run) are given in the following table, in
states.

=====  ===============  ===============  ===============  ===============
Input  tt               ss_hot           ss_cold          ff_cold
(V)    own / free       own / free       own / free       own / free
=====  ===============  ===============  ===============  ===============
0.5    108.6 / 110.0    73.9 / 75.1      66.4 / 67.2      168.8 / 170.3
0.6    123.4 / 124.8    87.0 / 88.1      81.5 / 82.3      186.6 / 188.1
0.7    139.2 / 140.6    100.8 / 102.4    96.9 / 97.7      205.0 / 206.3
0.8    155.4 / 157.1    114.6 / 116.3    112.7 / 114.1    223.5 / 224.7
0.9    171.5 / 172.7    128.8 / 130.2    129.8 / 130.6    243.2 / 244.3
1.0    187.9 / 189.3    143.0 / 143.5    146.7 / 147.6    263.3 / 263.8
1.1    204.9 / 206.1    156.2 / 156.2    162.7 / 163.8    282.5 / 283.7
1.2    221.4 / 222.7    169.6 / 169.9    179.1 / 179.7    303.1 / 304.4
1.3    238.2 / 239.0    181.5 / 182.2    193.9 / 194.1    323.5 / 324.5
=====  ===============  ===============  ===============  ===============

The start offset against input, before and as built, is given in the
following table, in states.

=====  ================  ================  ================  ================
Input  tt                ss_hot            ss_cold           ff_cold
(V)    before / built    before / built    before / built    before / built
=====  ================  ================  ================  ================
0.5    -2.83 / -1.40     -2.53 / -1.17     -1.69 / -0.77     -2.02 / -1.56
0.6    -2.70 / -1.41     -1.79 / -1.09     -1.73 / -0.82     -2.30 / -1.50
0.7    -1.78 / -1.45     -0.64 / -1.56     -1.75 / -0.78     -2.37 / -1.28
0.8    -1.62 / -1.69     -0.39 / -1.64     -1.48 / -1.37     -1.93 / -1.27
0.9    -1.07 / -1.21     +0.04 / -1.38     -0.67 / -0.79     -1.82 / -1.09
1.0    -0.68 / -1.35     -1.21 / -0.52     -0.30 / -0.91     -1.38 / -0.47
1.1    -0.84 / -1.13     -0.52 / -0.05     -0.15 / -1.16     -0.98 / -1.24
1.2    -0.22 / -1.30     -0.31 / -0.30     +0.01 / -0.52     -0.25 / -1.29
1.3    -0.01 / -0.85     -0.07 / -0.63     -0.19 / -0.21     -0.37 / -1.09
=====  ================  ================  ================  ================

Cutting the standing time alone (attempt 9 below) cut the offset's change
across the range by a third to a half at every corner (2.8 to 1.3 states
at tt), but it took 1 dB of SNDR from ff_cold (30.37 to 29.33 dB), where
the late start at low inputs had partly hidden the element's upward
bend. The bend itself had to go too. The attempts after
the ring was powered around the window are given in the following table,
as the model's SNDR, the THD of the own curve and the codes at 0.5 / 0.9 /
1.3 V (model bench, extracted loop, one run a corner).

====  ============================================  ==========================  ==========================  ==========================  ==========================
No.   Change                                        tt                          ss_hot                      ss_cold                     ff_cold
====  ============================================  ==========================  ==========================  ==========================  ==========================
9     Ring powered around the window, element as 8  36.48, -38.4, 88/160/235    30.47, -31.6, 63/126/182    33.99, -35.5, 53/120/191    29.33, -29.9, 133/213/307
10    As 9, standard pull-ups 0.84/0.2              not run                     30.45, -31.8, 43/88/130     not run                     30.45, -31.3, 90/148/212
11    As 9, lvt pull-ups 0.84/0.5                   not run                     30.51, -31.6, 51/100/144    not run                     29.84, -30.2, 109/171/244
12    As 9, lvt pull-ups 0.42/0.5                   not run                     26.49, -27.2, 48/94/132     not run                     30.67, -31.2, 108/171/242
13    As 9, floor of three segments, as built       36.38, -38.8, 108/171/237   34.93, -37.7, 73/128/180    36.44, -38.0, 66/130/193    35.13, -36.4, 169/243/323
====  ============================================  ==========================  ==========================  ==========================  ==========================

Attempts 10 to 12 show that the pull-ups set the slow corner's bend. The
next stage switches once its input has fallen to about the supply less
the pfet's threshold, so a weaker or higher-threshold pull-up lets the
native's drain fall further
before the state ends, and the native leaves saturation at the top of the
range (design review, finding E3). Standard-threshold pull-ups cost 30
percent of the codes at ss_hot and took its span under 96 codes.
Attempt 13 adds floor current in place of pull-up strength: three 5 um
segments carry about 1.3 uA. The floor's share of the falling current is
largest at low inputs and at the slow corners, so it lifts the bottom of
the curve where the native's square law and the slow corner's late
saturation both bent it, and the curve straightens at both ends of the
process. It also holds a falling node's low level against the lvt
pull-ups' leakage at ff and 85 C, which made the latches read bubbles there
(section 7). The span at ss_hot fell from 119 to 107 codes, under the
110-code target but over the 96 of the span row. Attempts 9 to 13 ran with
the latches switched with the ring's frame; the element as built, with
the latches powered while the converter is enabled (section 2.5) and
tripping near 0.8 of the supply (section 3), gives the figures of section
6.8 in the CI run (34.15 dB at tt, the lowest).

2.5 Ring and latch power
------------------------

Stopped, the ring's lvt pull-ups leak. The schematic loop drew 6.06 uA
with start low at ff, 1.98 V and 85 C, and the latches 1.38 uA, for 95
percent of every frame and all the time that enable is low. The ring and
the latches now have their own rails behind high-threshold pfet switches
(``analog/miyrin_core.spice``). The standard pfet leaks 57 nA/um there
and the high-threshold one 0.1 nA/um. The rails are given in the
following table.

=============  ==========================================  ==============================
Rail           Powered                                     Switch
=============  ==========================================  ==============================
vlatch         ring_on high: from edge 5 of an enabled     20 x 5 um pfet_01v8_hvt
               frame to edge 5 of the first frame with
               enable low
vring          stop_n high: from edge 5 to just after the  4 x 5 um pfet_01v8_hvt, and a
               freeze at edge 8                            minimum nfet to ground when off
=============  ==========================================  ==============================

ring_on is a new controller output (section 5). stop_n is track after the
latch clock buffers, so the ring keeps its supply until every latch has
closed, and it stands powered only from edge 5 to edge 7. The latches
track from edge 5, so the phase lines settle on the stopped ring before
armed releases the lap counters at edge 6, and they hold from the capture
to edge 5 of the next frame. While the latches are off, 17 minimum nfets
clamp the phase lines low, so no controller input floats, and one clamps
stop_n. The latch switch is wide because the latch clock drivers draw
about a milliampere at the close. With two 5 um devices the latch rail
fell to 1.22 V within a nanosecond of the close at ff and 85 C. The ring
rail is pulled to ground while off, and the ring's collapse then kicks the
hold node by about -10 mV after the capture (the convert bench's hold
drift figure, read on a 20 ns grid, shows part of it at the freeze).

The latches were first switched with the ring's frame, from edge 5 to
edge 10. That cost the typical power row. The gates bench read 6.90 uW at
1.3 V and tt (limit 6 uW), because the phase lines fell to the clamps at
edge 10 and the decoder toggled with them (about 8 pJ a frame in the
controller), and the latch rail took 1.2 pJ a frame to charge. The decoder
now sees the phase and the counters through latches that are open only
from the freeze to valid (section 5), which gave 6.08 uW, and the latch
rail now stays up while the converter is enabled. The ring's rail still
takes about 2.4 pJ a frame at tt (a run of the core alone on timed frame
signals at 1.3 V, schematic latches, extracted loop).

The standby bench (``benches/standby.py``) runs the converter at ff,
1.98 V and 85 C: enable low for 3 us after reset, then one frame at
1.3 V, the input with the most ring transitions. Its figures are given in
section 6.10.

3. Phase latches
================

Each of the 17 latches has an input transmission gate of minimum devices
into a storage node s, a storage inverter that follows s, and a keeper
that closes through a second transmission gate. The keeper loop closes
several gate delays after the input gate shuts, once the storage inverter
and the keeper have followed the frozen level, so a stale keeper never
writes back into s. In the fifteen held latches the keeper is switched
off while tracking, and a clocked-inverter slave stage passes the frozen
level to the phase line once track has fallen. The two tap latches (nodes
1 and 9) follow the ring and drive their phase lines directly.

clk and clk_b are a NOR3 and a NAND3 of track with the keeper and slave
gate lines, so at track rise no latch opens before the keeper and slave
gates have shut. stop_n is taken from the far end of the clock line
through four inverters, two of them long, so the start gate can stop the
ring only after every latch has closed.

The storage inverters trip near 0.8 of the supply: an lvt pfet of
0.84/0.35 um, like the ring's pull-ups, against two minimum lvt nfets in
series, the lower one a diode, so that the pull-down needs s two
thresholds above ground. A node starts to rise as soon as its input has
fallen past the lvt pull-ups' threshold, and a falling node is slow to go
the rest of the way, more so at high supply and temperature. Latches that
read the fall lower down read it after the next node's rise: at a third
of the supply, as first built, the falling node was read about two states
(tt) to three states (tt, 1.98 V, 85 C) after the next node's rise, so
most latched words were one-bit bubbles, and at tt, 1.98 V and 85 C a
word of five equal pairs stood for 13 percent of the last two laps at
0.5 V. Read near the top, a fall comes before the next rise, so the
latched word has one equal pair and the states are of more equal width.
The trip follows the pull-ups' threshold as the ring's own switching
point does. A ratioed inverter of this kind resolves slowly near its
trip, so it follows s while tracking rather than deciding at the close.
Once the keeper loop has closed and s stands at a rail, an nfet shorts
the diode, so q_b holds at ground, and a pfet cuts the lvt pull-up, which
leaks about 0.4 uA against a high s at ff, 1.98 V and 85 C; a minimum
high-threshold pfet holds q_b high for a low s.

The trips and the shortest state are given in the following table. The
DC trip is that of the storage inverter alone (input at which its output
crosses half supply). The trip at the close is that of the latch block
alone with its inputs held at levels 0.02 of the supply apart for 40 ns
before the close, after a frame at the complementary levels; it is the
midpoint of the two levels between which the reading changed. The
shortest state is the worst of 0.5, 0.9 and 1.3 V over the last two laps
of single conversions of the core (extracted loop, the latches as first
built as the load), read at a level, as a fraction of a mean state, and
the five-pair share is the share of those laps in which a word read at
0.35 of the supply has five or more equal pairs. The shortest state at
the close trip is read at the trip at the close of the row above. All
are scratch runs.

=================================  =====  ======  =======  =======  ===========  ==========
Figure                             tt     ss_hot  ss_cold  ff_cold  tt, 1.98 V,  ff, 1.98 V,
                                                                    85 C         27 C
=================================  =====  ======  =======  =======  ===========  ==========
DC trip, built                     0.773  0.821   0.782    0.722    0.747        0.721
Trip at the close, built           0.77   0.83    0.81     0.73     0.75         0.73
Shortest state, read at 0.35       0.18   0.02    0.48     0.17     0.05         0.03
Shortest state, at the close trip  0.62   0.64    0.67     0.47     0.30         0.23
Five-pair share, read at 0.35      0.005  0.001   0        0.005    0.134        0.092
=================================  =====  ======  =======  =======  ===========  ==========

At ff, 1.98 V and 85 C the DC trip is 0.725 and the trip at the close
0.73. The ring reads in node order from a level of about 0.55 (ss_cold)
to 0.70 (tt, 1.98 V, 85 C) of the supply upward, and its states are most
even at about 0.8 (shortest state 0.48 to 0.78 of a mean state at every
corner read at 0.78), so a trip a little higher at the fast corners would
even the states there; the two attempts of section 7 that raised it cost
the typical power row. The storage devices' gate area on s rose from 0.25 to
0.42 um2, about 1.5 fF more on each ring node than the 3.9 to 4.5 fF of
the latch in section 6.2, which was not measured again.

The figures below come from scratch runs of the block alone with the
latches as first built (storage inverters clocked off while tracking,
trip near a third of the supply), and were not run again on the present
storage stage. Its ring nodes were driven from sources through 5 kohm onto 12 fF (0.5 ns rising and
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
1.6 mV (section 6.3).

5. Controller
=============

The controller (``rtl/miyrin_ctrl.sv``) holds a free-running 5-bit frame
counter, five sequencer flops, two 5-bit lap counters clocked by phase taps
1 and 9, the phase decoder and a code register. Reset loads the state after
edge 11, so edge 0 falls on the ninth rising clock edge after rst_n rises.
rst_n has no synchroniser and must not be released on a clock edge.

Only the frame counter runs on every clock edge. The sequencer's flops
change at edges 0 and 5 to 10 alone, so they run behind a
sky130_fd_sc_hd__dlclkp_1 clock gate open at those seven edges of twenty,
and the code register behind a second one open at edge 9 of an enabled
frame. The architecture put the sequencer on the free clock; the gate was
added when the routed controller missed the power row (below).

The controller is placed and routed by the kit's stock OpenROAD flow
(``scripts/flow_ctrl.sh``), once in the build (``make routed``), and the
routed netlist is typed out to SPICE by ``scripts/netlist_to_spice.py``
with the capacitance of each of its 572 nets from the flow's SPEF. The
gates bench simulates that netlist, with its clock buffer and the flow's
repair buffers. The project's own synthesis (``make gates``, 376 cells
before the sequencer's clock gate) with an estimated wire load of 0.2 fF
plus 1.1 fF a fanout pin, fitted to an earlier routed block (1609 fF
estimated against 1576 fF extracted), is kept as the pre-layout netlist
and is not run in CI.

The kit's SPICE netlists of the standard cells carry no junction areas, so
the inner nodes of a flip-flop hold only gate and overlap charge, about
1 fC. Each cell that the controller uses is therefore extracted from its
layout in the kit by magic, with junction areas and perimeters and every
coupling capacitor inside the cell (``scripts/extract_cells.py``, run by
``make routed``). The extracted cells carry the suffix ``_extracted``,
because the kit's own library is loaded in every simulation and ngspice
keeps the first definition of a subcircuit. The 81 cell types of the
routed netlist extract with the kit's pin order and device count, which the
script checks.

The sequencer drives ring_on, which powers the phase latches and, through
their delayed track, the ring (section 2.5). ring_on and track rise at
edge 5 of an enabled frame and track falls at edge 8. ring_on stays high
while enable stays high and falls at edge 5 of the first frame with enable
low. track stays low between frames, so no latch follows a ring node that
is losing its supply. Until ring_on was added, track rose at edge 11 and
stayed high between frames.

The decoder takes the phase and the two counters through 27 latches
(sky130_fd_sc_hd__dlxtp_1 in the routed netlist) that are open from the
freeze to valid, edge 8 to edge 9. They close after the code register has
loaded, on the value that it loaded, so the decoder evaluates once a
frame, and not when the counters clear or the phase lines fall.

Three decoder points differ from a first reading of the frame.

* The middle pair of a one-bit bubble sits on the bubble bit itself, whose
  level reads the other half of the lap. Its polarity is taken inverted,
  which puts the state between the outer pairs rather than 17 states away.
* Only the trusted counter may saturate the code. The other counter may
  have taken a runt edge from a latch that closed on its tap.
* The phase and the counters reach the decoder through latches that open
  only once track has fallen, so the decoder's adders do not toggle with
  the ring.

The testbench (``rtl/tb_miyrin_ctrl.sv``, ``make logic-sim``) runs the RTL
against a behavioural ring with codes across and above the range, enable
dropped at every edge of a frame, reset mid-frame and a check that no
output is unknown after reset. Reset is asserted 100 ns after every edge of
a frame and released 100 ns later, so it is released between every pair
of frame edges. It ends with 146003 passed, 0 failed. The logic bench of
the converter's configuration (``benches/logic.py``) builds it through the
Makefile's rule and reports its failed checks and unknown outputs for the
logic_bench and logic_reset rows. Its planted fault
(``tests/faults/decoder_guard.patch``) types the decoder's guard around
counter A's tap states as one state instead of four, and 20 checks of the
tap-lag conversions then fail.

The flow (``scripts/flow_ctrl.sh``, ``flow/config.mk``) takes the
controller through the kit's stock OpenROAD flow with the slow corner (ss,
1.60 V, 100 C) and the fast corner (ff, 1.95 V, -40 C) loaded, a 5 percent
derate on early and late paths in the SDC, and clk and the two tap clocks
in their own asynchronous groups. The tap clocks are timed at a 20 ns
period, under the fastest lap (55.6 ns at ff_cold). Clock-tree synthesis
did not finish on the tap clocks, which also feed the decoder, so only clk
gets a tree. The tap lines stay as the phase latches drive them. The flow
bench (``scripts/flow_report.sh``) reports on the build's run. In the CI
run of section 6.3 it gave no route violation, a worst setup slack of
+16.76 ns and a worst hold slack of +0.206 ns over both corners, with 667
cells (tap and fill cells included), and a skew on clk of 0.53 ns with the
SPEF loaded and the slow corner. Before the ring_on output and the decoder
latches it gave +16.77 and +0.24 ns with 660 cells, and a skew of 0.45 ns
between a sequencer flop behind its clock gate (0.72 ns) and the code
register's clock gate (0.25 ns) (``signoff sim signoff/miyrin.toml
flow``).

The routed controller first missed the power row. With the flow as it
stood, a clock tree of clkbuf_16, a delay cell (clkdlybuf4s15_1) on every
port and the sequencer on the free clock, the gates bench's frame at 0.9 V
took 6.94 uW in the controller (one deck, ``signoff sim ... gates --corner
tt``, extracted loop). A tree of clkbuf_1 brought that frame to 3.94 uW
and the power row to 6.29 uW at 1.3 V (core 2.22 uW, controller 4.06 uW),
still over 6 uW. Leaving the ports unbuffered moved the phase lines' load
from the delay cells to the phase latches and gave 6.26 uW (core 2.32 uW,
controller 3.94 uW). An activity estimate of the routed block in OpenSTA
(Liberty at tt, one frame's toggles from Icarus at 235 states, a
design-time run not kept in the project) put the two clock trees at
about 0.5 uW and the five sequencer flops at about 0.45 uW. CTS splits
the free clock into a register net and a clock-gate net and builds a tree
on each, six to eight buffers in all, every one switching on every edge,
for seven to eleven sinks within a few tens of microns. Two changes
were made together: the sequencer's clock gate (above), and a post-CTS
step of the flow (``flow/clock_root.tcl``) that removes the tree's buffers
and lets one clkbuf_2 at the sinks' mean position drive them all. The
power row then read 5.47 uW at 1.3 V (core 2.26 uW, controller 3.21 uW)
and the controller took 3.35, 3.15 and 3.21 uW in the frames at 0.5, 0.9
and 1.3 V, with the codes unchanged (85, 160, 235). With the bench's final
step bound of section 6.4 the CI run then gave 5.50 uW. With the switched
rails and the decoder latches (sections 2.5 and 5) the CI run of section
6.3 gives 5.9955 uW (core 2.42 uW at worst, controller 3.36 uW on
average).

6. Recorded runs
================

6.1 Lap period against input
----------------------------

The drawn loop's extraction with its latches and phase-line wire ran
freely (sample, run and track held high) at 9 inputs. The code is 34 times
500 ns over the lap period. A degree-5 fit through the points was driven by
a -1 dBFS sine, with no quantisation.

These curves and their harmonics were made by an earlier version of
``scripts/loop_curve.py`` (``--extracted --table``, one run a corner, at
commit 16ceb2f), which the present version no longer makes. A
free-running lap does not start as a conversion does (design review,
finding E6), so the converter's own curve, its harmonics and its SNDR are
the model's. The figures of this section are kept as the record of the
free-running loop and of the attempts of section 2.3, and the datasheet's
plot of code against input is drawn from them. Lap periods and codes are
given in the following table.

=====  ========  =======  =========  =======  ========  =======  =========  =======
Input  tt lap    tt code  ss_cold    ss_cold  ss_hot    ss_hot   ff_cold    ff_cold
(V)    (ns)               lap (ns)   code     lap (ns)  code     lap (ns)   code
=====  ========  =======  =========  =======  ========  =======  =========  =======
0.5    189.7     89.6     311.3      54.6     262.8     64.7     127.2      133.6
0.6    160.1     106.2    243.7      69.8     213.3     79.7     111.8      152.0
0.7    137.4     123.7    198.1      85.8     178.5     95.2     99.0       171.6
0.8    119.7     142.0    165.4      102.8    153.2     110.9    88.4       192.4
0.9    105.7     160.8    141.2      120.4    134.4     126.5    79.4       214.1
1.0    94.5      179.8    122.8      138.4    120.1     141.5    71.9       236.5
1.1    85.6      198.7    108.7      156.3    109.0     156.0    65.5       259.4
1.2    78.3      217.2    97.9       173.7    100.2     169.7    60.2       282.6
1.3    72.3      235.1    89.5       189.9    93.1      182.5    55.6       305.8
=====  ========  =======  =========  =======  ========  =======  =========  =======

The harmonics of the sine passed through each curve, and the largest
deviation from the line through the end points, are given in the following
table.

========  ===========  ===========  ===========  =========  ===================
Corner    Gain         2nd (dBc)    3rd (dBc)    THD (dBc)  Largest deviation
          (codes/V)
========  ===========  ===========  ===========  =========  ===================
tt        181.8        -40.7        -41.6        -38.1      -2.3 codes at 0.7 V
ss_cold   169.2        -37.5        -39.0        -35.2      -2.6 codes at 0.7 V
ss_hot    147.3        -33.2        -41.9        -32.6      +3.2 codes at 1.0 V
ff_cold   215.2        -30.7        -45.6        -30.6      -5.8 codes at 0.8 V
========  ===========  ===========  ===========  =========  ===================

The curve bends down at ss_hot and up at ff_cold, and tt and ss_cold lie
between. The spans are 145 (tt), 135 (ss_cold), 118 (ss_hot) and 172
(ff_cold) codes. These runs have the phase latches of section 3, whose
wider storage nfet lowered every code by 4 to 5 percent against the
earlier latches (tt 93.6 / 169.2 / 247.1 at 0.5 / 0.9 / 1.3 V) and moved
the THD by at most 1.3 dB (tt -39.4, ss_cold -35.8, ss_hot -31.3 and
ff_cold -30.6 dBc before).

6.2 Node and hold capacitance
-----------------------------

The capacitance of ring nodes n8 and n7 at tt was taken from AC runs of
miyrin_core with the loop static, in the flat band from 1 to 10 MHz
(``scripts/loop_curve.py --node-cap``). Above 5 GHz part of each load
hides behind the resistance of a switch, so the figure there is lower.
The split of the schematic figure was made by AC runs with one load
removed at a time, and is given in the following table (fF), with the
total of the extracted loop beside it.

========  =========  ==========  =====  ===========  =========
Node      Schematic  Next gates  Latch  Own drains   Extracted
          total                                      total
========  =========  ==========  =====  ===========  =========
n8 high   13.42      4.90        4.49   4.04         19.65
n7 low    26.30      6.22        3.85   16.22        32.03
========  =========  ==========  =====  ===========  =========

A low node reaches the element's floor and starved legs through its open
switches, so it carries their inner nodes too. The high figure (19.7 fF
extracted) is the one that sets the falling edge, just inside the 20 fF
budget.

The capacitance on vhold without the hold units, and its ratio to the hold
capacitor, are given in the following table (tt, extracted loop, loop
static, ``scripts/loop_curve.py --hold-ratio``). With the loop running, a
lock-in at 0.2 GHz gives the same total within 2 percent.

=====  ========  ===============  =====  ===================  ============
vin    Total     Starving gates   Wire   Switch and dummies   Hold / total
(V)    (fF)      and vctrl line   (fF)   (fF)
                 (fF)
=====  ========  ===============  =====  ===================  ============
0.5    98.3      76.0             20.0   2.2                  37.0
0.9    105.9     82.8             20.0   3.2                  34.3
1.3    106.7     83.6             20.0   3.1                  34.1
=====  ========  ===============  =====  ===================  ============

The shorter native device takes about 40 fF less than the first build's,
so the two MIM units now hold more than thirty times the load.

6.3 Converter at the four corners
---------------------------------

The whole converter runs in the benches of ``signoff/miyrin.toml`` with
the delay loop as its extraction and the other analog blocks as
schematics. convert drives the controller RTL in Icarus through d_cosim,
whose frame outputs reach the core through kit buffers. mid and ramp drive
the frame signals from timed sources through kit buffers and decode the
code as the controller does (section 6.5). gates uses the controller's
routed standard-cell netlist. The figures of the CI run on a clean clone are
given in the following table.

=========================  ========  ========  ========  ========
Figure                     tt        ss_hot    ss_cold   ff_cold
=========================  ========  ========  ========  ========
convert code at 0.5 V      108, 108  74, 73    67, 67    169, 169
convert code at 1.3 V      236       180       196       321
convert code at 0.9 V      170, 170  128, 128  132, 131  242, 241
ramp span (codes)          128       107       130       153
ramp smallest step         1         1         2         0
ramp conversions           19        17        21        23
mid sigma (LSB, 30 runs)   0.54      0.61      0.61      0.63
convert hold drift (mV)    7.39      5.23      5.08      8.15
=========================  ========  ========  ========  ========

The two codes at 0.5 V are the first conversion after reset, which starts
from the operating point, and the fourth, and the two at 0.9 V are the
third and the fifth. Every repeat agrees within one code, and every mid
run was accepted by its own check. Every conversion of convert latched
one equal pair, with counters that agree. The hold drift includes the
kick of the ring rail's collapse after the capture (section 2.5). The
function row at ff, 1.98 V and 85 C (function_hot) is met, and the fine
bench's twenty conversions 0.7 mV apart from 0.5 V read 122 to 123 at tt,
1.98 V and 85 C and 160 to 162 at ff, 1.98 V and 27 C, one equal pair in every conversion and no code falling.

The gates bench at tt, with the controller as its routed netlist of
extracted standard cells and SPEF wire loads (section 5), converted 0.5,
0.9 and 1.3 V to 107, 170 and 235 and took 5.9594 uW at worst over the
three frames (core 2.44 uW at worst, controller 3.32 uW on average). The
delay loop's configuration gave loop_span of 127.5 (tt), 106.9 (ss_hot),
128.9 (ss_cold) and 160.3 (ff_cold) codes. These are the figures of the
last CI run, the last of the last table of this section. An earlier whole run,
before the routed controller and the model, took 31.1
minutes on an 8-core machine that was idle but for one flow run at the
lowest priority. Each bench's wall time in that earlier run is given in
the following table.

==========================  ================  ===================
Bench                       Wall time         Time-out (minutes)
==========================  ================  ===================
gates, three decks at tt    27.1 min          60
ramp, tt and slow corners   8.8 to 11.9 min   50
ramp, ff_cold               16.7 min          50
convert, each corner        5.7 to 12.9 min   30
mid, each of 120 runs       0.3 to 1.2 min    6
logic                       0.2 min           2
loop, each corner           11.5 to 12.8 min  30
==========================  ================  ===================

The planted faults rerun their rows after every row has finished, which
took 3.7 minutes. The flow bench was added after this run. Run alone
(``signoff sim signoff/miyrin.toml flow``) it took 3.2 minutes on one
core, and 3.5 minutes in the next whole run, which took 32.1 minutes and
gave the same figures for every other row.

The length of the run is set by its total work more than by any one
bench. A whole run took 226 CPU minutes (``time`` of ``.ci/run``) before
KLU and 193 after it, so eight cores need at least 24 minutes even when
every core is busy throughout. The gates bench, whose three decks take
about 19 minutes each when run alone, cannot start before the set-up
(2.5 minutes), and the planted faults rerun their rows after every row
has finished (3 to 5.5 minutes for the function row at four corners). The attempts to shorten
the run are given in the following table (whole runs on a clean clone of
an idle 8-core machine).

======================================================  ===============
Change                                                  Whole run (min)
======================================================  ===============
Benches as in section 6.5, earlier latches              31.6
gates and ramp listed first, the converter's            36.5
configuration on six cores and the loop's on two
All cores again, the ramp's straddles in up to four     36.5
decks side by side, KLU in the mid and ramp decks
Straddles in two decks side by side                     31.1
The flow bench added                                    32.1
======================================================  ===============

With the straddles in one deck, the ramp at ff_cold (1352 s for its 20
straddles) finished last. With four decks for each corner, up to sixteen
ramp decks shared the cores with the gates decks, which then took 30.6
minutes. Two scratch changes to the gates deck were measured and not
kept. A second sine pair in quadrature on the step ceiling, so that the
bound would not relax where the first pair's third derivative passes
zero, left the pace through the window unchanged, so the 29 percent of
rejected time points do not come from the ceiling. Device bypass
(``.option bypass=1``) ran the window about a fifth faster, but it moved a
mid run by 0.24 of a state, as much as KLU did. It was later run through
the counter check of section 6.4 together with a looser step bound, and
both are now used in the gates bench. KLU took a fifth off four mid
runs and moved their codes by 0.02 to 0.25 of a state, less than a
tighter trtol and reltol moved them (0.23 to 1.86), so the timed-frame
decks use it. A run of 25 minutes would need the rows done within
about 19 minutes, that is about a quarter less CPU time and gates decks
that no other deck slows down. No change of solver or step control tried
here gives that without a check of its own, and the rows and their
samples are the specification's.

The routed controller (section 5), the model and latch benches and the
model's planted fault were then added, and the loop bench was shortened to
1.1 us at a 1 ns output grid (83 s of CPU at tt). The whole runs that
followed are given in the following table (clean clone, empty HOME, idle
8-core machine, ``time`` of ``.ci/run``, CPU as user plus sys).

======================================================  ===========  =========
Change                                                  Whole (min)  CPU (min)
======================================================  ===========  =========
Flow in the build on one core, gates on the routed      35.9         237.5
netlist, every configuration on all cores, model
decks four at a time, latch taps side by side
The converter's configuration on five eighths of the    37.0         182.9
cores and the loop's on one, model decks two at a
time, latch taps in turn, the flow on every core
KLU in the convert deck and the model's conversion,     32.4         175.9
gates step bound 500 ps, model decks three at a time
Model decks four at a time, the longest first, the      24.0         158.1
converter's configuration on three quarters of the
cores
Ring and latches on switched rails, decoder latches,    38.1         195.5
standby rows with the routed controller, function
row at ff and 85 C
Standby bench with the controller in Icarus             31.3         210.6
Decks gated at one and a half times the cores, the      33.8         237.3
converter's configuration on as many
Decks gated at the cores and a quarter, the             30.5         202.7
converter's configuration on three quarters of the
cores
The converter's configuration on as many slots as       27.0         186.7
cores
As above, latch_dip's time-out 8 minutes                25.4         173.8
Latches tripping near 0.8 of the supply (section 3),    64.6         447.2
the fine bench at two corners
Device bypass in every timed-frame deck and convert,    65.0         456.7
loop bench to 0.85 us, time-outs at three times, the
latch fault on function_hot
The model's block runs and mid conversion without      59.3         399.1
bypass
======================================================  ===========  =========

The first of these runs spent a third more CPU than the second for the
same work. On this machine a deck's CPU time grows steeply once more decks
run than about three quarters of the cores: one mid run (sample 1 at tt)
took 16 to 21 s of CPU with two or four runs at once, 26 to 32 s with six,
42 to 54 s with eight and 59 to 65 s with sixteen (``/usr/bin/time``,
copies of one deck). The benches gates, ramp and model run several decks in
the single core slot that the whole run gives each bench and corner, so
the first run kept twelve to twenty decks busy on eight cores. The second
spent 21.6 minutes on the rows and 13.1 on the planted faults. Each fault
reruns its row at every corner on its share of the whole run's cores
(their number over the three faults), so with five cores the model's
corners ran one or two at a time and set the faults' time. The last run
spent 2.5 minutes on set-up and the build, 16.9 on the rows and 4.6 on the
planted faults.

The latches of section 3 made every deck of the core longer, and the fine
bench added forty conversions: the whole run took 64.6 minutes and 447.2
CPU minutes. In it the model bench at ff_cold took 14.1 minutes of its
time-out of 20, latch_dip 7.5 of 8, fine 9.9 of 12 and the ramp at ff_cold
31 of 50, past half of each. A whole ``.ci/run`` of the next commit on
another machine of this kind ended with make test failing after 75
minutes; only the end of its log was kept, so which check failed is not
known, but a machine a sixth slower takes latch_dip past its time-out.
Each time-out is now at least three times the bench's time in a whole run
on 8 cores. The following were measured on copies of mid sample 1, run two
at a time so that both saw the same machine (``/usr/bin/time``, user
time). Device bypass (``.option bypass=1``) took 45.5 s to 31.4 s and
31.6 s to 23.8 s at tt, and 87.8 s to 61.9 s at ff_cold, where the fine
code moved from 242.46 to 242.30. Gear integration took 31.4 s to 42.2 s
at tt. At ff_cold a time point takes about twice the Newton iterations
that it takes at tt, and neither itl4 of 30, abstol of 100 pA, vntol of
100 uV, chgtol of 1 fC nor the phase-line loads left out saved time
there; xmu of 0.3 moved the fine code by six states. The loop bench now
stops at 0.85 us, after the slowest loop's second lap (0.72 us at
ss_cold and 0.5 V), with the same figures. The latch fault reruns
function_hot, one convert run, in place of the function row at four
corners; it read 0 there.

With bypass in every timed-frame deck, the model's included, the whole
run took 65.0 minutes and 456.7 CPU minutes, so its CPU time did not fall.
The machine's own pace moved more than bypass saves: the same tt mid deck
took 27.7, 38.2 and 45.5 s of user time at different hours of one day,
alone or beside one other deck, and copies of it stopped at 3.9 us took
29 s one at a time, 20 to 35 s eight at a time and 31 to 35 s twelve at a
time, with no
growth with the number of runs of the kind measured earlier. In that run
the model's block runs at ff_cold agreed on one latch read (0.63 of the
supply) only within 0.22 ns, against 0.42 ns at 0.72 of the supply
without bypass, and the model gave 33.26 dB there in place of 34.18 dB, under the stretch goal, with a DNL of 1.53 LSB. The model's
block runs and its mid conversion therefore run without bypass, as
before: the model's sub-state timing is what its figures rest on, and the
conversions of the other benches moved by at most one code with it. The
next run, on a clean clone with an empty HOME, took 59.3 minutes and
399.1 CPU minutes and gave the model's figures of the run before bypass
in every row; its other figures equal those of the run with bypass
everywhere. It is the run of this section's first table, section 6.8 and
the README. In it the longest run of each bench was: the ramp at ff_cold
30.2 minutes (time-out 90), gates 15.9 (60), the model at ff_cold 13.5
(60), convert at ff_cold 8.6 (45), latch_dip 7.7 (30), a mid run 2.0
(10), and the loop's configuration's loop bench at ff_cold 10.9 (45); the
planted faults took 16.4 minutes. A whole run of the next commit, whose
changes are comments and documents only, gave the same figures in every
row in 81.6 minutes and 562.6 CPU minutes; its ramp at ff_cold took 40.8
minutes. The whole run stays over the budget of 30 minutes and 200 CPU
minutes.

The switched rails and the decoder latches made every deck of the
converter longer, and the standby and hot function rows were added.
signoff starts the rows at a corner with ``at`` only after those at the
locked corners, so the standby bench with the routed controller (12
minutes of one core) ran alone at the end of the next run, which took
38.1 minutes; the figures of the first table of this section and of
section 6.8 are that run's. With the controller in Icarus in that bench
the run took 31.3 minutes and 210.6 CPU minutes, with the same figures
for every other row. In that run the model bench's nine curve runs at
ff_cold took 597 s of analysis run alone and 1183 s in the whole run, where
four model corners of four decks each and the latch taps ran at once,
about twenty decks on eight cores. Copies of one mid deck run together on
the idle machine took 18.7 s of CPU each alone, 19.7 to 21.5 s with four
to twelve at once, and 28.3 s with sixteen (``/usr/bin/time``), so the
machine is used fully up to twelve runs and loses time past that. The
benches' decks then started only while fewer ngspice runs than one and a
half times the cores were under way on the machine, signoff's own deck
runs included (``benches/converter_deck.py``), and the converter's
configuration ran on as many slots, so that each planted fault would rerun
its row at four corners at once. The model's decks ran faster (its curve
runs at ff_cold in 843 s of analysis in place of 1183 s), but signoff
then ran twelve mid runs at once, which never wait, the ramp's decks
waited behind them, and the ramp at ff_cold finished last: the run took
33.8 minutes. With the gate at the cores and a quarter and the
converter's configuration on three quarters of the cores again, the run
took 30.5 minutes and 202.7 CPU minutes: 2.6 on set-up and the build,
21.4 on the rows and 6.5 on the planted faults. The model's four corners
took 5.1 minutes in place of 6, but the mid runs left cores idle, at
most six at a time. With the converter's configuration on as many slots
as cores the run took 27.0 minutes and 186.7 CPU minutes: about 2.6 on
set-up and the build, 19.5 on the rows and 5.0 on the planted faults. Its
figures equal those of the 38.1-minute run in every row and model record
but hot_core_power, which now comes from the bench with the controller in
Icarus (7.9037 uW). It is the run of the figures in this section's tables,
section 6.8 and the README. In it the longest run of each bench was: gates
10.4 minutes (time-out 60), ramp at ff_cold 15.9 (50), convert at ff_cold
4.7 (30), model at ff_cold 4.5 (20), latch_dip 3.4 (6, now 8), a mid run
0.8 (6), standby 0.6 (10) and logic 0.3 (2); the loop's configuration's
loop bench at ff_cold 8.4 (30). The next run, with only latch_dip's
time-out changed, took 25.4 minutes and 173.8 CPU minutes and gave the
same figures in every row; its latch_dip took at most 3.2 minutes.

The CPU time of each bench at one corner, run alone with
``signoff sim signoff/miyrin.toml BENCH --corner C`` on an idle machine
unless noted, is given in the following table.

===========================  ===========  ===========  ===========================================
Bench                        tt (min)     ff_cold      Note
===========================  ===========  ===========  ===========================================
mid, 30 runs                 11.7         20.2         eight runs at once
ramp                         5.8          13.7         the straddles in two decks side by side
convert                      2.0          3.9, 2.8     2.8 with KLU, beside the three gates decks
latch_dip                    1.5          1.9          both taps side by side
model                        5.4          10.3         decks four at a time, alone, on the
                                                       element as built
standby                                   0.56         at ff, 1.98 V, 85 C, controller in Icarus
gates, three decks           28.2, 20.1                250 ps beside one deck, 500 ps beside the
                                                       convert and model runs (section 6.4)
loop, its own configuration  1.4                       one deck
flow, in the build           3.6                       one core; 4.2 CPU minutes on four
===========================  ===========  ===========  ===========================================

The model bench runs again at every corner for its planted fault, and the
convert bench once, at ff, 1.98 V and 85 C, for the latch fault, which is
aimed at the function_hot row.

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

On the routed controller (section 5) the bound was loosened and the window
narrowed to shorten the bench: a 0.8 GHz pair holds the step under about
250 ps (the 80 ps bound scaled by the frequency), from 5 ns before edge 7
to 12.5 ns after edge 8, and
``.option bypass=1`` skips the idle controller's devices. The three
conversions were run under both controls on the same routed netlist
before the power changes of section 5, each deck a run of its own, as
given in the following table (``signoff sim signoff/miyrin.toml gates
--corner tt``, extracted loop, KLU in both).

=================================  ==========  ============  ================================  =================
Step control                       Codes       Counters      Core, controller (uW)             Analysis time (s)
=================================  ==========  ============  ================================  =================
under 80 ps, window 10/30 ns       85 160 235  3, 5, 7 each  1.07 3.67, 1.64 3.95, 2.21 4.03    1522, 1509, 1620
under 250 ps, window 5/12.5 ns,    85 160 235  3, 5, 7 each  1.07 3.63, 1.65 3.94, 2.22 4.06    615, 634, 661
bypass
=================================  ==========  ============  ================================  =================

The codes and both counters agree in every conversion, and the frame power
moves by at most 0.05 uW (0.8 percent) at 1.3 V. The 80 ps runs shared
the machine with four to six other decks, the others with up to three, so
the 80 ps times carry more load.

On the final routed netlist the bound was loosened once more, to a 0.4 GHz
pair (about 500 ps), against the 250 ps runs of the same netlist, as given
in the following table (same bench and corner, each run beside up to three
other decks).

=================================  ==========  ============  ================================  =================
Step control                       Codes       Counters      Core, controller (uW)             Analysis time (s)
=================================  ==========  ============  ================================  =================
under 250 ps, window 5/12.5 ns,    85 160 235  3, 5, 7 each  1.14 3.35, 1.67 3.15, 2.26 3.21    527, 558, 560
bypass
under 500 ps, window 5/12.5 ns,    85 160 235  3, 5, 7 each  1.15 3.35, 1.67 3.16, 2.26 3.24    374, 384, 403
bypass
=================================  ==========  ============  ================================  =================

The codes, counters and latched phases agree, and the power row moves from
5.474 to 5.497 uW. The bench keeps the 500 ps bound.

6.5 Bench run times
-------------------

Each bench was run before and after its shortening on the same netlists:
the delay element of attempt 2 (section 2.3) with the estimated ring wire
loads, and the models of the first mismatch sample at tt, with the nominal
ff_cold models for the ramp at ff_cold. The runs were made with
``signoff sim signoff/miyrin.toml BENCH --corner tt`` and with the benches'
own decks, on a machine shared with other simulations, so the CPU times
carry some load and the iteration counts do not.

In a deck that runs the controller in Icarus, the d_cosim devices make
ngspice lower trtol from 7 to 1 for the whole run. The 500 ns window took
63 percent of the time points of a mid run and 59 percent of a convert
run. A mid run spent a further 18 percent between reset and the first
frame, and convert spent 23 percent in the idle time after each window. In
a gates deck the window, whose step was then bounded under 80 ps (section
6.4), took 85 percent of the time points and about 930 of 1120 s of CPU.

The code depends on the step control. At tt, mid sample 1 read 246.0 with
trtol 7, 238.6 with trtol 1 and 236.4 with trtol 0.3. The benches without
the controller therefore keep trtol at 1. At that setting, runs that
differ only in their breakpoints move a single sample by up to 3 codes,
which is as large as the mismatch.

mid and ramp now drive sample, run and track from timed sources through
kit buffers, and decode the code from the tap lines and the latched phases
as the controller does. Each mid run starts 100 ns before the sample edge
from a hold at 0.5 V, and stops 60 ns after the freeze. The ramp places
its conversions in 5 us frames, runs one deck at a time, and takes 5 even
inputs and every boundary straddle. convert and gates let the step grow to
100 ns between clock edges, and the gates window is unchanged. The time of
each bench before and after is given in the following table.

====================  ==============  ==============  ==========================
Bench                 Before CPU (s)  After CPU (s)   Iterations before, after
====================  ==============  ==============  ==========================
mid, one run          25.6            16.1            17737, 13313
convert, tt           138.6           132.1           83752, 79258
ramp, tt              1151            566             686143, 355655
ramp, ff_cold         1428            855             1067860, 609566
gates, three decks    3439            3300            157265, 153854
====================  ==============  ==============  ==========================

The figures of the same runs are given in the following table. The
changes of one to three codes come from the step control of the ring.
mid_sigma read 0.63 with the old bench and 0.85 with the new one over the
same 30 seeds, at means of 238.47 and 238.49.

==============================  ===================  ===================
Figure                          Before               After
==============================  ===================  ===================
ramp tt span, top, min step     173, 324, 0          172, 322, 1
ramp ff_cold span, top, step    214, 442, 0          213, 442, 1
gates codes                     150, 236, 320        150, 236, 320
gates power (uW)                6.1523               6.1512
==============================  ===================  ===================

The gates bench, whose three decks run side by side, took about 19
minutes on its own with the 80 ps step bound and the synthesis netlist.
On the routed netlist with the looser bound of section 6.4 it took 9.7
minutes and 28 CPU minutes on its own (``signoff sim signoff/miyrin.toml
gates --corner tt``).

6.6 Runs outside CI
-------------------

These runs were made once with the extracted loop, by ``make rails`` and
``make crossings`` (``benches/outside_ci/crossings.toml``), on the element
with a floor of four segments and before the ring and the latches had
switched rails (section 2.5). They were not run again on the element as
built.
Conversions at the ends of the supply (``benches/rails.sp``) are given in
the following table.

========  ==========  =======  ==========  =======
Corner    At supply   0.9 V    At 0 V      0.9 V
========  ==========  =======  ==========  =======
ff_cold   465         224      96          224
ss_hot    226         132      28          132
========  ==========  =======  ==========  =======

The code at the supply stays under 511 at ff_cold, so overflow never rose,
and every conversion after a rail was right.

Each block's shortest bench ran at the crossings of the specification's
ranges: the loop bench for the delay loop, and the mid bench for the
sample switch, the latches and the converter as a whole. The figures are
given in the following table.

========================================  ==========  ========  ==========
Crossing                                  Loop span   Mid code  Mid settle
                                          (codes)               (mV)
========================================  ==========  ========  ==========
ss, 1.62 V, -40 C, typical passives       150.6       132       0.069
ff, 1.62 V, 85 C                          172.4       211       0.156
ss, 1.62 V, 85 C, low passives            138.5       144       0.088
ff, 1.98 V, -40 C, high passives          151.7       206       0.163
========================================  ==========  ========  ==========

No block stopped working or missed a row at the crossings, so none was
added as a row.

6.7 Tap line dip at the latch close
-----------------------------------

When the freeze lands on a tap's falling edge, the tap latch can pass a
runt to its counter, which then counts a second rising edge. The decoder
must then take the other counter, and the latched phase may move by one
state at most. The latch_dip bench of ``signoff/miyrin.toml``
(``benches/latch_dip.py``) tests this on the phase latches with a tap node
that dips and recovers across the latch close.

The delay loop is replaced by ideal sources, each driving its ring node
through 5 kohm onto 12 fF with 2 ns states, 0.5 ns rising and 3 ns falling
edges, as in the block runs of section 3. The phase latches and the sample
switch are schematics, and the controller runs as RTL in Icarus through
d_cosim, with its frame outputs through kit buffers as in convert. Every
frame freezes the ring 20 ns before clock edge 8, one lap and 18 states
from the static state for tap A (node 1) or one lap and 26 states for tap
B (node 9). The tap node is then high, its falling edge is the next
transition, and the decoder trusts the other counter. The tap node dips by
a 3 ns fall to 0 V, 1 ns at 0 V and a 1.5 ns rise, with five starts
against the fall of the latch clock, which is timed in the run itself:
recovered 3.5 ns before the close, rising through the latch trip, at 0 V,
falling through the trip, and starting after the close. Each tap's five
frames form one deck, and the two decks run side by side.

Each code is compared with the code of the ideal frozen pattern, 52 for
tap A and 60 for tap B, rather than with a run without the dip. The ring
is still for 20 ns before the close, so that pattern is the only right
reading, and a run without the dip would judge the latches against
themselves. A dip that recovers before the close must give exactly that
code even though its counter has counted a second edge (row
latch_dip_clear, which also takes the dip after the close). A dip across
the close may give the next code, because a latch that reads the tap low
reads the tap's falling edge as done, which is the next state (row
latch_dip, at most 1 code).

The codes of tap A and tap B at each corner are given in the following
table (``signoff sim signoff/miyrin.toml latch_dip --corner C``, schematic
latches, ideal ring). Each column is one dip start, named by where the dip
is at the close. For the two trip crossings the level of tap A's node at
the close is given as a fraction of the supply.

=========  ========  ===============  =======  ================  =======
Corner     Before    Rising           At 0 V   Falling           After
=========  ========  ===============  =======  ================  =======
tt         52, 60    53, 61 (0.36)    53, 61   53, 61 (0.33)     52, 60
ss_hot     52, 60    53, 61 (0.50)    53, 61   52, 60 (0.30)     52, 60
ss_cold    52, 60    53, 61 (0.52)    53, 61   53, 61 (0.23)     52, 60
ff_cold    52, 60    53, 61 (0.25)    53, 61   52, 60 (0.40)     52, 60
=========  ========  ===============  =======  ================  =======

Every dip that recovered before the close gave its counter a second edge
and left the code exact, so the guard was exercised at every corner. No
dip across the close gave a counter a second edge, because the tap latch
either held its line low or closed before the line moved, and none moved
the code by more than one state. The latch's storage node lags the ring
node, so at the slow corners a rising tap node at half supply was still
read low. The latch clock fell 0.63 ns (ff_cold) to 1.17 ns (ss_cold)
after the clock source's edge 8, and up to 0.16 ns later in one frame than
in another at the same corner, so each dip's offset is taken from the
close of its own frame. The figures of the same runs are given in the
following table, with the CPU time of the two ngspice runs together.

=========  ============  ==================  ============  ==========
Corner     Code error    Code error, clear   Second edges  CPU (s)
=========  ============  ==================  ============  ==========
tt         1             0                   2             57.4
ss_hot     1             0                   2             63.4
ss_cold    1             0                   2             56.2
ff_cold    1             0                   2             74.9
=========  ============  ==================  ============  ==========

Only the state before each tap's falling edge was run. The state at its
rising edge, dips that stop short of 0 V, mismatch samples, the extracted
loop and the controller's standard-cell netlist were not.

6.8 Model of the converter
--------------------------

The model (``model/miyrin_model.py``) turns an input into a 9-bit count in
four steps, each with its source in the model bench (``benches/model.py``)
at the corner being judged:

* Held voltage. The input plus the switch's pedestal and the ring's
  kickback, fitted against the input from the block runs, plus kT/C noise
  of the hold capacitance, which an AC run of the sample switch reads.
* States passed by the capture. A degree-5 fit of the phase against the
  held voltage from the block runs, plus the jitter of the window. Each
  state adds S t / (2 I^2) to the variance of its edge time, with the
  current noise S and the current I of one element from .noise at its
  trip point.
* Places of the lap. The 34 states of a lap are as wide as the latches
  read them in the block runs, each fitted against the held voltage, and
  each is spread by the kit's threshold mismatch of the starving native
  (starved states) or of the lvt pull-ups (pulled-up states), one draw a
  place for the die.
* Decode. 34 laps plus the place in which the phase falls, clipped at 0
  and 511.

A block run is the converter core (extracted loop, schematic latches and
sample switch) on timed frame signals through kit buffers, as in the mid
bench. Its ring runs 0.3 us from the operating point, stops for 9.5 us as
in a frame, and then runs the measured window, at nine inputs from 0.5 to
1.3 V. The latches do not read a node at mid-rail: their storage inverters
trip near a third of the supply, and they shut a little after their clock
falls. The bench therefore takes the trip level and delay from the runs
themselves, as the pair at which the ring's count at the capture equals
the code of every run, with the widest common margin. The phase is counted
at 34 a lap from the start of the lap that holds the capture, so it is
smooth in the input, while the code steps at the places.

The transistor conversion of model_agreement is the second of two frames
at 0.9 V with the controller in Icarus. It and the block runs keep trtol
at 1 and the default largest step, and both solve with KLU and device
bypass (section 6.3). The Icarus
run first used the default solver. On the element of that time, with KLU
it gave the same code, counters and latched phase at ff_cold (213, state
9) and every model figure there unchanged, in about half the analysis
time (``signoff sim signoff/miyrin.toml model --corner ff_cold``), but at
ss_hot it read 125 in place of 126, so mid_error_lsb read 1 there. On the
element as built it reads 0 at every corner in the CI run. The element's
.noise is an estimate,
because ngspice has no periodic noise analysis, and it reads low: the
kit gives the fully-on thick-oxide floor devices negative thermal noise.
The jitter is at most 0.026 states rms at every corner, so even four times
the noise would not move the SNDR by a tenth of a decibel.

The figures of the model bench in the CI run on a clean clone (the run
of section 6.3, one run a corner, extracted loop) are given in the
following table.

===========================  ===========  ===========  ===========  ===========
Figure                       tt           ss_hot       ss_cold      ff_cold
===========================  ===========  ===========  ===========  ===========
sndr_db                      34.15        35.76        37.51        34.18
enob                         5.38         5.65         5.94         5.39
thd_db                       -34.89       -37.56       -39.11       -34.84
hd2_db                       -35.62       -43.90       -47.84       -34.90
hd3_db                       -43.95       -39.19       -39.91       -55.79
dnl_lsb                      0.558        0.690        0.450        1.011
inl_lsb                      2.398        2.051        1.684        3.304
THD of own curve (dBc)       -34.77       -38.26       -38.70       -34.62
THD of free-running (dBc)    -36.98       -41.17       -41.53       -33.17
mid-scale code, model        170          128          132          242
mid-scale code, transistors  170          128          131          241
codes at 0.5 / 0.9 / 1.3 V   108/170/236  74/128/180   68/132/197   168/242/321
latch trip (of vdd)          0.78         0.83         0.73         0.72
latch delay (ns)             -0.23        -0.92        -0.62        -0.07
common margin (ns)           0.43         1.30         1.23         0.42
hold capacitance (pF)        3.64         4.08         4.08         3.22
jitter at 1.3 V (states)     0.021        0.026        0.019        0.021
===========================  ===========  ===========  ===========  ===========

The model decodes each of the nine block runs to its own code at every
corner. The sndr row (30 dB) is met at every corner with at least 4.1 dB
to spare, and the sndr_stretch row (34 dB) with 0.15 dB at tt and 0.18 dB
at ff_cold. The THD rows of the table are those of a -1 dBFS sine through
the block runs' own curve and through the free-running curve,
unquantised. At tt and ff_cold the second harmonic sets the SNDR; at
ss_hot and ss_cold the third. The latches read a falling node before the
next node's rise (section 3), so the states of a lap span 0.70 to 1.58 of
the mean width at 0.5 V at tt, 0.95 to 1.28 at ss_hot, 0.74 to 1.56 at
ss_cold and 0.45 to 1.86 at ff_cold, and the largest DNL is about 1 LSB
at ff_cold only. At tt the model gives 34.15 dB, with its own curve's THD
at -34.77 dBc; the latches of the run before gave 36.35 dB at tt with a
THD of -38.58 dBc, on the same loop, and the model's curve moves by a
fraction of a state with the latches' load and level (attempts of the
entry on codes that fell, section 7), which its nine block runs fit
through a degree-5 polynomial.

These figures differ from those of attempt 13 in section 2.4 (for
example 35.13 dB at ff_cold there), which ran before the ring and the
latches had switched rails (section 2.5).

The planted fault of the model's row (``tests/faults/degeneration_length.patch``)
types the native's degeneration resistor 7.5 um long in place of 75 um,
in the element's schematic and in the drawn loop. In the CI run's fault
pass the model bench gave 29.21 (tt), 36.08 (ss_hot), 28.33 (ss_cold) and
25.64 dB (ff_cold) with it, so the sndr row caught it at three corners.
The model_agreement row cannot catch a circuit slip of this kind: the
model's curve and its mid-scale conversion are run on the same netlists,
so both move with it.

6.9 Transistor sine
-------------------

``make sine CORNER=C SINE_JOBS=2`` runs a coherent sine of 64 conversions
(13 cycles in 64 frames at 100 kS/s, about 20.3 kHz, -1 dBFS) through the
whole converter: the convert deck's netlist with the extracted loop and the
controller in Icarus, split over eight decks of eight conversions, each
after a skipped first conversion. Each corner was run once, outside CI,
on the converter with the phase latches as first built (trip near a third
of the supply), and was not run again on the latches of section 3. The
model's figures beside them in the following table are those of the CI
run of that time on the same circuit.

==========================  ==============  ==============  ==============  ==============
Figure                      ss_hot, sine    ss_hot, model   ff_cold, sine   ff_cold, model
==========================  ==============  ==============  ==============  ==============
SNDR (dB)                   33.55           35.15           34.33           34.12
HD2 (dBc)                   -37.02          -39.64          -35.12          -35.50
HD3 (dBc)                   -40.22          -39.98          -51.17          -46.83
THD (dBc)                   -34.71          -36.52          -34.91          -35.17
ENOB                        5.28            5.55            5.41            5.38
CPU (min)                   36.1                            84.3
==========================  ==============  ==============  ==============  ==============

At ff_cold the model and the sine agree within 0.21 dB, and their second
harmonics, which set the SNDR there, within 0.4 dB. At ss_hot the model
reads 1.60 dB above the sine, over the 1 dB within which the model's
figure may stand for the converter, so finding R9 of the design review
stays open at that corner. There 22 of the sine's 64 codes differ by one
or two from the model's noiseless code at the same held input, with no
trend across the range, and the sine's HD2 is 2.6 dB higher than the
model's. The sine has 64 samples, so its noise floor is coarse and its
harmonics carry the quantisation of a few codes, where the model's record
has 4096. Before the ring and the latches had switched rails, the same
runs gave 29.81 dB (ss_hot) and 29.99 dB (ff_cold), within 0.38 dB of the
model of that time.

The model's curve runs stop the ring after a first window of 0.3 us from
the operating point. In a scratch run of the model bench whose curve runs
started instead from the operating point with the ring unpowered (``signoff
sim ... model --corner C``, not kept), the model read 35.66 dB at tt and
34.51 dB at ss_hot in place of 36.35 and 35.15 dB, and model_agreement
read 1 LSB at ss_hot. The inner charge that the rail's collapse leaves
after 9.5 us therefore still moves the start by a fraction of a state,
and it may depend on the conversion before, which in the sine is a
different input every frame. That may account for part of the gap at
ss_hot; it was not tested further. Each sine ran two decks at a time on a machine shared
with other simulations, so its CPU time carries some load.

6.10 Standby and hot power
--------------------------

The standby bench (``benches/standby.py``, extracted loop) holds enable
low for 3 us after reset and then converts one frame at 1.3 V, at ff,
1.98 V and 85 C. Each attempt of the following table ran it once with the
routed controller (``signoff sim signoff/miyrin.toml standby --corner
ff_cold --at temp=85 --at vdd=1.98`` as the bench then was). Its current with enable low is the mean over 1.25 to
4.25 us, before the first frame, and its current between windows the mean
from edge 10 to the next edge 0. Each attempt on the hot frame power was
run once, in the order of the following table.

===  ===================================================  ===========  ===========  ==============  ==========
No.  Circuit                                              Core frame   Controller   Core between    Core,
                                                          power (uW)   frame (uW)   windows (nA)    enable low
                                                                                                    (nA)
===  ===================================================  ===========  ===========  ==============  ==========
1    Ring and latches switched from edge 5 to edge 10,    8.53         6.58         17.4            0.26
     latch switch 10 um, floor of four segments
2    Ring switched while the latches track (stop_n)       7.19         6.66         9.4             0.27
3    As 2, floor of three segments, latch switch 100 um,  6.82         5.34         38.0            0.94
     decoder latches
4    As 3, latches powered while enabled                  8.06         5.35         1279            0.94
5    As 4, latches that trip near 0.8 of the supply and   9.18         not run      1357            0.94
     follow the ring (section 3, built; Icarus
     controller)
===  ===================================================  ===========  ===========  ==============  ==========

Attempt 1 read its conversion as invalid, because the lap counters
gained counts under the gates bench's step bound of about 500 ps (section
7). Attempts 3 and 4 use the bench's present bound of about 170 ps and
convert correctly. In attempt 3 the core took 13.4 pJ from edge 5 to edge 6, when
both rails come up and the ring stands powered, 8.0 pJ from edge 6 to
edge 7 while it still stands, and 42.8 pJ in the window. The standing
ring's lvt pull-ups leak about 6 uA at this corner, so its microsecond
before the start costs about 12 pJ, and the window alone about 4.3 uW.
Attempt 4 gave back 1.2 uW at this corner to meet the typical power row
(section 2.5), because the latches' own leakage, about 1.3 uA here, now
runs between frames. Pull-ups that leak less (attempts 10 to 12 of
section 2.4) bent the slow corner and cost its span. The row stays in
signoff/pending, at 9.18 uW since the latches of section 3 (attempt 5),
whose storage inverters follow the ring while tracking and draw crowbar
current on its slow edges, and whose diode and cut-off devices add to the
latches' leakage between windows (1357 nA). Its best figure, 6.82 uW, was
that of attempt 3. The enable-low current is
0.94 nA against a limit of 50 nA. The controller's own current with
enable low is about 1.1 uA there, from its standard cells' leakage.

In the first whole CI run with the standby rows the routed bench gave the
figures of attempt 4 again (8.0573 uW for the core's frame, 5.3528 uW for
the controller's, 1278.9 nA between windows, 0.9386 nA and 1109 nA with
enable low), but it took 12 minutes of one core at the end of the run,
because signoff starts the rows at a corner with ``at`` only after those at
the locked corners, and the run took 38.1 minutes. CI now runs the bench
with the controller in Icarus, whose frame signals reach the core through
kit buffers as in the convert bench, and reads the core's figures only.
Run alone at that corner it took 33 s and gave 7.9037 uW for the core's
frame, 0.15 uW less than with the routed controller, whose output cells
drive the core's inputs in place of the bench's buffers, 1278.9 nA between windows and 0.9386 nA with enable low.
The controller's own figures are those of the routed bench in the 38.1-minute
run above. That bench is now ``make standby-routed``, outside CI, which
has not been run since it moved there, nor on the latches of section 3.

6.11 Supply sensitivity
-----------------------

``make supply`` converts 0.5, 0.9 and 1.3 V at tt with core and controller
on one supply of 1.62, 1.80 and 1.98 V (controller in Icarus, extracted
loop, one run a supply). It ran with the phase latches as first built and
was not run again on those of section 3. Its codes are given in the
following table.

==========  =======  =======  =======
Supply (V)  0.5 V    0.9 V    1.3 V
==========  =======  =======  =======
1.62        95       164      232
1.80        108      171      237
1.98        123      181      243
==========  =======  =======  =======

At 0.9 V the code rises by 4.7 codes per 100 mV of supply over the whole
range (3.9 below 1.80 V and 5.6 above). The same run on the element with
a floor of four segments gave 1.1 codes per 100 mV. The floor's gates sit
on the ring's rail, so its current follows the supply, and its share of
the falling current, now larger, is largest at low inputs (28 codes from
1.62 to 1.98 V at 0.5 V, 11 at 1.3 V). The span at tt is 129 codes for
the 0.8 V range, about one code per step of the 7-bit scale, so a reading
of a fixed input at mid-scale moves by about 4.7 LSB of that scale, or
29 mV of input, per 100 mV of supply. The monitor sees its own supply,
so a supply reading carries this as a gain error. No specification row
bears on it.

6.12 DNL and INL
----------------

The model's DNL and INL are those of its noiseless transfer over the
input range, at its full resolution (model bench). ``make linearity``
converts a ramp of 240 inputs from 0.5 to 1.3 V at tt on timed frame
signals (16 decks of 15 conversions, extracted loop, one run), so about
1.8 conversions fall on each code, and takes DNL from the hits per code
and INL at each code's lower edge, with the end codes left out. Codes
narrower than the 3.35 mV step can be missed, so its DNL is known to
about 0.6 LSB and its INL to about 0.3 LSB. The ramp ran with the latches
as first built, switched per frame and with a trip near a third of the
supply, and was not run again on those of section 3.
The model's figures are those of the CI run (section 6.8). The figures
are given in the following table.

===========================  ========  ========  ========  ========
Figure                       tt        ss_hot    ss_cold   ff_cold
===========================  ========  ========  ========  ========
Model DNL, largest (LSB)     0.56      0.69      0.45      1.01
Model INL, largest (LSB)     2.40      2.05      1.68      3.30
Ramp DNL, largest (LSB)      1.17
Ramp INL, largest (LSB)      2.98
Ramp, codes with no hit      3 of 129
===========================  ========  ========  ========  ========

The ramp's codes, with the latches as first built, alternated between
narrow and wide, as the states of the lap then did (design review, R11),
and its three codes with no hit were narrow ones. With the latches of
section 3 the model's states at tt span 0.70 to 1.58 of the mean at
0.5 V and 0.89 to 1.30 at 1.3 V. Most of the model's INL is the bow of the
curve, which the SNDR already counts: at tt its THD of -34.89 dBc, with
quantisation of uniform codes over its span (43.0 dB), sums to 34.3 dB,
and the model gives 34.15 dB.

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
* Power row missed on the routed controller: 6.29 uW at 1.3 V, where the
  synthesis netlist with estimated wire loads had given 5.07 uW. Cause:
  the flow's clock trees (six to eight buffers switching on every edge for
  seven to eleven sinks), a delay cell on every port, and five sequencer
  flops clocked on all twenty edges of a frame. Fix: one clkbuf_2 in
  place of the trees (``flow/clock_root.tcl``), unbuffered ports and a
  clock gate on the sequencer; 5.50 uW in the CI run of that time, and
  5.9955 uW with the switched rails of section 2.5 (section 5).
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
* Loop curve straight only in the model. The element with one 20 um floor
  device met -36 dBc at every corner on the schematic (attempts 2 and 3
  of section 2.3). Cause: the kit's quasi-static model moved that long
  channel's charge onto the ring node at once on every edge. Fix: the
  floor is four 5 um devices in series in the schematic and the layout,
  and the element was sized again on it.
* Repeat at 0.5 V off by two codes at ss_cold (74 and 76) in the convert
  bench, with the single 20 um floor and the schematic loop. The first
  conversion started from the operating point and the second after a
  conversion at 0.9 V. The cause was not isolated. With the segmented
  floor and the extracted loop the two conversions gave 56 and 56.
* Start gate tile failed DRC once the pull-ups were widened to 1.68 um.
  Cause: the pfet row and the start switch no longer fitted the tile.
  Fix: the tile width follows the pfet row, and the start switch moved
  down with its implant joined to the switches above it.
* Codes that stepped by two at ss_cold. The lvt pull-ups make a node rise
  through half supply while its input is still at 0.44 to 0.54 of the
  supply at ss_cold, so with latches that tripped at mid-rail a falling state and the next
  rising state were read within a fraction of a nanosecond of each other.
  The two conversions at 0.5 V in the convert bench read 54 and 56, and
  one mid run at ss_cold (sample 21) was refused because the latched code
  was two states under the ring's count: n7 had fallen through half supply
  0.6 ns and n8 had risen 0.15 ns before the freeze, and the latches read
  neither. Fix then: the storage inverters of every latch tripped near a
  third of the supply. The convert bench then read 52 and 53 at ss_cold,
  and the 30 mid runs at ss_cold gave no refusal. That trip was later
  replaced by one near 0.8 of the supply (the entry on codes that fell).
* Bubbles at ff, 1.98 V and 85 C. The convert bench there gave five
  equal pairs in four of five conversions, on the element as built before
  section 2.4 (a run outside CI). Cause: two lvt pull-ups leak about
  0.8 uA at that corner against a floor of about 1 uA, so a falling node
  settled 0.2 to 0.6 V above ground and next to the latches' trip. Fix: a
  floor of three segments (section 2.4), and a function row at that
  corner in CI (function_hot).
* Codes that fell as the input rose, at tt and ff with 1.98 V. Twenty
  conversions 0.7 mV apart from 0.5 V (fine bench) at tt, 1.98 V and
  85 C read 121, then 120 twice among 123s, and code 122 never; two of
  them latched five equal pairs (11111101010101010, phase0 first), and
  the function_hot row at ff, 1.98 V and 85 C had latched five pairs in
  one of five conversions. Cause: the latches tripped near a third of
  the supply (the entry above on codes that stepped by two), while a ring
  node starts to rise as soon as its input has fallen past the lvt
  pull-ups' threshold. A falling node is slow to go the rest of the way,
  so the latches read a fall about two states after the next node's rise
  at tt and about three at tt, 1.98 V and 85 C, where a falling node two
  states behind the front still stood above the trip: five equal pairs,
  which the decoder, built for three, took at the lowest pair, two states
  behind. Fix: storage inverters that trip near 0.8 of the supply and
  follow s while tracking (section 3). Attempts, with the latch block's
  trip at the close where it was measured:

  1. lvt pfet 0.42/0.35 against two minimum standard nfets, one a diode
     (DC trip 0.78 to 0.86 over 14 crossings of supply, temperature and
     process), clocked off while tracking as before. The fine bench met
     both rows, but the model bench's block run at 0.5 V (tt) latched 13
     equal pairs and the ramp at tt refused all 17 conversions: at the
     close q_b fell through the weak pull-down from 1.86 to 0.86 V in
     0.5 ns, and the keeper loop closed at about 0.6 ns with a stale fb,
     which it wrote back into s.
  2. As 1, a keeper pfet of 1.26 um and the diode shorted once the loop
     had closed: the ramp at tt refused 14 of 21 conversions, for the
     same cause.
  3. As 2 with the keeper pfet minimum again and q_b held low while
     tracking: every conversion valid at tt, power 5.935 uW (gates, tt),
     but the model bench read 35.33 dB and DNL 1.15 LSB at tt, its
     latches' level fitted at 0.53 of the supply. A latch decides high
     unless its pull-up wins within the loop delay, so its trip at the
     close falls below the DC trip.
  4. As 3 with the stop delay's second inverter 1.5 um long: 35.67 dB,
     DNL 1.24 LSB at tt, trip at the close 0.65 (ss_hot) to 0.75 (ff,
     1.98 V, 85 C), and under 0.56 at ss_cold.
  5. Storage inverter unclocked, following s as in the tap latches, the
     diode shorted once the loop has closed: trip at the close 0.79 (ff)
     to 0.91 (ss_cold), model 37.34 dB and DNL 0.69 LSB at tt, both fine rows met with
     one equal pair in every conversion. At ss_cold the two standard
     thresholds left about 0.1 uA of pull-down, so static high nodes
     were read low and the ramp read 30 at 1.3 V.
  6. As 5 with both nfets lvt and the pfet 0.84/0.35: trip at the close
     0.73 (ff) to 0.83 (ss_hot). In a whole run of signoff/miyrin.toml
     every row that had held held again, power 5.8245 uW at tt, but the
     sndr_stretch row at ff_cold read 33.54 dB against 34 (the model read
     its latches at 0.67 of the supply there, where their windows were as
     wide from 0.66 to 0.81), and hot_core_power rose to 13.48 uW: the lvt
     pull-up leaked about 0.4 uA against a high s for the whole hold.
  7. As 6 with the lvt pull-up cut once the loop has closed and a
     high-threshold pfet to hold q_b high (built): hot_core_power 9.18 uW,
     the rest of the rise over 7.90 uW from the crowbar current of the
     following storage inverters on the ring's slow edges at that corner;
     power 5.9594 uW at tt (gates bench alone).
  8. As 7 with a nfet 4 um long under the diode, which lifted the trip at
     the fast corners to 0.75 to 0.83: model 36.76 dB at tt and 34.10 dB
     at ff_cold, hot_core_power 9.10 uW, but power 6.034 uW at tt in a
     whole run (codes 107, 170 and 235; the controller took 3.532 uW in
     the frame at 1.3 V against 3.358 uW at code 238 in attempt 6).
  9. As 8 with the pfet 0.42/0.35 and the long nfet 8 um: power 6.0343 uW
     at tt (gates bench alone), its codes 1 to 3 higher with the lighter
     latch load.

  The figures of the built latch are those of sections 6.3, 6.8 and 6.10.

* Latch rail dip of 0.76 V at the close. Cause: a latch switch of two
  5 um devices against the latch clock drivers' milliampere. Fix: twenty
  5 um devices (section 2.5).
* Power row missed after the rails were switched: 6.90 uW at 1.3 V and tt.
  Cause: the phase lines fell to their clamps at edge 10 and the decoder
  toggled with them, and the latch rail was recharged every frame. Fix:
  latches in front of the decoder and the latch rail kept up while the
  converter is enabled (sections 2.5 and 5).
* Lap counters of the routed controller gained counts at ff and 85 C in
  the standby bench (counter A read 16 laps for about 9). Cause: the
  gates bench's step bound of about 500 ps is too long for a ring state of
  1.7 ns. Fix: the standby bench bounds the step at about 170 ps.
* Benches past half their time-outs in the whole run (latch_dip 7.5 of 8
  minutes, the model at ff_cold 14.1 of 20), and a whole run on another
  machine that failed after 75 minutes. Cause: the time-outs were about
  twice each bench's time on a lighter design, and the latches of section
  3 lengthened every deck of the core. Fix: time-outs at least three times
  each bench's time in a whole run on 8 cores, device bypass in the
  conversion decks, the loop bench stopped after its last measured lap and
  the latch fault aimed at a row of one corner (section 6.3). The run
  still takes over 30 minutes and 200 CPU minutes.

8. Layout of the delay loop
===========================

The delay loop is drawn by ``layout/delay_loop.py`` with klayout.db
shapes, because the kit's KLayout PCell library lacks its Python modules
here. ``make layout`` writes ``build/gds/delay_loop.gds``, which is not
committed. The layout is shown below.

.. image:: plots/delay_loop.png

The cell is 72.5 by 67.8 um. It holds two rows of eleven tiles of 6.59 by
33.39 um. The bottom row is two dummies, elements 1 to 8 and a dummy; the
top row is mirrored left to right and holds a dummy, the start gate,
elements 16 to 9 and a dummy. Every transistor conducts vertically, so the
mirror keeps every native device in one orientation, source above drain.
A hop from an element's output strap to the next input strap is a 1 um
metal 2 jumper at the top of the tiles, and at the right end a 1 um wire
across the gap between the rows. The start gate's output n0 runs the full
height of its tile and across the gap to element 1, so n0 is the one node
with a longer hop. The dummies have every terminal shorted, and LVS drops
them. The resistor is three straight 25 um pieces joined by local
interconnect, which LVS merges into one of 75 um. The delay loop's
configuration, ``signoff/miyrin_loop.toml``, checks DRC (the kit's KLayout
deck and Magic's full rules), LVS by Magic and netgen, and the loop_span
row on the extraction.

The capacitance of two ring nodes at tt, from AC runs of the loop in the
converter core with the loop static (``scripts/loop_curve.py --node-cap``,
1 to 10 MHz), is given in the following table. The schematic figure has no
ring wiring, and the earlier estimate added 3 fF to each node.

=========  =========  ===============  =========  =================
Node       Schematic  Schematic and    Extracted  Extracted less
           (fF)       estimate (fF)    (fF)       schematic (fF)
=========  =========  ===============  =========  =================
n8 high    13.42      16.42            19.65      6.23
n7 low     26.30      29.30            32.03      5.73
=========  =========  ===============  =========  =================

The drawn wiring adds about 6 fF a node, twice the estimate. Most of it
is each node's metal 2 input strap, which runs the full 33 um height of a
tile beside the supply rails and the vctrl line. The extra load lowered the codes of attempt 5 by a quarter to a third
against its schematic run without wiring.
