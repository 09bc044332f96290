*******************************************************************************
* delay_loop.spice            16 delay elements closed by a NAND start gate
*******************************************************************************

.subckt delay_loop start vctrl n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 vdd vss

* start gate
* The pull-down copies a delay element's two legs below a start switch, so
* its falling edge tracks vctrl like every other stage and the lap stays
* uniform.
xhold_p    n0     start  vdd    vdd sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds n0 high while stopped
xplain_p   n0     n16    vdd    vdd sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as in the delay element
xstarve_p  n0     n16    vdd    vdd sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as in the delay element
xstart_n   n0     start  stack  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wide so the series switch adds little to the falling delay
xfloor1    stack  vdd    floor1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as in the delay element
xfloor2    floor1 vdd    floor2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor3    floor2 vdd    fmid   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplain_n   fmid   n16    vss    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as in the delay element
xstarve    stack  vctrl  src    vss sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=3.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as in the delay element
xdegen     src    sw     vss        sky130_fd_pr__res_high_po    w=0.35 l=75                                        $ as in the delay element
xstarve_n  sw     n16    vss    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as in the delay element

* ring
xelement1  n0  n1  vctrl vdd vss delay_element
xelement2  n1  n2  vctrl vdd vss delay_element
xelement3  n2  n3  vctrl vdd vss delay_element
xelement4  n3  n4  vctrl vdd vss delay_element
xelement5  n4  n5  vctrl vdd vss delay_element
xelement6  n5  n6  vctrl vdd vss delay_element
xelement7  n6  n7  vctrl vdd vss delay_element
xelement8  n7  n8  vctrl vdd vss delay_element
xelement9  n8  n9  vctrl vdd vss delay_element
xelement10 n9  n10 vctrl vdd vss delay_element
xelement11 n10 n11 vctrl vdd vss delay_element
xelement12 n11 n12 vctrl vdd vss delay_element
xelement13 n12 n13 vctrl vdd vss delay_element
xelement14 n13 n14 vctrl vdd vss delay_element
xelement15 n14 n15 vctrl vdd vss delay_element
xelement16 n15 n16 vctrl vdd vss delay_element

.ends delay_loop
