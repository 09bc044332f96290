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
       fitted sine, in the design notes. The model's sndr row gives
       34.15 dB at tt, 34.18 dB at ff_cold and at least 35.76 dB at the
       other corners in the CI run (design notes, section 6.8). Met (R6,
       R7).
   * - 2
     - With run falling at the freeze the NAND forces n0 high before n0's
       latch closes, leaving a second pair of equal neighbours.
     - serious
     - run falls at edge 9, start is run AND track delayed after the latch
       clock, latches reopen at edge 5 of the next frame (edge 11 before the
       rails were switched, design notes, section 2.5).
     - Every transistor conversion prints its pair count and valid needs one
       pair, or a one-bit bubble. convert, ramp and mid show no other
       pattern in any conversion at the four corners.
   * - 3
     - 19 flops on the free clock and a phase bus that follows the loop
       put the total at 7.3 uW or more.
     - serious
     - Fifteen phase lines held while tracking, once-a-frame registers
       clock-gated with dlclkp.
     - gates bench, power row: 5.9594 uW at tt in the last CI run (core
       2.44 uW, controller 3.32 uW on average; 5.50 uW before the
       switched rails of R8), met with the delay loop extracted and the
       controller routed, its cells extracted from the kit's layouts. The
       sequencer was moved behind a clock gate of its own for it (finding
       14).
   * - 4
     - A weak plain pull-down made long on the ring node and a long starving
       nfet load the node and the hold capacitor far beyond the plan.
     - serious
     - The floor device is long thick-oxide with its gate on vdd, behind a
       short switch, so the ring node sees a small gate. It is now four
       5 um segments above the switch (section 3, finding E1). The hold
       capacitor is two kit MIM units.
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
     - Drawn by layout/delay_loop.py. DRC and LVS clean in
       signoff/miyrin_loop.toml. Every hop is 1 um except n0's, which
       crosses a full tile height to close the loop (design notes,
       section 8).
   * - 7
     - Kickback from the starving gates moves the hold node by up to 0.5
       LSB.
     - minor
     - Hold capacitor about twenty times the starving gates. Carried in the
       model.
     - Hold node drift printed by convert and mid. The model bench fits the
       pedestal and kickback from its block runs: the held voltage sits
       0.1 to 1.6 mV above the input during the window, at most 0.36 LSB
       (ff_cold at 1.3 V), and rises smoothly with the input.
   * - 8
     - A tt target of 340 codes reaches 460 to 500 at ff_cold.
     - minor
     - tt target 280 to 320.
     - no_saturation row of the ramp bench.
   * - 9
     - An input at the supply could wrap 5-bit counters with overflow low.
     - minor
     - Counters stop at 16 laps and set overflow.
     - Controller testbench case. On transistors the input at the supply
       gives 465 at ff_cold, under the clamp (finding R5).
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
     - measure.py tests plant a slip on the counter near its edge. The
       latch_dip bench dips tap nodes 1 and 9 across the latch close with
       an ideal ring and the controller in Icarus. A dip that recovers
       before the close gives its counter a second edge and the exact code,
       and one across the close gives the next code at most, at all four
       corners (latch_dip and latch_dip_clear rows, schematic latches,
       design notes section 6.7).
   * - 14
     - A power row taken on a synthesis netlist leaves out the clock tree and
       wiring of the controller, about 0.65 uW for each 100 fF on the free
       clock.
     - serious
     - The gates bench runs the routed controller: its netlist with the
       clock buffer, repair buffers and the SPEF's wire capacitance, built
       once by ``make routed``. On it the power row first read 6.29 uW. The
       flow's clock trees are replaced by one clkbuf_2, the ports are not
       buffered, and the sequencer runs behind a clock gate (design notes,
       sections 5 and 7).
     - gates bench at tt on the routed netlist in the CI run of that
       time: power row 5.50 uW (core 2.26 uW, controller 3.25 uW on
       average), codes 85, 160, 235; 5.9594 uW and codes 107, 170, 235 in
       the last CI run. Closed.

2. Review of the first converter
================================

