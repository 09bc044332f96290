*******************************************************************************
* miyrin_core.spice           analog top of the converter
*******************************************************************************

.subckt miyrin_core vin sample run track ring_on
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vdd vss

* input sampling
xsample vin sample vhold vdd vss sample_hold

* ring
xloop start vhold n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 vring vss delay_loop

* phase latches
xlatches n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 track stop_n
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vlatch vss phase_latches

* start gate
* start = run AND stop_n, where stop_n is track after the latch clock
* buffers, so the ring can only stop once every latch has closed.
xstart_pa  start_b run    vlatch vlatch sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_pb  start_b stop_n vlatch vlatch sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_na  start_b run    mid    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_nb  mid     stop_n vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_ip  start   start_b vlatch vlatch sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two start gates in the ring
xstart_in  start   start_b vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* power switches
* The ring is powered only while the latches track, from edge 5 to the
* freeze, and the latches while the converter is enabled. Stopped, the
* ring's lvt pull-ups leak about 6 uA at ff and 85 C, and a stopped
* element's starved leg charges its inner nodes in weak inversion for as
* long as the ring stands, which delays the first lap. The switches are
* high-threshold pfets, which leak about 0.1 nA/um there against 57 nA/um
* for the standard pfet. The ring's rail is pulled to ground while off, so
* every frame starts from the same inner charge. stop_n rises and falls
* after the latch clocks, so the ring keeps its supply until every latch
* has closed.
xpower_p     ring_off  ring_on   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ about 200 fF of switch gates and clamps
xpower_n     ring_off  ring_on   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ half the pfet
xlatch_sw1   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ twenty of 5 um: the latch clock drivers draw about a milliampere at the close
xlatch_sw2   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw3   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw4   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw5   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw6   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw7   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw8   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw9   vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw10  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw11  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw12  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw13  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw14  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw15  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw16  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw17  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw18  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw19  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatch_sw20  vlatch    ring_off  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xstop_p      ring_idle stop_n    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ drives the ring switches
xstop_n      ring_idle stop_n    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xring_sw1    vring     ring_idle vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ four of 5 um: the running ring holds its rail within about 10 mV of vdd at ff and 85 C
xring_sw2    vring     ring_idle vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xring_sw3    vring     ring_idle vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xring_sw4    vring     ring_idle vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xring_gnd    vring     ring_idle vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, empties the rail in tens of ns

* phase line clamps
* The controller's inputs must not float while the latches are off.
xclamp0      phase0    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xclamp1      phase1    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp2      phase2    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp3      phase3    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp4      phase4    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp5      phase5    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp6      phase6    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp7      phase7    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp8      phase8    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp9      phase9    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp10     phase10   ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp11     phase11   ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp12     phase12   ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp13     phase13   ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp14     phase14   ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp15     phase15   ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp16     phase16   ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamp_stop  stop_n    ring_off  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds the ring switches off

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
