* ============================================================
* phase_latches.spice
* Loop phase latches, clock buffers and delayed stop
* ============================================================

* ------------------------------------------------------------
* Held latch
* ------------------------------------------------------------

.subckt phase_latches_hold d phase clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss

* input gate
XINN  d          clk        s        vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ring node load
XINP  d          clk_b      s        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ring node load

* The keeper is clocked off while tracking, so q_b's edges draw no crowbar
* current there, and fb floats; every gate that fb drives is clocked off too.

* The storage inverter trips near 0.8 of the supply. A node starts to rise
* as soon as its input has fallen past the lvt pull-ups' threshold, and a
* falling node is slow to go the rest of the way, so a latch that read the
* fall lower down read it after the next node's rise, at times several
* states after it. Read near the top, a fall comes before the next rise, so
* the latched word has one equal pair and its states are of about equal
* width. The lvt pull-up sets the trip from the threshold of the ring's own
* pull-ups, so the two move together across corners, and the pull-down
* needs s two thresholds above ground (a diode under it), which also keeps
* its crowbar current on slow ring edges small. A ratioed inverter resolves
* slowly near its trip, so it follows s while tracking rather than deciding
* at the close. Once the keeper loop has closed and s stands at a rail, the
* diode is shorted, so q_b holds at ground, and the lvt pull-up is cut,
* because it leaks against a high s; a high-threshold pfet holds q_b high
* for a low s.
* storage inverter
XSDN  q_b        s          sd       vss      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for the ring node load; lvt, so the two thresholds leave drive at ss_cold
XSDD  sd         sd         vss      vss      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, lifts the trip to about 0.8 vdd
XSDB  sd         loop_on    vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorts the diode once the loop has closed
XSDP  q_b        s          sp       vdd      sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt like the ring's pull-ups; twice the nfets' width for a trip near 0.8 vdd
XSCP  sp         loop_on    vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the lvt pull-up, which leaks about 0.4 uA against a high s at ff and 85 C, once the loop has closed
XSHP  q_b        s          vdd      vdd      sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds q_b high for a low s once the lvt pull-up is cut; leaks little

* keeper
XKDN  kn         q_b        vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds s only
XKCN  fb         clk_b      kn       vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock switch
XKDP  kp         q_b        vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds s only
XKCP  fb         clk        kp       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock switch

* The loop closes several gate delays after the input gate shuts, once q_b and
* fb have followed the frozen s, so a stale keeper never writes back into s.
* feedback gate
XFBN  fb         loop_on    s        vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, diffusion on s
XFBP  fb         loop_on_b  s        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, diffusion on s

* The slave input is a clocked inverter rather than a transmission gate, so
* opening it cannot share charge from t back onto fb and s.
* slave input
XTDN  tn         fb         vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles once a frame
XTCN  t          slave_on   tn       vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock switch
XTDP  tp         fb         vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles once a frame
XTCP  t          slave_on_b tp       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock switch

* phase line driver
XONN  phase      t          vss      vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 35 fF line under 0.3 ns at ss_cold
XONP  phase      t          vdd      vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for matched edges

* slave keeper
XSKN  k          phase      vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds t only
XSKP  k          phase      vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds t only
XSFN  k          slave_on_b t        vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback gate
XSFP  k          slave_on   t        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback gate

.ends phase_latches_hold

* ------------------------------------------------------------
* Following latch
* ------------------------------------------------------------

.subckt phase_latches_follow d phase clk clk_b loop_on loop_on_b vdd vss

* input gate
XINN  d          clk        s        vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ring node load
XINP  d          clk_b      s        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ring node load

* storage inverter
XSN   q_b        s          sd       vss      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same trip as the held latches
XSD   sd         sd         vss      vss      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same trip as the held latches
XSB   sd         loop_on    vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the held latches
XSP   q_b        s          sp       vdd      sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same trip as the held latches
XSC   sp         loop_on    vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the held latches
XSH   q_b        s          vdd      vdd      sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the held latches

* keeper
XKN   fb         q_b        vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XKP   fb         q_b        vdd      vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, less crowbar on slow q_b

* feedback gate
XFBN  fb         loop_on    s        vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, diffusion on s
XFBP  fb         loop_on_b  s        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, diffusion on s

* phase line driver
XBN   m          fb         vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sharpens fb
XBP   m          fb         vdd      vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for matched edges
XONN  phase      m          vss      vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 35 fF line under 0.3 ns at ss_cold
XONP  phase      m          vdd      vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for matched edges

.ends phase_latches_follow

* ------------------------------------------------------------
* Phase latches
* ------------------------------------------------------------

