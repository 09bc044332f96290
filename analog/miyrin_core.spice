*******************************************************************************
* miyrin_core.spice           analog top of the converter
*******************************************************************************

.subckt miyrin_core vin sample run track
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vdd vss

* input sampling
xsample vin sample vhold vdd vss sample_hold

* ring
xloop start vhold n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 vdd vss delay_loop

* phase latches
xlatches n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 track stop_n
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vdd vss phase_latches

* start gate
* start = run AND stop_n, where stop_n is track after the latch clock
* buffers, so the ring can only stop once every latch has closed.
xstart_pa  start_b run    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_pb  start_b stop_n vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_na  start_b run    mid   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_nb  mid     stop_n vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_ip  start   start_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two start gates in the ring
xstart_in  start   start_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* estimated wiring
xwires vhold start stop_n
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vss miyrin_wire_loads

.ends miyrin_core

*******************************************************************************
* Estimated wire loads
*******************************************************************************

* Kept apart from the blocks that will be drawn, so that LVS sees devices
* only and each load goes when its block is laid out. The ring hops are
* drawn, and come from the loop's extraction. The phase lines cross to the
* controller, about 150 um.
.subckt miyrin_wire_loads vhold start stop_n
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vss
cvhold  vhold  vss 20f
cstart  start  vss 6f
cstop   stop_n vss 4f
cp0     phase0  vss 30f
cp1     phase1  vss 30f
cp2     phase2  vss 30f
cp3     phase3  vss 30f
cp4     phase4  vss 30f
cp5     phase5  vss 30f
cp6     phase6  vss 30f
cp7     phase7  vss 30f
cp8     phase8  vss 30f
cp9     phase9  vss 30f
cp10    phase10 vss 30f
cp11    phase11 vss 30f
cp12    phase12 vss 30f
cp13    phase13 vss 30f
cp14    phase14 vss 30f
cp15    phase15 vss 30f
cp16    phase16 vss 30f
.ends miyrin_wire_loads