The first converter, with every block as a schematic, was reviewed once it
converted at all four corners. Its findings are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - The loop curve gave THD of -22.2 dBc at ss_hot, -23.3 at ss_cold and
       -26.5 at tt, so the sndr row (30 dB at the worst corner) could not be
       met. The lap is a fixed part plus a part set by the starved current,
       and the fixed part was about a third of the lap at 1.3 V.
     - serious
     - The element's inside was redesigned (design notes, section 2):
       switch at the bottom of the starved leg, degeneration resistor, lvt
       pull-ups, and a segmented floor.
     - Loop curve on the extracted loop at the four corners, design notes
       sections 2.3 and 6.1. Worst corner ff_cold at -30.6 dBc (ss_hot
       -32.6) against a -36 dBc design target with the floor of four
       segments. With three segments and the ring powered around its
       window, the converter's own curve gives -36.4 dBc at ff_cold and
       -37.7 dBc at ss_hot (design notes, section 2.4, model bench), and
       the sndr row is met at every corner. Closed.
   * - R2
     - A clean-clone CI run under load took 60 minutes and failed, with
       ramp and gates past their time-outs. Idle it took about 45 minutes.
     - serious
     - The benches were shortened without cutting rows or samples (design
       notes, section 6.5).
     - A CI run on a clean clone with an empty HOME once took 24.0
       minutes and 158 CPU minutes on an idle 8-core machine. With the
       latches of R12 and the fine bench it took 64.6 minutes and 447.2
       CPU minutes, and 59.3 and 399.1 (81.6 and 562.6 in a repeat) with
       device bypass in the conversion decks; time-outs are now three times each bench's time
       (design notes, section 6.3). Open: over 30 minutes and 200 CPU
       minutes.
   * - R3
     - The gates bench read 22 for 124 at 0.5 V. Bits 0 and 1 of counter B
       fell with no clock edge during a step of about 1 ns that followed a
       longer one.
     - serious
     - The step is bounded under 80 ps inside the window by an unconnected
       sine pair, and left free elsewhere (design notes, section 6.4).
     - gates bench at tt. Two step controls give the same counters in every
       conversion and codes one state apart at 0.5 V.
   * - R4
     - scripts/loop_curve.py kept its own corner table without the resistor
       corners, so a kit resistor in the element ran at nominal resistance
       at ss and ff.
     - minor
     - The script reads its corners, with their resistor and capacitor
       corners, from signoff/miyrin.limits.toml and swaps in the kit's
       passive corner files as the sign-off tool does.
     - tests/test_loop_curve.py (corners read, passive files swapped, bad
       files fail). The loop curves of section 2.3 ran this way.
   * - R5
     - An input at the supply had never been converted on transistors.
     - minor
     - None needed in the circuit. The counters stop at 16 laps and set
       overflow.
     - benches/rails.sp (``make rails``), run once outside CI on the
       extracted loop. At ff_cold the input at the supply (1.98 V) gave
       465 and 0 V gave 96, with 224 at 0.9 V after each. At ss_hot they
       gave 226 and 28, with 132 at 0.9 V after each. The count stays under
       511 at the supply, so overflow never rose, and the clamp at 511 is
       exercised only by the controller testbench.

3. Review of the new delay element
==================================

