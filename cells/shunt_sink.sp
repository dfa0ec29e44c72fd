* ============================================================================
* shunt_sink.sp: vss_mem sink, follower, lag network, bleed and boost
* ============================================================================

.subckt shunt_sink vcc vss vss_mem gate pbias boost_n

* ---------------------------------------------------------------- sink
* gm/ID 14 at 150 uA, 9.4 uA/um, 12 fF gate, over 400 uA at 250 mV. At w=8 the
* drive at 150 uA put the OTA output within 0.13 V of its tail at fs_hot,
* where the cascoded output needs 0.2 V.
xmsink vss_mem drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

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

* ---------------------------------------------------------------- lag network
* The cascoded OTA has about 0.7 MOhm at its output, which would put the
* output pole below the loop's crossing at 150 uA. Above the zero at
* 0.32 MHz the resistor holds the gate node near 110 kOhm, the level of the
* plain pair, so the loop crosses where it did while the DC gain is 4 to 8
* times higher.
xrlag gate lag vss sky130_fd_pr__res_xhigh_po w=0.5 l=27
xclag lag vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ---------------------------------------------------------------- boost kick
* The sink must drop about 40 uA when the boost ends. Through the lag network
* alone the OTA needed 15 to 20 mV of error for that, and only the 2 uA bleed
* brought vss_mem back up, so light-load entry took 3.3 to 3.7 us. The
* inverted boost_n steps the lag node down by about 0.2 V as the boost ends,
* and the gate follows at once. A fixed step overshoots at heavy load, so its
* size balances the corners. With 0.36 pF ff_hot settled in 3.0 us, and with
* 0.58 pF ss_cold did. The inverter is at L = 0.35, because with L = 0.15 the
* operating point of shunt_entry at sf_cold landed in the false state.
xckick lag boost_on sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmkickp boost_on boost_n vcc vcc sky130_fd_pr__pfet_01v8 w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkickn boost_on boost_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends shunt_sink
