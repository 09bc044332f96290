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

PERFORMANCE_SECTION
