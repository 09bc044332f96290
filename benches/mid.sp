Miyrin mid bench: one conversion at 0.9 V on timed frame signals
*******************************************************************************
* mid.sp                      mid-scale conversion with its fine code
*******************************************************************************

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/miyrin_core.spice
.include $ROOT/benches/ring_frame.spice

* The hold capacitor starts from a conversion at the bottom of the range, so
* the sample phase settles it across 0.4 V.
vsource    vin_source 0 0.9
.ic v(xcore.vhold)=0.5

* Device bypass, as in the ramp and fine decks (benches/converter_deck.py)
.option bypass=1

* frame signals at the controller's edges 0, 5, 6, 7 and 8, edge 0 at 100 ns
vsample    sample_source  0 pwl(0 0 100n 0 100.1n {vdd} 3.1u {vdd} 3.1001u 0)
vring      ring_on_source 0 pwl(0 0 2.6u 0 2.6001u {vdd})
vrun       run_source     0 pwl(0 0 3.6u 0 3.6001u {vdd})
vtrack     track_source   0 pwl(0 0 2.6u 0 2.6001u {vdd} 4.1u {vdd} 4.1001u 0)

.control
save v(vdd_core) v(vin_source) v(xcore.vhold) v(sample) v(run) v(track)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15) v(phase16)
+ v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6) v(xcore.n7) v(xcore.n8)
+ v(xcore.n9) v(xcore.n10) v(xcore.n11) v(xcore.n12) v(xcore.n13) v(xcore.n14) v(xcore.n15) v(xcore.n16)
tran 20n 4.16u
rusage time totiter tranpoints accept rejected trantime

* Raw time points, not linearised, so that ring crossings keep their timing.
set wr_singlescale
set wr_vecnames
wrdata mid.dat v(vdd_core) v(vin_source) v(xcore.vhold) v(sample) v(run) v(track)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15) v(phase16)
+ v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6) v(xcore.n7) v(xcore.n8)
+ v(xcore.n9) v(xcore.n10) v(xcore.n11) v(xcore.n12) v(xcore.n13) v(xcore.n14) v(xcore.n15) v(xcore.n16)
.endc
.end
