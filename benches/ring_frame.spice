*******************************************************************************
* ring_frame.spice            converter core on timed frame signals
*******************************************************************************

* The including deck supplies the input source vsource (node vin_source)
* and the timed sources sample_source, run_source, track_source and
* ring_on_source.

* supplies
vcore      vdd_core  0 {vdd}
vdigital   vdd_bench 0 {vdd}

* frame signals through the drive of the controller's outputs
xsamplebuf sample_source 0 0 vdd_bench vdd_bench sample sky130_fd_sc_hd__buf_2
xrunbuf    run_source    0 0 vdd_bench vdd_bench run    sky130_fd_sc_hd__buf_2
xtrackbuf  track_source  0 0 vdd_bench vdd_bench track  sky130_fd_sc_hd__buf_2
xringbuf   ring_on_source 0 0 vdd_bench vdd_bench ring_on sky130_fd_sc_hd__buf_2

* input through the source impedance
rsource    vin_source vin 10k

* converter core
xcore vin sample run track ring_on
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vdd_core 0 miyrin_core

* phase line loads
* A kit inverter on each line stands for the controller's first gate there.
xload0     phase0  0 0 vdd_bench vdd_bench load0  sky130_fd_sc_hd__inv_1
xload1     phase1  0 0 vdd_bench vdd_bench load1  sky130_fd_sc_hd__inv_1
xload2     phase2  0 0 vdd_bench vdd_bench load2  sky130_fd_sc_hd__inv_1
xload3     phase3  0 0 vdd_bench vdd_bench load3  sky130_fd_sc_hd__inv_1
xload4     phase4  0 0 vdd_bench vdd_bench load4  sky130_fd_sc_hd__inv_1
xload5     phase5  0 0 vdd_bench vdd_bench load5  sky130_fd_sc_hd__inv_1
xload6     phase6  0 0 vdd_bench vdd_bench load6  sky130_fd_sc_hd__inv_1
xload7     phase7  0 0 vdd_bench vdd_bench load7  sky130_fd_sc_hd__inv_1
xload8     phase8  0 0 vdd_bench vdd_bench load8  sky130_fd_sc_hd__inv_1
xload9     phase9  0 0 vdd_bench vdd_bench load9  sky130_fd_sc_hd__inv_1
xload10    phase10 0 0 vdd_bench vdd_bench load10 sky130_fd_sc_hd__inv_1
xload11    phase11 0 0 vdd_bench vdd_bench load11 sky130_fd_sc_hd__inv_1
xload12    phase12 0 0 vdd_bench vdd_bench load12 sky130_fd_sc_hd__inv_1
xload13    phase13 0 0 vdd_bench vdd_bench load13 sky130_fd_sc_hd__inv_1
xload14    phase14 0 0 vdd_bench vdd_bench load14 sky130_fd_sc_hd__inv_1
xload15    phase15 0 0 vdd_bench vdd_bench load15 sky130_fd_sc_hd__inv_1
xload16    phase16 0 0 vdd_bench vdd_bench load16 sky130_fd_sc_hd__inv_1

* Step control as under the Icarus controller, whose XSPICE devices hold
* trtol at 1. At the default of 7 the mid-scale code at tt reads 8 higher.
.option trtol=1

* KLU takes a fifth less time than the default sparse solver on these
* decks. Four mid runs moved by 0.02 to 0.25 of a state with it, less than
* a tighter trtol and reltol move them.
.option klu
