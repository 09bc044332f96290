* ============================================================
* sample_hold.spice
* Input sample-and-hold for the starving gates
* ============================================================

.subckt sample_hold vin sample vhold vdd vss

* clock inverter
XINVN sample_b sample   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives about 4 fF of switch and dummy gate
XINVP sample_b sample   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet so both switch gates turn within 50 ps

* transmission gate
XSWN  vin      sample   vhold vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum so the half-size dummy fits, 30 kohm worst at ss_cold
XSWP  vin      sample_b vhold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum lvt length, width equal to the nfet to balance injection

* injection dummies
XDMN  vhold    sample_b vhold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XSWN
XDMP  vhold    sample   vhold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XSWP

* hold capacitor
* The bottom plate (c1, metal3) is tied to vss so that its parasitic to the
* substrate and to routing below lands on ground. The top plate carries vhold
* and must not be crossed by clock routing on metal5.
XCH1  vhold    vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ kit maximum, 1.82 pF nominal
XCH2  vhold    vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ second unit, 3.64 pF in all, about 20 times the starving gates

.ends sample_hold