.subckt phase_latches n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 track stop_n
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12
+ phase13 phase14 phase15 phase16 vdd vss

* track buffer
XP1N  track_inv  track      vss      vss sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 25 fF of gates in 0.1 ns
XP1P  track_inv  track      vdd      vdd sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ twice the nfet

* clk rises and clk_b falls only after the loop and slave gates have shut, so
* no latch opens while a loop or slave gate still conducts. Take loop_on,
* slave_on and their complements from the far ends of their lines.
* latch clock
XCKNA clk        track_inv  vss      vss sky130_fd_pr__nfet_01v8     w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78 $ closes 47 gates and wire, 0.15 ns edge
XCKNB clk        loop_on    vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-down only
XCKNC clk        slave_on   vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-down only
XCKPA clk_p1     track_inv  vdd      vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series of three, opening is not critical
XCKPB clk_p2     loop_on    clk_p1   vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series of three, opening is not critical
XCKPC clk        slave_on   clk_p2   vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series of three, opening is not critical
XCBPA clk_b      track      vdd      vdd sky130_fd_pr__pfet_01v8     w=4.20 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98 $ closes 47 gates and wire, 0.15 ns edge
XCBPB clk_b      loop_on_b  vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-up only
XCBPC clk_b      slave_on_b vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-up only
XCBNA clk_b_n1   track      vss      vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series of three, opening is not critical
XCBNB clk_b_n2   loop_on_b  clk_b_n1 vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series of three, opening is not critical
XCBNC clk_b      slave_on_b clk_b_n2 vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series of three, opening is not critical

* Take clk for the delay chain from the far end of its line, after the last latch.
* stop delay
XD1N  delay1     clk        vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, lets q_b and fb settle first
XD1P  delay1     clk        vdd      vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.50 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, lets q_b and fb settle first
XD2N  delay2     delay1     vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, lets q_b and fb settle first
XD2P  delay2     delay1     vdd      vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.50 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, lets q_b and fb settle first
XD3N  delay3     delay2     vss      vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives D4 and a gate input
XD3P  delay3     delay2     vdd      vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
XD4N  stop_n     delay3     vss      vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ start gate, wire and a gate input
XD4P  stop_n     delay3     vdd      vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet

* The loop and slave gates shut within one or two gate delays of track rising
* and open only after stop_n has fallen.
* loop gate clock
XLNA  loop_on    track      vss      vss sky130_fd_pr__nfet_01v8     w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78 $ fast shut at track rise
XLNB  loop_on    stop_n     vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-down only
XLPA  loop_p     track      vdd      vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, opening is not critical
XLPB  loop_on    stop_n     loop_p   vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, opening is not critical
XLBPA loop_on_b  track_inv  vdd      vdd sky130_fd_pr__pfet_01v8     w=4.20 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98 $ fast shut at track rise
XLBPB loop_on_b  delay3     vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-up only
XLBNA loop_n     track_inv  vss      vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series pair, opening is not critical
XLBNB loop_on_b  delay3     loop_n   vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series pair, opening is not critical

* slave clock
XSNA  slave_on   track      vss      vss sky130_fd_pr__nfet_01v8     w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78 $ fast shut at track rise
XSNB  slave_on   loop_on_b  vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-down only
XSPA  slave_p    track      vdd      vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, opening is not critical
XSPB  slave_on   loop_on_b  slave_p  vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, opening is not critical
XSBPA slave_on_b track_inv  vdd      vdd sky130_fd_pr__pfet_01v8     w=4.20 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98 $ fast shut at track rise
XSBPB slave_on_b loop_on    vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pull-up only
XSBNA slave_n    track_inv  vss      vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series pair, opening is not critical
XSBNB slave_on_b loop_on    slave_n  vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ series pair, opening is not critical

* latches, in clock line order
XL0   n0  phase0  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL1   n1  phase1  clk clk_b loop_on loop_on_b                     vdd vss phase_latches_follow
XL2   n2  phase2  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL3   n3  phase3  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL4   n4  phase4  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL5   n5  phase5  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL6   n6  phase6  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL7   n7  phase7  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL8   n8  phase8  clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL9   n9  phase9  clk clk_b loop_on loop_on_b                     vdd vss phase_latches_follow
XL10  n10 phase10 clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL11  n11 phase11 clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL12  n12 phase12 clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL13  n13 phase13 clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL14  n14 phase14 clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL15  n15 phase15 clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold
XL16  n16 phase16 clk clk_b loop_on loop_on_b slave_on slave_on_b vdd vss phase_latches_hold

.ends phase_latches
