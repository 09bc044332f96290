=================
Miyrin datasheet
=================

1. Description
==============

Miyrin is a 7-bit time-domain ADC for the housekeeping monitor of a SKY130
microcontroller. The input is sampled onto a hold capacitor, and the held
voltage sets the speed of a ring of 16 linearised delay elements closed by a
NAND start gate. The ring runs for one clock period, its phase is latched,
and a controller on sky130_fd_sc_hd counts laps on two taps and returns a
9-bit raw count of 34 codes a lap. Gain and offset are untrimmed.

2. Operating conditions
=======================

The converter is specified over the conditions in the following table.

============================  ==================  ==========
Parameter                     Value               Unit
============================  ==================  ==========
Supply                        1.62 to 1.98        V
Temperature                   -40 to 85           C
Input range                   0.5 to 1.3          V
Input source impedance        10                  kohm
Clock                         2                   MHz
Conversion rate               100                 kS/s
============================  ==================  ==========

3. Ports
========

The analog core and the controller have the ports in the following table.

==========  =========  =====  ==================================================
Port        Direction  Width  Function
==========  =========  =====  ==================================================
vin         in         1      analog input
clk         in         1      bench clock, 2 MHz
rst_n       in         1      asynchronous reset, active low
enable      in         1      sampled at edge 0, a started frame completes
code        out        9      raw count
valid       out        1      one-cycle strobe, code updated
overflow    out        1      a lap counter reached 16 laps, code held at 511
lap_a       out        5      lap counter A, for test
lap_b       out        5      lap counter B, for test
vdd, vss    supply     1      1.62 to 1.98 V
==========  =========  =====  ==================================================

4. Conversion frame
===================

A conversion takes 20 clock cycles. The controller's outputs change on the
rising clock edges in the following table, counted from the start of a
frame.

=====  ==============================================================
Edge   Action
=====  ==============================================================
0      sample rises if enable is high, the hold capacitor tracks vin
6      sample falls, the lap counters leave their clear
7      run rises and the ring starts from its static state
8      track falls, the latches close and the ring stops shortly after
9      run falls, the code register loads, valid rises
10     valid falls, the lap counters are cleared
11     track rises
=====  ==============================================================

The window runs from edge 7 to edge 8, one clock period, so the code does
not depend on the clock's duty cycle. The code is 34 times the laps of the
trusted counter plus the latched phase.

5. Performance
==============

The figures below come from the CI run of ``signoff run
signoff/miyrin.toml`` on a clean clone, with the delay loop as its drawn
layout's extraction (capacitance only) and the other analog blocks as
schematics with estimated wire loads. Limits are the specification's.

=============================  ==============  ========  ========  ========  ========
Figure                         Limit           tt        ss_hot    ss_cold   ff_cold
=============================  ==============  ========  ========  ========  ========
Code at 0.5 V                                  86        61        52        131
Code at 1.3 V                  at most 510     235       182       191       305
Span, 0.5 to 1.3 V (codes)     at least 96     149       121       139       174
Smallest step on the ramp      at least 0      2         2         1         1
Mid-scale sigma (LSB)          at most 2       0.65      0.79      0.17      0.59
Power at 100 kS/s (uW)         at most 6       5.50
=============================  ==============  ========  ========  ========  ========

Corners: tt is 1.80 V and 27 C, ss_hot 1.62 V and 85 C, ss_cold 1.62 V and
-40 C, ff_cold 1.98 V and -40 C. The codes at 0.5 V are those of the first
conversion after reset (convert bench), and the ramp gives the others. The
power is the worst of three frames at 0.5, 0.9 and 1.3 V with the
controller as its routed standard-cell netlist with the routed wire
capacitance, of which the analog core takes 2.26 uW. The controller's
cells are simulated from the kit's layouts, extracted with their junction
and inner wire capacitance. With the ring
stopped, the lvt pull-ups leak: the core's idle current is about 54 nA at
tt and 6.8 uA at ff, 1.98 V and 85 C (review runs on the element before
its floor was segmented, schematic).

SNDR for a 1 kHz sine at -1 dBFS and 100 kS/s comes from the model of the
converter, whose curve and state widths come from block runs of the
extracted loop at each corner (Miyrin design notes, section 6.8). It is
given in the following table with the largest DNL and INL of the model's
noiseless transfer.

=========  =========  ========  =========  =========
Corner     SNDR (dB)  ENOB      DNL (LSB)  INL (LSB)
=========  =========  ========  =========  =========
tt         37.49      5.94      1.06       2.41
ss_hot     29.88      4.67      0.90       4.19
ss_cold    34.15      5.38      0.62       3.07
ff_cold    30.37      4.75      1.33       6.67
=========  =========  ========  =========  =========

The 30 dB limit is missed at ss_hot. A sine of 64 conversions through the
whole transistor converter gave 29.81 dB there (design notes, section 6.9).
The free-running extracted loop's curve, shown below, differs from the
converter's own, because a conversion starts from a stopped ring (design
notes, section 6.1).

.. image:: plots/code_vs_input.png
