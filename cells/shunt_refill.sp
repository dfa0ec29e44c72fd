* ============================================================================
* shunt_refill.sp: vss_mem refill below the set point
* ============================================================================

.subckt shunt_refill vcc vss vss_mem vset pbias boost_n

* The shunt loop only sinks, so a fall of vss_mem would come back on the bleed
* alone. This comparator switches a 20 uA source into vss_mem while vss_mem
* lies more than 31 to 36 mV below vset. The margin covers the offset of the
* lvt pair (7.3 mV sigma over 40 samples at tt, from the kit's 10.9 mV um)
* and of the OTA (5.2 mV sigma), and the bleed closes the rest.
*
* In active mode the footer holds vss_mem at ground, so the refill runs its
* 20 uA into the footer.

* ---------------------------------------------------------------- tail
* four pbias units stacked, 0.25 uA, the whole quiescent current
xmtail0 tail0 pbias vcc   vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail1 tail1 pbias tail0 vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 tail2 pbias tail1 vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3 tail  pbias tail2 vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- input pair
* Two units on vss_mem against four on vset set the trip 31 to 36 mV below
* vset over the corners. gm/ID 18 and 19 at L = 1. The bodies sit on vcc, so
* body effect lifts the tail above the mirror gate by at least 0.19 V at
* fs_hot. The vset side is kept to 8 um2, because vset is a high-impedance tap.
xmlow0 sense vss_mem tail vcc sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlow1 sense vss_mem tail vcc sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref0 mgate vset    tail vcc sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref1 mgate vset    tail vcc sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2 mgate vset    tail vcc sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref3 mgate vset    tail vcc sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- mirror load
* gm/ID 23 at 0.03 uA/um, 16 um2 a side for 1.9 mV of offset sigma
xmdiode0 mgate mgate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdiode1 mgate mgate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload0  sense mgate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1  sense mgate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- current stage
* The second stage works in current, so sense only drives a gate whose drain
* sits on a diode. A common-source stage there swung its drain by the whole
* supply, kicked sense through its gate-drain capacitance and chattered at
* every slow crossing.
*
* xmlimit is one mirror unit and caps the stage at about 60 nA. The keep-alive
* stack holds pdiode near conduction, so the refill turns on 90 to 130 ns
* after a fast fall crosses the trip.
* pdiode gm/ID 16 at 0.14 uA/um, four outputs against one unit of floor.
xmgain   pdiode sense  limit vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlimit  limit  mgate  vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkeep0  pdiode mgate  keep0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkeep1  keep0  mgate  keep1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkeep2  keep1  mgate  keep2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkeep3  keep2  mgate  vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdiode pdiode pdiode vcc   vcc sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpout0  fire   pdiode vcc   vcc sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpout1  fire   pdiode vcc   vcc sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpout2  fire   pdiode vcc   vcc sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpout3  fire   pdiode vcc   vcc sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfloor  fire   mgate  vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- hysteresis
* a quarter of the stage current back into sense, 1 to 6 mV over the corners
xmhyst sense pdiode vcc vcc sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- enable
* boost_n holds the refill off for the whole entry boost
xmnandp0 fire_n fire    vcc   vcc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnandp1 fire_n boost_n vcc   vcc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnandn0 fire_n fire    nand0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnandn1 nand0  boost_n vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- refill source
* twenty units, 20 uA, about 130 mV/us on 150 pF
xmsrc00 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc01 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc02 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc03 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc04 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc05 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc06 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc07 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc08 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc09 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc10 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc11 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc12 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc13 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc14 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc15 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc16 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc17 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc18 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc19 source pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- switch
* A standard pfet, because its gate swings to ground. An lvt switch leaked
* 0.85 to 1.4 uA into vss_mem at ff_hot and fs_hot.
xmswitch vss_mem fire_n source vcc sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends shunt_refill