The changed element was reviewed by simulation before it was built into
the blocks, with the specification and the changed plan as the only
inputs. The cases worked were range and headroom at the worst corner with
real loads, start-up of the ring at ss_cold at 0.5 V, kickback on the hold
node, leakage of the lvt pull-ups, the overshoot of the ring nodes, and
mismatch. The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - E1
     - The floor was one nfet_g5v0d10v5 of l = 20 um above its switch, so
       its source swings by about a volt on every edge. The kit's model is
       quasi-static and hands 40 percent of the new channel charge to the
       ring node at once, which a 20 um channel cannot do in a 3 to 15 ns
       edge. With the floor as four 5 um segments, the ss_hot codes moved
       from 103.5 / 175.0 / 242.1 to 97.5 / 199.3 / 282.0 and the bow at
       0.9 V from +1.6 to +5.2 percent of span.
     - serious
     - The floor is four 5 um devices in series in the schematic and in
       the layout. The element was sized again on that floor.
     - Loop curves of section 2.3 of the design notes, on the extracted
       loop. Met in the circuit; its THD is given there.
   * - E2
     - Every ring node rose above vdd on each falling edge, by up to 0.33
       V at ff_cold (2.31 V on a 1.98 V supply) and 0.40 V on the first
       fall at ss_cold. The cause is the floor charge of E1.
     - minor
     - Segmented floor (E1). With it the steady overshoot at ss_hot fell
       from 133 to 165 mV to 12 to 34 mV. The rest is Miller coupling
       through the pull-ups.
     - Single-element and ring runs of the review. The remaining overshoot
       has not been checked against the devices' ratings.
   * - E3
     - The native leaves saturation at the top of the range at low supply:
       0.16 V into triode at ss_hot and 0.20 V at ss_cold at 1.3 V, when
       the next stage starts to rise. Saturation needs the drain above
       vhold - Vt, which a ring node near mid-rail cannot hold at 1.3 V.
     - minor
     - None in the topology. The curve includes it, and it is the main
       source of the concave bend at the slow corners.
     - Loop curves at ss_hot and ss_cold, design notes section 2.3.
   * - E4
     - The lvt pull-ups leak when the ring is stopped: 6.76 uA of core idle
       current at ff, 1.98 V, 85 C (13.4 uW) and 5.49 uA at ff, 1.62 V,
       85 C. At tt the idle current is 54 nA.
     - minor
     - None. The power row is specified at tt. The fast-hot idle power is
       recorded in the datasheet.
     - Static runs of the review, at ff and 85 C.
   * - E5
     - The tt code at 1.3 V was 320.0, on the edge of the 280 to 320
       target.
     - note
     - The element was resized, and its code at 1.3 V is now 235 with the
       latches of design notes section 3 (sections 2.3 and 6.1), under the
       target for the power row's sake.
     - Loop curve at tt, design notes section 2.3.
   * - E6
     - The first lap after the static state is 11 to 18 percent slower,
       because a stopped element's source node sits near vhold, so the
       count from start is 1 to 2.3 states below the loop-curve code.
     - note
     - The model must take its offset from a run that starts from the
       static state.
     - Model bench: every block run starts after a frame's stop, as in a
       frame (design notes, section 6.8). The standing time and the
       offset were cut by powering the ring only around its window (R6).
   * - E7
     - Capacitance on the resistor's end nodes compresses the top of the
       range: 1.4 fF more at each end moved ss_hot by -0.8 codes at 0.5 V
       and -7.7 codes at 1.3 V.
     - note
     - Short wiring on those nodes. The curve is taken on the extracted
       loop.
     - Loop curves on the extracted loop, design notes section 2.3.

No fault was found in range and span (every span at least 138 codes and
436 codes at 1.3 V at ff_cold, schematic), in start-up at ss_cold at 0.5 V
(n0 falls 3.8 ns after run, the lap is steady from the first), in kickback
(at most 0.34 LSB at ff_cold, smooth in the input within 0.03 mV), or in
mismatch (sigma 0.68 codes over 8 seeds at tt and 0.9 V, ring only). These
figures were taken on the element before the floor was segmented.

4. Review of the drawn loop
===========================

