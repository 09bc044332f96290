=======================
Miyrin design review
=======================

1. Findings
===========

The plan was reviewed before any circuit was designed. Each finding below was
shown by a worked case at the worst corner, and each is tied to the test or
run that covers it. Status gives what that run has shown so far.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - 1
     - The starving nfet sits at threshold. nfet_01v8 is about 0.6 V at
       ss_cold and nfet_01v8_lvt about 0.5 V, so the bottom of a -1 dBFS
       sine (0.544 V) lands on the floor and harmonics of -16 to -29 dBc
       follow.
     - serious
     - Native starving nfet. The circuit uses nfet_05v0_nvt rather than the
       planned nfet_03v3_nvt, because the latter's model stops at l = 0.9 um
       (design notes, section 2).
     - Lap period against input at tt and ss_cold, with the harmonics of a
       fitted sine, in the design notes. The model's sndr row is not built
       yet and is pending.
   * - 2
     - With run falling at the freeze the NAND forces n0 high before n0's
       latch closes, leaving a second pair of equal neighbours.
     - serious
     - run falls at edge 9, start is run AND track delayed after the latch
       clock, latches reopen at edge 11.
     - Every transistor conversion prints its pair count and valid needs one
       pair. convert, ramp and mid show one pair in every conversion at all
       four corners.
   * - 3
     - 19 flops on the free clock and a phase bus that follows the loop
       put the total at 7.3 uW or more.
     - serious
     - Fifteen phase lines held while tracking, once-a-frame registers
       clock-gated with dlclkp.
     - gates bench, power row: 4.54 uW at tt (core 1.29 uW, controller
       3.09 uW), met on the schematic with the controller's cells extracted
       from the kit's layouts.
   * - 4
     - A weak plain pull-down made long on the ring node and a long starving
       nfet load the node and the hold capacitor far beyond the plan.
     - serious
     - The floor device is long thick-oxide with its gate on vdd, below a
       short switch, so the ring node sees a small gate. The hold capacitor
       is two kit MIM units.
     - Node capacitance and hold ratio from the netlist, in the design notes.
   * - 5
     - The regular-threshold transmission gate is off between 0.85 and
       1.1 V at ss_cold, 0.4 Mohm or more.
     - serious
     - nfet_01v8_lvt and pfet_01v8_lvt pair.
     - Switch resistance sweep at ss_cold in the design notes (30 kohm
       worst). convert runs the 1.3 to 0.9 V and 0.5 to 0.9 V steps at every
       corner.
   * - 6
     - A folded loop with one element orientation gives unequal hops on half
       of the nodes.
     - minor
     - Mirrored second row, equal hops, matched dummies.
     - Layout not drawn yet. Pending.
   * - 7
     - Kickback from the starving gates moves the hold node by up to 0.5
       LSB.
     - minor
     - Hold capacitor about twenty times the starving gates. Carried in the
       model.
     - Hold node drift printed by convert and mid. The model row is pending.
   * - 8
     - A tt target of 340 codes reaches 460 to 500 at ff_cold.
     - minor
     - tt target 280 to 320.
     - no_saturation row of the ramp bench.
   * - 9
     - An input at the supply could wrap 5-bit counters with overflow low.
     - minor
     - Counters stop at 16 laps and set overflow.
     - Controller testbench case. The conversion at the supply at ff_cold
       has not been run yet.
   * - 10
     - With one clock on clk the loop-clocked counters go untimed.
     - minor
     - A clock on each counter tap, asynchronous to clk, with its reason.
     - Flow bench not built yet. Pending.
   * - 11
     - Reset leaving track low, or enable stopping a frame between edges 7
       and 8, leaves the loop running with open latches.
     - minor
     - Reset gives the state after edge 11. Enable is sampled at edge 0 and
       a started frame completes.
     - Controller testbench (reset and enable cases). The logic_reset row's
       bench is not built yet. Pending.
   * - 12
     - Lap slips of 34 codes at counter hand-overs are missed by a ramp that
       straddles only lap boundaries.
     - minor
     - The ramp straddles lap boundaries and hand-overs. Each conversion
       prints both counters and the phase.
     - ramp bench: monotonic at all four corners, 30 to 38 conversions a
       corner.
   * - 13
     - A tap falling edge caught by the freeze gives its counter a second
       rising edge, and a decoder that looks only at rising edges trusts
       it, so the code is 34 high.
     - serious
     - Taps a quarter lap apart (nodes 1 and 9, rising at states 2 and 10).
       The decoder uses the counter whose rising and falling edges are both
       at least four states from the wavefront.
     - measure.py tests plant a slip on the counter near its edge. A latch
       test with a phase line that dips and recovers is not built yet.
   * - 14
     - A power row taken on a synthesis netlist leaves out the clock tree and
       wiring of the controller, about 0.65 uW for each 100 fF on the free
       clock.
     - serious
     - Every controller net carries an estimated wire load in the gates
       bench (0.2 fF plus 1.1 fF a fanout pin), fitted to the extracted nets
       of the routed controller. The routed netlist with its clock buffers is
       not used yet.
     - gates bench power row, 4.54 uW. The routed netlist is pending.
