* ============================================================================
* shunt_sink.sp: vss_mem sink, gate follower, bleed and boost
* ============================================================================

.subckt shunt_sink vcc vss vss_mem gate pbias boost_n

* ---------------------------------------------------------------- sink
* gm/ID 11 at 150 uA, 19 uA/um, 6 fF gate, over 400 uA at 250 mV
xmsink vss_mem drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- follower
* The OTA output saturates near 0.9 V at fs_hot, below the sink drive there,
* and the sink gate would halve the OTA output pole. A native follower shifts
* the drive up by 0.02 to 0.3 V and keeps the sink gate off the OTA output.
xmfollow vcc gate drive vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Follower current, two units. A transistor sink, because a res_xhigh_po here
* let ngspice find operating points of thousands of volts.
xmref00 nref    pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnref0 nref  nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpull0 drive nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpull1 drive nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- bleed
* two units, 2 uA, 40 times the sink and footer off current at ff_hot
xmbleed00 vss_mem pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbleed01 vss_mem pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- boost
* forty units, 40 uA
xmboost00 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost01 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost02 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost03 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost04 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost05 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost06 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost07 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost08 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost09 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost10 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost11 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost12 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost13 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost14 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost15 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost16 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost17 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost18 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost19 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost20 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost21 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost22 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost23 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost24 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost25 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost26 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost27 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost28 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost29 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost30 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost31 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost32 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost33 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost34 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost35 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost36 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost37 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost38 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost39 boost   pbias vcc vcc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch, lvt so the boost units keep 0.6 V at 1.62 V
xmswitch vss_mem boost_n boost vcc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends shunt_sink
