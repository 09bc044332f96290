*******************************************************************************
* delay_element.spice         linearised delay element of the ring
*******************************************************************************

.subckt delay_element in out vctrl vdd vss

* plain inverter
xplain_p   out in       vdd vdd sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ l=0.5 stretches the rising edge to about a quarter of the falling one
xplain_n   out in       floor vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ l=0.5 adds gate load so the node reaches its budget without a capacitor
xfloor     floor vdd    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ about 1 uA floor; the longest bin of the kit

* current-starved inverter
xstarve_p  out in       vdd vdd sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ matches the plain pull-up
xstarve_n  out in       tail vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch only, the native device below sets the current
xstarve    tail vctrl   vss vss sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ native, 0.3 V or more above threshold at 0.5 V; l=6 puts 1.3 V near code 296 at tt

.ends delay_element
