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
enabled, so the stopped ring leaks only for the microsecond before its
window, and every frame starts from the same inner charge.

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

The figures of this section come from the CI run of ``signoff run
signoff/miyrin.toml`` on a clean clone (design notes, section 6.3,
names the run), with the delay loop as its drawn layout's extraction
(capacitance only) and the other analog blocks as schematics with
estimated wire loads. SNDR, ENOB, THD, DNL and INL come from the model
of the converter, whose curve and lap places come from block runs of the
same extracted loop at each corner. Limits are the specification's, but
for the tap dip and the conversion at 85 C, which are the project's own.

The figures are given in the following table. Source: T is a transistor
run of the whole core with the extracted delay loop, M the model of the
converter fed by block runs of the same extracted loop, L the drawn loop
alone (extraction, capacitance only).

=================================  ===========  =======  =======  =======  =======  ======  =========================
Parameter                          Limit        tt       ss_hot   ss_cold  ff_cold  Source  Run (bench)
=================================  ===========  =======  =======  =======  =======  ======  =========================
Code at 0.5 V                                   108      74       67       169      T       convert, controller RTL
Code at 0.9 V                                   170      128      132      242      T       convert, controller RTL
Code at 1.3 V                                   236      180      196      321      T       convert, controller RTL
Span over the range (codes)        96 min       128      107      130      153      T       ramp
Smallest step of the ramp (codes)  0 min        1        1        2        0        T       ramp
Top code (codes)                   510 max      236      180      196      322      T       ramp
Mid-scale sigma, fine code (LSB)   2 max        0.54     0.61     0.61     0.63     T       mid, 30 mismatch samples
Total power at 1.3 V (uW)          6 max        5.9594                              T       gates, routed controller
Core power, worst frame (uW)                    2.44                                T       gates, routed controller
Controller power, mean (uW)                     3.32                                T       gates, routed controller
SNDR (dB)                          30 min       34.15    35.76    37.51    34.18    M       model
SNDR, stretch goal (dB)            34 min       34.15    35.76    37.51    34.18    M       model
ENOB (bits)                                     5.38     5.65     5.94     5.39     M       model
THD (dBc)                                       -34.89   -37.56   -39.11   -34.84   M       model
HD2 (dBc)                                       -35.62   -43.90   -47.84   -34.90   M       model
HD3 (dBc)                                       -43.95   -39.19   -39.91   -55.79   M       model
DNL, largest (LSB)                              0.56     0.69     0.45     1.01     M       model
INL, largest (LSB)                              2.40     2.05     1.68     3.30     M       model
Model against transistors (LSB)    2 max        0        0        1        1        M, T    model, one conversion
Loop span (codes)                  96 min       127.5    106.9    128.9    160.3    L       loop
Code error, tap dip at the close   1 max        1        1        1        1        T       latch_dip, ideal ring
Conversion at ff, 1.98 V, 85 C     valid                                   valid    T       convert
Fine steps, tt, 1.98 V, 85 C       valid        valid                               T       fine
Fine steps, ff, 1.98 V, 27 C       valid                                   valid    T       fine
=================================  ===========  =======  =======  =======  =======  ======  =========================

The mid-scale sigma is that of the fine code: the ring's transitions
from the start to the freeze plus the elapsed share of the last state,
taken before the latches and the decoder, so it leaves out the delivered
code's quantisation. The conversion row is at ff, 1.98 V and 85 C rather
than ff_cold, and the fine-step rows at tt with 1.98 V and 85 C and at ff
with 1.98 V and 27 C: each converts twenty inputs 0.7 mV apart from 0.5 V
on timed frame signals, and each conversion must latch one equal pair or
a one-bit bubble, with no code falling as the input rises (design notes,
section 3).

Corners: tt is 1.80 V and 27 C, ss_hot 1.62 V and 85 C, ss_cold 1.62 V and
-40 C, ff_cold 1.98 V and -40 C. The codes at three inputs come from the
convert bench, the span and top code from the ramp bench, and the power is
the worst of three frames at 0.5, 0.9 and 1.3 V with the controller as its
routed standard-cell netlist with the routed wire capacitance. SNDR is for
a 1 kHz sine at -1 dBFS and 100 kS/s. A coherent sine of 64 conversions
through the whole transistor converter (``make sine``, outside CI, one run
a corner, extracted loop, controller in Icarus) gave SNDR 33.55 dB, HD2
-37.02 dBc and HD3 -40.22 dBc at ss_hot, 1.6 dB under the model, and SNDR
34.33 dB, HD2 -35.12 dBc and HD3 -51.17 dBc at ff_cold, 0.2 dB over the
model (design notes, section 6.9).

