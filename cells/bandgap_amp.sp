* ============================================================================
* bandgap_amp.sp: two-stage amplifier of the bandgap loop
* ============================================================================
* out is the mirror gate line. The second stage pulls its current through
* the diode xmp2, the master of every pgate mirror, so out follows vcc. The
* compensation therefore runs from vx to ground, and the tail has a resistor
* of its own. A Miller capacitor from vx to out, with the tail mirrored from
* out, moved vset by 0.5 V in a 1 us supply step.

.subckt bandgap_amp vcc vss inp inn out preset

* ---------------------------------------------------------------- tail
* about 0.2 uA from a resistor, tripled into the tail. It moves by a third
* over the supply range, which the mirror load does not pass on to vx.
xrbias nbias vss vcc sky130_fd_pr__res_xhigh_po w=0.35 l=720
xmbias nbias nbias vcc vcc sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail tail nbias vcc vcc sky130_fd_pr__pfet_01v8_lvt
+ w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------- input pair
* lvt, 0.3 uA each, gm/ID 18. The offset reaches vset about three times
* over and lvt matches only half as well as pfet_01v8, so each side is
* 512 um2 for 0.5 mV sigma. pfet_01v8 does not fit the cold VBE.
xmpa da inn tail tail sky130_fd_pr__pfet_01v8_lvt
+ w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmpb vx inp tail tail sky130_fd_pr__pfet_01v8_lvt
+ w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---------------------------------------------------------------- first-stage load
* 0.3 uA, gm/ID 21 at W/L = 1, 144 um2 for 0.28 mV sigma. A lower
* gm/ID would match better at the input, but it lifts da, and the pair keeps
* only 0.24 V of VSD at fs_hot.
xmna da da vss vss sky130_fd_pr__nfet_01v8
+ w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnb vx da vss vss sky130_fd_pr__nfet_01v8
+ w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------- second stage
* 2 uA, gm/ID 20. At 1 uA the current that pgate's capacitance to ground
* draws in a 1 us supply edge moved vset by 10 mV.
xmn2 out vx vss vss sky130_fd_pr__nfet_01v8
+ w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror master, two pbias units
xmp2a out out vcc vcc sky130_fd_pr__pfet_01v8
+ w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2b out out vcc vcc sky130_fd_pr__pfet_01v8
+ w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- preset
* While the start-up injects, a follower lifts vx to the level of a replica
* of xmn2 at its own density, and lets the amplifier take it further. The
* tail alone charged the compensation capacitor from ground in 9 us, with the
* core at 60 % of its current meanwhile. A clamp that could also hold vx down
* left the core at 45 % at fs_hot, where the threshold comparator then never
* read ready.
xmrsrc rtop  nbias vcc  vcc sky130_fd_pr__pfet_01v8_lvt
+ w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmrf   rtop  rtop  rmid vss sky130_fd_pr__nfet_01v8
+ w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn   rmid  rmid  rsw  vss sky130_fd_pr__nfet_01v8
+ w=44.8 l=4 ad=13 as=13 pd=90.2 ps=90.2
xmrsw  rsw   preset vss vss sky130_fd_pr__nfet_01v8
+ w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfol  vcc   rtop  fsrc vss sky130_fd_pr__nfet_01v8
+ w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsw  fsrc  preset vx  vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdsw  da    preset vx  vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- compensation
* 10 pF with 24 kOhm in series. The zero near 680 kHz takes back the phase
* of the pole at out, where the 2 uA diode meets about 9 pF of mirror gates.
xcc vx cz sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrz cz vss vcc sky130_fd_pr__res_xhigh_po w=0.5 l=6

.ends bandgap_amp
