Miyrin gates bench: three conversions with the controller as standard cells
*******************************************************************************
* gates.sp                    whole converter with the controller netlist
*******************************************************************************

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/miyrin_core.spice
.include $ROOT/benches/frame.spice

* inputs 0.5, 0.9, 1.3 V, each set 2 us before its frame starts
vsource vin_source 0 pwl(0 0.5 12.25u 0.5 12.26u 0.9 22.25u 0.9 22.26u 1.3)

xcontroller clk rst_n enable
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16
+ sample run track code0 code1 code2 code3 code4 code5 code6 code7 code8
+ valid overflow lap_a0 lap_a1 lap_a2 lap_a3 lap_a4 lap_b0 lap_b1 lap_b2 lap_b3 lap_b4
+ vdd_ctrl 0 miyrin_ctrl_gates

* KLU solves the controller's few thousand transistors several times faster
* than the default solver. Gear integration with trtol=1 keeps the lap-counter
* flops from being thrown into their other state by a long trapezoidal step
* taken while the ring moves; with the defaults the counters gain and lose
* counts with no edge on their clock.
.option klu trtol=1 method=gear

* observed outputs, one standard-cell input each
ccode0 code0 0 2f
ccode1 code1 0 2f
ccode2 code2 0 2f
ccode3 code3 0 2f
ccode4 code4 0 2f
ccode5 code5 0 2f
ccode6 code6 0 2f
ccode7 code7 0 2f
ccode8 code8 0 2f
cvalid valid 0 2f
coverflow overflow 0 2f

.control
save v(vin_source) v(xcore.vhold) v(sample) v(track) v(valid) v(overflow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(lap_a0) v(lap_a1) v(lap_a2) v(lap_a3) v(lap_a4) v(lap_b0) v(lap_b1) v(lap_b2) v(lap_b3) v(lap_b4)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15) v(phase16) v(vdd_core)
+ i(vcore) i(vctrl)
tran 20n 34.3u

* power over whole frames, edge 0 to edge 0
meas tran core1 avg i(vcore) from=4.2505u  to=14.2505u
meas tran core2 avg i(vcore) from=14.2505u to=24.2505u
meas tran core3 avg i(vcore) from=24.2505u to=34.2505u
meas tran ctrl1 avg i(vctrl) from=4.2505u  to=14.2505u
meas tran ctrl2 avg i(vctrl) from=14.2505u to=24.2505u
meas tran ctrl3 avg i(vctrl) from=24.2505u to=34.2505u
let vsupply = v(vdd_core)[0]
let total1 = -(core1 + ctrl1) * vsupply * 1e6
let total2 = -(core2 + ctrl2) * vsupply * 1e6
let total3 = -(core3 + ctrl3) * vsupply * 1e6
let worst = total1
if total2 > worst
  let worst = total2
end
if total3 > worst
  let worst = total3
end
let core_worst = -core1 * vsupply * 1e6
if -core2 * vsupply * 1e6 > core_worst
  let core_worst = -core2 * vsupply * 1e6
end
if -core3 * vsupply * 1e6 > core_worst
  let core_worst = -core3 * vsupply * 1e6
end
let ctrl_mean = -(ctrl1 + ctrl2 + ctrl3) / 3 * vsupply * 1e6
echo "power_uw = $&worst"
echo "core_power_uw = $&core_worst"
echo "controller_power_uw = $&ctrl_mean"

set wr_singlescale
set wr_vecnames
linearize v(vdd_core) v(vin_source) v(xcore.vhold) v(sample) v(track) v(valid) v(overflow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(lap_a0) v(lap_a1) v(lap_a2) v(lap_a3) v(lap_a4) v(lap_b0) v(lap_b1) v(lap_b2) v(lap_b3) v(lap_b4)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15) v(phase16)
wrdata gates.dat v(vdd_core) v(vin_source) v(xcore.vhold) v(sample) v(track) v(valid) v(overflow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(lap_a0) v(lap_a1) v(lap_a2) v(lap_a3) v(lap_a4) v(lap_b0) v(lap_b1) v(lap_b2) v(lap_b3) v(lap_b4)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15) v(phase16)
.endc
.end