7. Power-down and idle current
==============================

With enable low the controller holds ring_on low, so the ring and the
phase latches are unpowered and the core draws only leakage. While
enabled, the latches stay powered and the ring is powered from edge 5 of
a frame to the freeze. The figures of the following table come from the
standby bench at ff, 1.98 V and 85 C, the corner at which leakage is
largest (extracted loop, one run each): in the CI run with the
controller in Icarus for the core's figures, and for the controller's
with the routed controller in an earlier CI run (the bench now run
outside CI by ``make standby-routed``), which then gave the core's
figures within 0.16 uW. Enable is held low for 3 us
after reset, and the converter then converts one frame at 1.3 V. The
limits are those of the project's own rows standby_current and
hot_core_power.

=======================================  ==========  ========  =====================================
Parameter                                Limit       Value     Run
=======================================  ==========  ========  =====================================
Core current, enable low (nA)            50 max      0.94      standby, CI
Core power over a frame at 1.3 V (uW)    5 max       9.18      standby, CI; unmet
Core current between windows (nA)                    1357      standby, CI
Controller current, enable low (nA)                  1109      standby with the routed controller *
Controller power over a frame (uW)                   5.35      standby with the routed controller *
=======================================  ==========  ========  =====================================

The rows marked * come from the routed run on the phase latches as first
built (trip near a third of the supply), not run again since. The core's
frame power at this corner is over its 5 uW target. The window alone
takes about 4.3 uW there, the standing ring's pull-ups leak for the
microsecond before the start, the phase latches' storage inverters, which
follow the ring while tracking, draw crowbar current on its slow edges,
and the latches' leakage of about 1.4 uA runs between frames. It stands
unmet in the pending list; the best recorded attempt gave 6.82 uW, with
the latches switched per frame (design notes, section 6.10).
At tt the whole converter takes 5.9594 uW at 1.3 V (section 6).

8. Supply sensitivity
=====================

The code at a fixed input depends on the supply, because the floor
devices of the delay elements have their gates on the ring's rail. The
codes in the following table come from one run of ``make supply`` at tt
and 27 C (core and controller on one supply, extracted delay loop, the
other analog blocks as schematics, controller in Icarus), outside CI. It
ran with the phase latches as first built, whose trip lay near a third of
the supply (design notes, section 3), and was not run again.

==========  =======  =======  =======
Supply (V)  0.5 V    0.9 V    1.3 V
==========  =======  =======  =======
1.62        95       164      232
1.80        108      171      237
1.98        123      181      243
==========  =======  =======  =======

At 0.9 V the code rises by 4.7 codes per 100 mV of supply (3.9 below
1.80 V, 5.6 above), about 29 mV of input per 100 mV of supply. The
change is largest at the bottom of the range (28 codes from 1.62 to
1.98 V at 0.5 V, 11 at 1.3 V), so the supply moves both gain and offset.
No limit of the specification applies (design notes, section 6.11).

9. Linearity
============

DNL and INL are given at the raw count's resolution (one LSB is one
code). The model's figures are those of its noiseless transfer over the
input range, from the CI run of section 6. The ramp's come from one run
of ``make linearity`` outside CI: 240 inputs from 0.5 to 1.3 V at tt on
timed frame signals (extracted loop), so that about 1.8 conversions fall
on each code. Codes narrower than its 3.35 mV step can be missed, so its
DNL is known to about 0.6 LSB and its INL to about 0.3 LSB. It ran with
the phase latches as first built, switched per frame and with a trip near
a third of the supply, and was not run again.

=============================  ========  ========  ========  ========
Parameter                      tt        ss_hot    ss_cold   ff_cold
=============================  ========  ========  ========  ========
DNL, largest, model (LSB)      0.56      0.69      0.45      1.01
INL, largest, model (LSB)      2.40      2.05      1.68      3.30
DNL, largest, ramp (LSB)       1.17
INL, largest, ramp (LSB)       2.98
Codes with no hit, ramp        3 of 129
=============================  ========  ========  ========  ========

The latches read a falling ring node before the next node's rise, so in
the model's block runs the states of a lap span 0.70 to 1.58 of the mean
width at 0.5 V and tt, and 0.45 to 1.86 at ff_cold, where the DNL is
largest. Most of the INL is the bow of the curve (design notes, sections
3 and 6.12). The ramp's figures are of the latches as first built, whose
codes alternated between narrow and wide.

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
