# Miyrin

Miyrin is a 7-bit time-domain ADC IP for the housekeeping monitor of a SKY130 microcontroller. It converts supply and sensor voltages of 0.5 to 1.3 V at 100 kS/s from a 1.62 to 1.98 V supply over -40 to 85 C, and delivers a 9-bit raw count with untrimmed gain and offset.

The input is sampled by a transmission gate onto a MIM hold capacitor. The held voltage drives the starving gates of a ring of 16 linearised delay elements closed by a NAND start gate, so the ring passes 34 phase states a lap at a rate set by the input. Transmission-gate latches freeze the ring's phase at the end of a 500 ns window, and a controller on sky130_fd_sc_hd counts laps on two taps and decodes the code as 34 laps plus the phase.

```
            +-------------- miyrin_core ------------------------------------+
 vin --10k--| sample_hold --vhold--> delay_loop (16 elements + NAND start)  |
            |     ^                      | n[16:0]      ^ vring, switched   |
            |     | sample               v              | while tracking    |
            |     |               phase_latches --------+ stop_n            |
            |     |                      | phase[16:0]    ^ vlatch,         |
            +-----|----------------------|----------------| switched -------+
                  |                      v                | ring_on
 clk 2 MHz ---> miyrin_ctrl: frame sequencer, lap counters A and B,
 rst_n, enable    decoder latches, decoder, code register --> code[8:0], valid, overflow
```

The ring is powered only from edge 5 of a frame to the freeze, and the phase latches only while the converter is enabled, so the stopped ring leaks only for the microsecond before its window and every frame starts from the same inner charge; the first lap still starts 0.8 to 1.6 states late at the bottom of the range (Miyrin design notes, sections 2.4 and 2.5).

## Results

The table below gives the figures of the last whole CI run of `signoff run` (design notes, section 6.3). The delay loop is drawn (`layout/delay_loop.py`), and every transistor figure of the table comes from its extraction (capacitance only), with the other analog blocks as schematics with estimated wire loads. The gates rows run the controller as routed by the kit's OpenROAD flow (`make routed`), with the routed wire capacitance from its SPEF, and its standard cells are simulated from the kit's own layouts, extracted by Magic. The model rows come from the Python model of the converter (`model/miyrin_model.py`), whose curve, lap places and hold-node figures come from block runs of the same extracted loop at each corner, and whose mid-scale code is compared with one transistor conversion. The standby rows and function_hot run the controller in Icarus, at ff with 1.98 V and 85 C. The fine rows convert twenty inputs 0.7 mV apart from 0.5 V on timed frame signals, at tt with 1.98 V and 85 C and at ff with 1.98 V and 27 C. The latch_dip rows run the phase latches on an ideal ring. The logic rows come from the controller's RTL testbench in Icarus, and the flow rows from the kit's stock OpenROAD flow at its slow and fast corners.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| function (convert.valid) | 1 | 1 | 1 | 1 | 1 | met |
| function_hot (convert.valid at ff, 1.98 V, 85 C) | 1 | | | | 1 | met |
| function_fine_hot (fine.valid at tt, 1.98 V, 85 C) | 1 | 1 | | | | met |
| function_fine_fast (fine.valid at ff, 1.98 V, 27 C) | 1 | | | | 1 | met |
| monotonic (ramp.min_step) | at least 0 codes | 1 | 1 | 2 | 0 | met |
| span (ramp.span) | at least 96 codes | 128 | 107 | 130 | 153 | met |
| no_saturation (ramp.top_code) | at most 510 codes | 236 | 180 | 196 | 322 | met |
| mid_sigma (mid.code_fine: ring transitions to the freeze, before quantisation, 30 samples) | at most 2 LSB | 0.54 | 0.61 | 0.61 | 0.63 | met |
| function_gates (gates.valid) | 1 | 1 | | | | met |
| power (gates.power_uw) | at most 6 uW | 5.9594 | | | | met |
| standby_current (standby.core_enable_low_na at ff, 1.98 V, 85 C) | at most 50 nA | | | | 0.94 | met |
| hot_core_power (standby.core_frame_power_uw at ff, 1.98 V, 85 C) | at most 5 uW | | | | 9.18 | missed, pending |
| loop_span (loop.span, drawn loop alone) | at least 96 codes | 127.5 | 106.9 | 128.9 | 160.3 | met |
| sndr (model.sndr_db) | at least 30 dB | 34.15 | 35.76 | 37.51 | 34.18 | met |
| sndr_stretch (model.sndr_db, stretch) | at least 34 dB | 34.15 | 35.76 | 37.51 | 34.18 | met |
| model_agreement (model.mid_error_lsb) | at most 2 LSB | 0 | 0 | 1 | 1 | met |
| SNDR of a 64-conversion transistor sine (`make sine`, outside CI) | beside sndr | | 33.55 | | 34.33 | recorded |
| latch_dip (latch_dip.error) | at most 1 code | 1 | 1 | 1 | 1 | met |
| latch_dip_clear (latch_dip.error_clear) | 0 codes | 0 | 0 | 0 | 0 | met |
| logic_bench (logic.failures) | 0 | 0 | | | | met |
| logic_reset (logic.unknown_outputs) | 0 | 0 | | | | met |
| flow_routed (flow.route_violations) | 0 | 0 | | | | met |
| flow_setup (flow.setup_slack_ns, slow and fast) | at least 0 ns | +16.76 | | | | met |
| flow_hold (flow.hold_slack_ns, slow and fast) | at least 0 ns | +0.206 | | | | met |

