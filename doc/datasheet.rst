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

The ring and the phase latches sit on switched rails. The ring is powered
only around its window and the latches only while the converter is
enabled, so the stopped ring neither leaks nor builds up the inner charge
that would delay its first lap.

2. Block diagram
================

The converter is an analog core and a controller, as below.

::

              +---------------- miyrin_core -------------------------------+
   vin --10k--| sample_hold --vhold--> delay_loop (16 elements + NAND start)|
              |     ^                      | n[16:0]   ^ vring (switched)   |
              |     | sample               v           |                    |
              |     |               phase_latches -----+ stop_n             |
              |     |                      | phase[16:0]  ^ vlatch          |
              +-----|----------------------|--------------|-----------------+
                    |                      v              | ring_on
   clk 2 MHz ---> miyrin_ctrl: frame sequencer, lap counters A and B,
   rst_n, enable    decoder latches, decoder, code register
                    --> code[8:0], valid, overflow

3. Pins
=======

The converter's pins are given in the following table.

==========  =========  =====  ===================================================
Pin         Direction  Width  Function
==========  =========  =====  ===================================================
vin         in         1      analog input, 0.5 to 1.3 V
clk         in         1      clock, 2 MHz
rst_n       in         1      asynchronous reset, active low
enable      in         1      sampled at edge 0, a started frame completes
code        out        9      raw count
valid       out        1      one-cycle strobe, code updated
overflow    out        1      a lap counter reached 16 laps, code held at 511
lap_a       out        5      lap counter A, for test
lap_b       out        5      lap counter B, for test
vdd, vss    supply     1      1.62 to 1.98 V
==========  =========  =====  ===================================================

The controller drives the core through the internal signals in the
following table.

==========  ==========================================================
Signal      Function
==========  ==========================================================
sample      hold capacitor tracks vin while high
run         ring runs while high (with the latches' delayed track)
track       latches track while high, freeze on its fall
ring_on     powers the phase latches; the ring is powered while the
            latches track
phase       17 latched ring nodes, clamped low while the latches are off
==========  ==========================================================

4. Operating conditions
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

5. Frame timing
===============

A conversion takes 20 clock cycles. The controller's outputs change on the
rising clock edges in the following table, counted from the start of a
frame.

=====  ==============================================================
Edge   Action
=====  ==============================================================
0      sample rises if enable is high, the hold capacitor tracks vin
5      ring_on and track rise: latches powered and tracking, ring
       powered and standing in its static state
6      sample falls, the lap counters leave their clear
7      run rises and the ring starts
8      track falls, the latches close, the ring stops and loses its
       supply, the decoder latches open
9      run falls, the code register loads, valid rises, the decoder
       latches close
10     valid falls, the lap counters are cleared
=====  ==============================================================

The window runs from edge 7 to edge 8, one clock period, so the code does
not depend on the clock's duty cycle. The code is 34 times the laps of the
trusted counter plus the latched phase. ring_on stays high while enable
stays high, and falls at edge 5 of the first frame with enable low.

6. Electrical characteristics
=============================

The figures in the following table come from the CI run of ``signoff run
signoff/miyrin.toml`` on a clean clone (section 10 of the design notes
names the run), with the delay loop as its drawn layout's extraction
(capacitance only) and the other analog blocks as schematics with
estimated wire loads. SNDR, ENOB, THD, DNL and INL come from the model
of the converter, whose curve and lap places come from block runs of the
same extracted loop at each corner. Limits are the specification's.

@CHARACTERISTICS@

Corners: tt is 1.80 V and 27 C, ss_hot 1.62 V and 85 C, ss_cold 1.62 V and
-40 C, ff_cold 1.98 V and -40 C. The codes come from the ramp bench, and
the power is the worst of three frames at 0.5, 0.9 and 1.3 V with the
controller as its routed standard-cell netlist with the routed wire
capacitance. SNDR is for a 1 kHz sine at -1 dBFS and 100 kS/s. A coherent
sine of 64 conversions through the whole transistor converter gave the
figures in section 9 of this datasheet.

7. Power-down and idle current
==============================

@STANDBY@

8. Supply sensitivity
=====================

@SUPPLY@

9. Linearity
============

@LINEARITY@

10. Curves
==========

The converter's code against input at the four corners is shown below, as
the model's noiseless transfer (lines) and the block runs of the extracted
loop (markers), from the CI run of section 6.

.. image:: plots/model_code_vs_input.png

The model's output spectrum at the corner with the lowest SNDR is shown
below (4096 samples, 1 kHz, -1 dBFS, same run).

.. image:: plots/model_spectrum.png

The drawn delay loop is shown below (``make layout-plot``), DRC and LVS
clean in ``signoff/miyrin_loop.toml``.

.. image:: plots/delay_loop.png
