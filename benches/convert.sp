Miyrin convert bench: five conversions with the controller in Icarus
*******************************************************************************
* convert.sp                  step sequence through the whole converter
*******************************************************************************

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/miyrin_core.spice
.include $ROOT/benches/frame.spice
.include $ROOT/benches/controller_icarus.spice

* inputs 0.5, 1.3, 0.9, 0.5, 0.9 V, each set 2 us before its frame starts
vsource vin_source 0 pwl(0 0.5 12.25u 0.5 12.26u 1.3 22.25u 1.3 22.26u 0.9
+ 32.25u 0.9 32.26u 0.5 42.25u 0.5 42.26u 0.9)

venable enable 0 {vdd}

xcontroller clk rst_n enable
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16
+ sample run track ring_on code0 code1 code2 code3 code4 code5 code6 code7 code8
+ valid overflow lap_a0 lap_a1 lap_a2 lap_a3 lap_a4 lap_b0 lap_b1 lap_b2 lap_b3 lap_b4
+ vdd_ctrl 0 miyrin_ctrl_icarus

* KLU took 28 percent off the run at ff_cold and left its five codes,
* counters and latched phases unchanged (design notes, section 6.3).
.option klu

* Device bypass skips devices whose terminal voltages have not moved, as in
* the ramp, fine and mid decks (benches/converter_deck.py).
.option bypass=1

* Between clock edges the step may grow to 100 ns; the output grid alone
* would hold it at 20 ns while the converter is idle.
.control
save v(vin_source) v(xcore.vhold) v(sample) v(track) v(valid) v(overflow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(lap_a0) v(lap_a1) v(lap_a2) v(lap_a3) v(lap_a4) v(lap_b0) v(lap_b1) v(lap_b2) v(lap_b3) v(lap_b4)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15) v(phase16) v(vdd_core)
tran 20n 49.2u 0 100n
rusage time totiter tranpoints accept rejected trantime
set wr_singlescale
set wr_vecnames
linearize
wrdata convert.dat v(vdd_core) v(vin_source) v(xcore.vhold) v(sample) v(track) v(valid) v(overflow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(lap_a0) v(lap_a1) v(lap_a2) v(lap_a3) v(lap_a4) v(lap_b0) v(lap_b1) v(lap_b2) v(lap_b3) v(lap_b4)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15) v(phase16)
.endc
.end
