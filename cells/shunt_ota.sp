* ============================================================================
* shunt_ota.sp: five-transistor OTA of the shunt loop
* ============================================================================

.subckt shunt_ota vcc vss inp inn out pbias

* ---------------------------------------------------------------- tail
* Twelve w=2 units, 12 uA. The unit is repeated rather than widened, because
* a w=24 pfet_01v8 on the same gate carries only 0.64 of twelve units.
xmtail00 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail01 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail02 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail03 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail04 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail05 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail06 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail07 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail08 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail09 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail10 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail11 tail    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- input pair
* L = 0.18 keeps |VGS| under 1.0 V at sf_cold, so the tail keeps 0.3 V at
* 1.62 V, and the bodies sit on the tail for the same reason. The width is
* set by matching against the loop. At w=24 the pair gives 3.9 mV of the
* 5.2 mV offset sigma, and w=32 took the phase margin at ss_cold and
* 150 uA down to 54 degrees.
* gm/ID 16 at 0.25 uA/um, gm/gds 19 at tt and 14 at ff_hot
xminp mirror inp tail tail sky130_fd_pr__pfet_01v8 w=24 l=0.18
+ nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xminn out    inn tail tail sky130_fd_pr__pfet_01v8 w=24 l=0.18
+ nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16

* ---------------------------------------------------------------- mirror load
* gm/ID 20 at 0.75 uA/um, gm/gds 115
xmdiode mirror mgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmload  out    mgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* The diode drain sits one native VGS below its gate, as the OTA output sits
* below the sink gate. The output then balances near the drive that the sink
* needs at light load at every corner, which cuts the light-load offset at
* ff_hot from -29 to -9 mV. The shifter copies the follower in shunt_sink,
* device and current.
xmshift vcc mirror mgate vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* shifter current, two units
xmref00 nref    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnref0 nref  nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpull0 mgate nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpull1 mgate nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends shunt_ota
