# Miyrin

Miyrin is a 7-bit time-domain ADC IP for the housekeeping monitor of a SKY130 microcontroller. It converts supply and sensor voltages of 0.5 to 1.3 V at 100 kS/s from a 1.62 to 1.98 V supply over -40 to 85 C, and delivers a 9-bit raw count with untrimmed gain and offset.

The input is sampled by a transmission gate onto a MIM hold capacitor. The held voltage drives the starving gates of a ring of 16 linearised delay elements closed by a NAND start gate, so the ring passes 34 phase states a lap at a rate set by the input. Transmission-gate latches freeze the ring's phase at the end of a 500 ns window, and a controller on sky130_fd_sc_hd counts laps on two taps and decodes the code as 34 laps plus the phase.

```
            +-------------- miyrin_core ------------------------------------+
 vin --10k--| sample_hold --vhold--> delay_loop (16 elements + NAND start)  |
            |     ^                      | n[16:0]      ^ start = run AND   |
            |     | sample               v              | delayed track     |
            |     |               phase_latches --------+                   |
            |     |                      | phase[16:0] (taps 1 and 9 live,  |
            +-----|----------------------|  the rest held while tracking)---+
                  |                      v                 ^ run, track
 clk 2 MHz ---> miyrin_ctrl: frame sequencer, lap counters A and B,
 rst_n, enable    phase decoder, code register --> code[8:0], valid, overflow
```

## Results

The table below gives the figures of the CI run of `signoff run signoff/miyrin.toml` on the commit that carries it. Every figure comes from the schematic, with estimated wire loads: no block is drawn yet. The controller's standard cells are simulated from the kit's own layouts, extracted by Magic with their junction areas. The model rows, the logic and flow rows and the delay loop's layout are not built, and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| function (convert.valid) | 1 | 1 | 1 | 1 | 1 | met |
| monotonic (ramp.min_step) | at least 0 codes | 0 | 0 | 1 | 0 | met |
| span (ramp.span) | at least 96 codes | 171 | 113 | 136 | 261 | met |
| no_saturation (ramp.top_code) | at most 510 codes | 295 | 203 | 205 | 443 | met |
| mid_sigma (mid.code_fine, 30 samples) | at most 2 LSB | 0.67 | 0.42 | 0.56 | 0.79 | met |
| function_gates (gates.valid) | 1 | 1 | | | | met |
| power (gates.power_uw) | at most 6 uW | 4.54 | | | | met |
| sndr, sndr_stretch, model_agreement | 30 dB, 34 dB, 2 LSB | | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | | | not built as sign-off benches |

The curve of code against input is shown below (free-running loop, schematic, `make loop-curve`). Its bow above the straight line gives a second harmonic of -22 to -27 dBc at tt and the slow corners, which is the open design problem of the SNDR row (Miyrin design notes, section 2.2).

![Code against input](doc/plots/code_vs_input.png)

## Getting started

The project needs the `signoff` command (the sign-off tool of this design flow), ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic and the SKY130 PDK under `$PDK_ROOT`. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which is printed at the end of every test run.

Two commands do all set-up on a fresh machine:

```
make convert    # builds the controller and converts 0.5, 1.3, 0.9, 0.5, 0.9 V at tt, printing the codes
make test       # builds everything, runs the unit tests, the controller testbench and signoff on every configuration
```

`.ci/run` calls `make test`, which took 46 minutes on 8 cores in its last run, most of it in the ramp, the 120 mismatch runs of the mid bench and the three decks of the gates bench. `make loop-curve` repeats the loop curve and capacitance runs of the design notes, and `python3 scripts/plot_loop_curve.py doc/plots/loop_curve.csv doc/plots/code_vs_input.png` redraws the plot (it needs matplotlib, which the tests do not).

## Layout of the repository

The blocks and their files are listed in the following table.

| Path | Contents |
|---|---|
| analog/ | hand-written SPICE blocks: delay_element, delay_loop, phase_latches, sample_hold, miyrin_core |
| rtl/ | miyrin_ctrl.sv, its d_cosim wrapper and its testbench |
| benches/ | ngspice decks, the ramp command and the measurement script |
| scripts/ | synthesis and the netlist writer for the controller, loop curve runs |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes and design review |
| tests/ | unit tests of the measurement scripts |