The rows at ff, 1.98 V and 85 C run at the ff_cold corner's process with that temperature and supply, where leakage is largest. The delay loop's own configuration, `signoff/miyrin_loop.toml`, ends in SIGNOFF PASS: DRC and LVS clean and loop_span met. The converter's, `signoff/miyrin.toml`, ends in SIGNOFF OPEN, because one row is missed and stands in `signoff/pending`: the core's frame power at ff, 1.98 V and 85 C is 9.18 uW against 5 uW (best recorded attempt 6.82 uW; Miyrin design notes, section 6.10). The phase latches trip near 0.8 of the supply, so a falling ring node is read before the next node's rise and every latched word holds one pair of equal neighbours (design notes, section 3). A coherent sine of 64 conversions through the whole transistor converter gave 33.55 dB at ss_hot and 34.33 dB at ff_cold (`make sine`, outside CI), on the phase latches as first built, which tripped near a third of the supply; it was not run again (design notes, section 6.9). The planted circuit fault `tests/faults/follow_latch_clocks.patch` is caught by the function row at ff, 1.98 V and 85 C (function_hot), the planted model fault `tests/faults/degeneration_length.patch` by the sndr row (25.64 dB at ff_cold), and the planted logic fault `tests/faults/decoder_guard.patch` by the logic bench.

The converter's code against input at the four corners is shown below: the model's noiseless transfer (lines) and the block runs of the extracted loop (markers), from the CI run's model bench (`make plots`). A -1 dBFS sine through the block runs' own curve gives THD of -34.8 dBc at tt, -38.3 at ss_hot, -38.7 at ss_cold and -34.6 at ff_cold (design notes, section 6.8).

![Code against input](doc/plots/model_code_vs_input.png)

The drawn delay loop is shown below (72.5 by 67.4 um, DRC and LVS clean in `signoff/miyrin_loop.toml`).

![Delay loop layout](doc/plots/delay_loop.png)

The datasheet, `doc/datasheet.rst`, gives the pins, the frame, the characteristics by corner, the standby current, the supply sensitivity, DNL and INL.

## Getting started

The project needs the `signoff` command (the sign-off tool of this design flow), ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, Netgen, the klayout Python module and the SKY130 PDK under `$PDK_ROOT`. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which is printed at the end of every test run.

Two commands do all set-up on a fresh machine:

```
make convert    # builds the controller and converts 0.5, 1.3, 0.9, 0.5, 0.9 V at tt, printing the codes
make test       # builds everything, runs the unit tests and signoff on every configuration (the controller testbench runs there as the logic bench)
```

`.ci/run` calls `make test`, which took 59.3 minutes and 399.1 CPU minutes (user plus sys) on an 8-core machine in one whole run and 81.6 minutes and 562.6 CPU minutes in the next, with the same decks and figures, over the budget of 30 minutes and 200 CPU minutes. Every deck of the core runs longer with the latches of design notes section 3, and the fine bench adds forty conversions. Device bypass in the conversion decks takes a quarter off a deck run beside an equal one, but on this machine one deck's CPU time moved by up to 40 percent between runs on the same day (design notes, section 6.3). Each bench's time-out is at least three times its time in that run. Runs made once outside CI have their own targets: `make sine CORNER=ss_hot SINE_JOBS=2` (a coherent sine of 64 conversions through the whole transistor converter), `make supply` (codes at 0.5, 0.9 and 1.3 V for supplies of 1.62, 1.80 and 1.98 V at tt), `make linearity` (a fine input ramp at tt for DNL and INL), `make standby-routed` (the standby bench with the routed controller at ff, 1.98 V, 85 C, for the controller's own current), `make rails` and `make crossings` (design notes, section 6.6) and `make loop-curve`. `make plots` redraws the datasheet's model plots from the model bench's records of the last whole run, and `make layout-plot` redraws the layout's picture with the klayout binary.

## Layout of the repository

The blocks and their files are listed in the following table.

| Path | Contents |
|---|---|
| analog/ | hand-written SPICE blocks: delay_element, delay_loop, phase_latches, sample_hold, miyrin_core |
| layout/ | the delay loop drawn with klayout.db |
| rtl/ | miyrin_ctrl.sv, its d_cosim wrapper and its testbench |
| benches/ | ngspice decks, the ramp, gates and logic commands, the measurement script, and the configuration of the runs outside CI (benches/outside_ci/) |
| scripts/ | synthesis, the flow and its report, the cell extraction and the netlist writer for the controller, loop curve runs |
| signoff/ | the signoff configurations (the converter, and the drawn delay loop alone), the locked limits and the pending list |
| flow/ | OpenROAD flow settings, timing constraints and the post-CTS clock buffer step of the controller |
| doc/ | datasheet, design notes and design review |
| tests/ | unit tests of the measurement and layout scripts, and the planted faults (tests/faults/) |
