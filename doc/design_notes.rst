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

STARVING_TABLE

2.2 Linearity attempts
----------------------

LINEARITY_TABLE

3. Phase latches
================

LATCH_SECTION

4. Sample and hold
==================

SAMPLE_SECTION

5. Controller
=============

CONTROLLER_SECTION

6. Recorded runs
================

RECORDED_SECTION

7. Design failures
==================

Each failure met so far is listed with its cause and fix.

FAILURES_SECTION