The converter with its drawn loop was reviewed once every transistor row
was met on the extraction. A coherent sine through the whole converter and
stopped-ring runs of the schematic loop were the worked cases. The
findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R6
     - A coherent sine of 64 conversions (13 cycles, -1 dBFS, about
       20 kHz) through the whole converter at ss_hot gave SNDR 29.3 dB,
       HD2 -30.1 dBc and HD3 -43.7 dBc, under the sndr row's 30 dB. Its
       codes sat 2.4 codes below the free-running curve at 0.5 to 0.6 V
       and 0.3 to 0.9 codes below it at 1.1 to 1.3 V. A stopped element
       whose output is high charges its inner nodes through the native in
       weak inversion, so the first edge after a frame's stop comes late,
       and later at low inputs (finding E6).
     - serious
     - The ring is powered only from edge 5 to the freeze, with its rail
       pulled to ground in between, so a stopped element stands for 1 us
       in place of 9.5 us and every frame starts from the same inner
       charge. The start offset's change across the range fell from 1.8
       to 2.8 states to 0.7 to 1.5 states at the four corners (design
       notes, sections 2.4 and 2.5).
     - Model bench at the four corners in the CI run (own curve beside
       the free-running one): sndr_db 34.15 (tt), 35.76 (ss_hot), 37.51
       (ss_cold) and 34.18 (ff_cold). ``make sine`` at ss_hot, on the
       latches as first built: SNDR
       33.55 dB, HD2 -37.02 dBc, HD3 -40.22 dBc, 1.6 dB under the model
       (R9). Closed.
   * - R7
     - The same sine at ff_cold gave SNDR 29.7 dB, HD2 -30.0 dBc and HD3
       -45.0 dBc. The codes sat 2.3 codes below the free-running curve at
       0.5 V and on it at 1.3 V, and the curve itself bends up at the fast
       cold corner (HD2 -30.7 dBc).
     - serious
     - A floor of three 5 um segments (about 1.3 uA) in place of four.
       The floor's share of the falling current is largest at low inputs,
       so it lifts the bottom of the curve at both ends of the process.
       THD of the converter's own curve is -34.8 (tt), -38.3 (ss_hot),
       -38.7 (ss_cold) and -34.6 dBc (ff_cold) in the CI run, under the
       -34 dBc target (design notes, sections 2.4 and 6.8).
     - ``make sine`` at ff_cold: SNDR 34.33 dB, HD2 -35.12 dBc, HD3
       -51.17 dBc, on the latches as first built, 0.21 dB over the model's
       34.12 dB of that time. The ss_hot span is 107 codes in the ramp
       bench (107.6 for the drawn loop alone), over
       the span row's 96 but under the 110-code target. Closed.
   * - R8
     - With the ring stopped (start low, vctrl 0.9 V, schematic loop, mean
       supply current over 1 us after 1 us), the loop draws 6.06 uA at ff,
       1.98 V, 85 C (12.0 uW), 5.11 uA at ff, 1.62 V, 85 C, 68 nA at ss,
       85 C, and 51 nA at tt. The ring is stopped for 95 percent of a
       frame and all the time that enable is low.
     - serious
     - Ring and latches on rails behind high-threshold pfet switches,
       driven by the controller's new ring_on output and the latches'
       delayed track, with the phase lines clamped low while the latches
       are off (design notes, section 2.5).
     - Standby bench at ff, 1.98 V, 85 C (rows standby_current and
       hot_core_power): the core draws 0.94 nA with enable low (limit
       50 nA). Its frame power at 1.3 V is 9.18 uW in the CI run, over
       the 5 uW target (best recorded attempt 6.82 uW), and stands in
       signoff/pending
       (design notes, section 6.10). Open for the frame power.
   * - R9
     - A model that reads the free-running curve would report about 3 dB
       more SNDR than the converter has at ss_hot, while model_agreement,
       which compares mid-scale codes only, could still pass.
     - serious
     - The model's curve comes from nine block runs of the extracted loop
       with its latches, each started after 9.5 us of stopped ring as in a
       frame, with the trip level and delay of the latches read from the
       same runs (design notes, section 6.8).
     - Model bench at the four corners. The model decodes every block run
       to its own code at every corner. Its SNDR lay within 0.38 dB of the
       transistor sine at ss_hot and ff_cold before the rails were
       switched. On the latches as first built, the sine at ss_hot read
       33.55 dB against that CI run's model at 35.15 dB, and 34.33 dB
       against 34.12 dB at ff_cold; the sine was not run again on the
       latches of design notes, section 3. At ss_hot 22 of the sine's 64 codes differ by one or two
       from the model's noiseless code at the same held input, with no
       trend across the range, and a 64-sample record of the model in a
       design-time run gave 35.0 dB, so the gap is the code scatter and
       not the record's length. Open at ss_hot, where the model reads
       1.6 dB high (design notes, section 6.9).
   * - R10
     - The code's dependence on supply at a fixed input has never been
       printed, though the monitor measures its own supply and the floor
       devices' gates sit on vdd.
     - minor
     - None needed: the sensitivity is given in the datasheet.
     - ``make supply`` at tt: codes 164, 171 and 181 at 0.9 V for 1.62,
       1.80 and 1.98 V, 4.7 codes per 100 mV, more than the 1.1 of the
       element with a floor of four segments, because the floor's gates
       sit on the supply (design notes, section 6.11). Closed.
   * - R11
     - Phase states alternate between a starved falling edge and a fast
       rising edge, so codes alternate in width. Of the 64 codes of the
       sine at ss_hot, 42 were odd and 22 even (46 and 18 at ff_cold). No
       bench printed DNL or INL.
     - minor
     - Not repaired. The model places the 34 states of a lap from the
       block runs, as the latches read them, and prints DNL and INL. The
       two states at n0, the start gate's output, are the widest and
       narrowest of the lap, beside the alternation.
     - ``make linearity`` at tt, on the latches as first built: DNL
       1.17 LSB, INL 2.98 LSB, 3 of 129 codes with no hit. The latches
       now read a fall before the next rise (R12). Model in the CI run:
       DNL 0.56, 0.69, 0.45 and 1.01 LSB, INL 2.40, 2.05, 1.68 and
       3.30 LSB (tt, ss_hot, ss_cold, ff_cold) (design notes, section
       6.12). The fine ramp was not run again, so R11 stays open as a
       note.
   * - R12
     - Fine steps at 0.5 V (tt and ff, 1.98 V) latched five equal pairs;
       codes fell.
     - serious
     - Latches trip near 0.8 vdd and follow s while tracking (design
       notes, section 3).
     - fine bench, rows function_fine_hot and function_fine_fast: met.
