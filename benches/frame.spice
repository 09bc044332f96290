*******************************************************************************
* frame.spice                 supplies, clock and converter core for benches
*******************************************************************************

* The including deck supplies the input source vsource (node vin_source),
* the enable source venable, the controller instance and its supply node
* vdd_ctrl.

* supplies
vcore      vdd_core  0 {vdd}
vctrl      vdd_ctrl  0 {vdd}
vdigital   vdd_bench 0 {vdd}

* clock, 2 MHz through a bench buffer
vclock     clock_source 0 pulse(0 {vdd} 249.5n 1n 1n 249n 500n)
xclockbuf  clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

* reset
vreset     rst_n  0 pwl(0 0 100n 0 101n {vdd})

* input through the source impedance
rsource    vin_source vin 10k

* converter core
xcore vin sample run track ring_on
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16 vdd_core 0 miyrin_core
