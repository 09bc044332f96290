*******************************************************************************
* controller_icarus.spice     controller RTL in Icarus through d_cosim
*******************************************************************************

* Same ports as the standard-cell netlist miyrin_ctrl_gates. The four
* frame outputs reach the core through kit buffers, so the core sees real
* edges and drive; the other outputs are observed only.
.subckt miyrin_ctrl_icarus clk rst_n enable
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16
+ sample run track ring_on code0 code1 code2 code3 code4 code5 code6 code7 code8
+ valid overflow lap_a0 lap_a1 lap_a2 lap_a3 lap_a4 lap_b0 lap_b1 lap_b2 lap_b3 lap_b4 vdd vss

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/miyrin_ctrl.vvp"] delay=300p

ainputs [clk rst_n enable phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 phase16]
+ [d_clk d_rst_n d_enable d_phase0 d_phase1 d_phase2 d_phase3 d_phase4 d_phase5 d_phase6 d_phase7 d_phase8
+ d_phase9 d_phase10 d_phase11 d_phase12 d_phase13 d_phase14 d_phase15 d_phase16] to_digital

acontroller [d_clk d_rst_n d_enable d_phase0 d_phase1 d_phase2 d_phase3 d_phase4 d_phase5 d_phase6 d_phase7 d_phase8
+ d_phase9 d_phase10 d_phase11 d_phase12 d_phase13 d_phase14 d_phase15 d_phase16]
+ [d_sample d_run d_track d_ring_on d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_valid d_overflow d_lap_a0 d_lap_a1 d_lap_a2 d_lap_a3 d_lap_a4 d_lap_b0 d_lap_b1 d_lap_b2 d_lap_b3 d_lap_b4] controller

aoutputs [d_sample d_run d_track d_ring_on d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_valid d_overflow d_lap_a0 d_lap_a1 d_lap_a2 d_lap_a3 d_lap_a4 d_lap_b0 d_lap_b1 d_lap_b2 d_lap_b3 d_lap_b4]
+ [sample_ideal run_ideal track_ideal ring_on_ideal code0 code1 code2 code3 code4 code5 code6 code7 code8
+ valid overflow lap_a0 lap_a1 lap_a2 lap_a3 lap_a4 lap_b0 lap_b1 lap_b2 lap_b3 lap_b4] to_analog

* output drivers
xsample sample_ideal vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xrun    run_ideal    vss vss vdd vdd run    sky130_fd_sc_hd__buf_2
xtrack  track_ideal  vss vss vdd vdd track  sky130_fd_sc_hd__buf_2
xring   ring_on_ideal vss vss vdd vdd ring_on sky130_fd_sc_hd__buf_2

.ends miyrin_ctrl_icarus
