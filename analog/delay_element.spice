*******************************************************************************
* delay_element.spice         linearised delay element of the ring
*******************************************************************************

* A plain inverter, whose pull-down is held to a small floor current, in
* parallel with a current-starved inverter whose native starving nfet takes
* the held input on its gate only. The starved leg is, from the output down:
* native starving device, degeneration resistor, switch. The switch sits at
* the bottom so that its threshold does not cap the native's drain near
* vdd - Vt; with it on top the bend of the current moved with supply.

* The floor is three 5 um devices in series rather than one of 15 um. Its
* source end swings by a volt on every edge, and a long channel takes
* longer than an edge to follow; the kit's quasi-static model would hand
* that channel charge to the ring node at once and speed every fall.
* Three segments rather than four lift the bottom of the curve at the
* slow corners and hold a falling node low against the pull-ups' leakage
* at ff and 85 C.

.subckt delay_element in out vctrl vdd vss

* plain inverter
xplain_p   out    in     vdd    vdd sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt: a fast rise keeps the fixed part of the lap small at ss
xfloor1    out    vdd    floor1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 1.3 uA floor from three segments, above their switch
xfloor2    floor1 vdd    floor2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor3    floor2 vdd    fmid   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplain_n   fmid   in     vss    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch of the floor leg

* current-starved inverter
xstarve_p  out    in     vdd    vdd sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the plain pull-up
xstarve    out    vctrl  src    vss sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=3.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ native, sets the current from the held input; l=3.8 sets the code range, about 247 at 1.3 V and tt
xdegen     src    sw     vss        sky130_fd_pr__res_high_po    w=0.35 l=75                                        $ about 76 k: source degeneration straightens the native's square law
xstarve_n  sw     in     vss    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch at the bottom, its drain the lowest node of the leg

.ends delay_element
