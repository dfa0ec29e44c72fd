* ============================================================================
* trim_tap.sp: 16-tap resistor string and 4-bit selection tree
* ============================================================================

.subckt trim_tap vcc vss vtap trim3 trim2 trim1 trim0 vset

* ---------------------------------------------------------------- string
* 15 steps of 2.73 kOhm, 6 mV at the 2.2 uA of xm3
xrs15 vtap  t14   vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs14 t14   t13   vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs13 t13   t12   vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs12 t12   t11   vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs11 t11   t10   vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs10 t10   t9    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs09 t9    t8    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs08 t8    t7    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs07 t7    t6    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs06 t6    t5    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs05 t5    t4    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs04 t4    t3    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs03 t3    t2    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs02 t2    t1    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49
xrs01 t1    t0    vss sky130_fd_pr__res_xhigh_po w=2 l=2.49

* bottom, 43.6 steps in six units. Code 8 gives 305 mV, so that vss_mem sits
* at 300 mV at tt after the regulator's systematic offset of -5 mV there.
xrb1  t0    u1    vss sky130_fd_pr__res_xhigh_po w=2 l=18.02
xrb2  u1    u2    vss sky130_fd_pr__res_xhigh_po w=2 l=18.02
xrb3  u2    u3    vss sky130_fd_pr__res_xhigh_po w=2 l=18.02
xrb4  u3    u4    vss sky130_fd_pr__res_xhigh_po w=2 l=18.02
xrb5  u4    u5    vss sky130_fd_pr__res_xhigh_po w=2 l=18.02
xrb6  u5    vss   vss sky130_fd_pr__res_xhigh_po w=2 l=18.02

* ---------------------------------------------------------------- bit inverters
xmi3p trim3_n trim3 vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi3n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p trim2_n trim2 vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p trim1_n trim1 vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi1n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi0p trim0_n trim0 vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi0n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- tree
* nfet pass gates see at most 342 mV, so an NMOS alone passes every tap.
* L = 0.5 keeps the off leakage at ff_hot small against the string current.
* trim0
xs00l a0    trim0_n t0    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs00h a0    trim0   t1    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs01l a1    trim0_n t2    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs01h a1    trim0   t3    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs02l a2    trim0_n t4    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs02h a2    trim0   t5    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs03l a3    trim0_n t6    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs03h a3    trim0   t7    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs04l a4    trim0_n t8    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs04h a4    trim0   t9    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs05l a5    trim0_n t10   vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs05h a5    trim0   t11   vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs06l a6    trim0_n t12   vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs06h a6    trim0   t13   vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs07l a7    trim0_n t14   vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs07h a7    trim0   vtap  vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim1
xs10l b0    trim1_n a0    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs10h b0    trim1   a1    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs11l b1    trim1_n a2    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs11h b1    trim1   a3    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs12l b2    trim1_n a4    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs12h b2    trim1   a5    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs13l b3    trim1_n a6    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs13h b3    trim1   a7    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim2
xs20l c0    trim2_n b0    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs20h c0    trim2   b1    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs21l c1    trim2_n b2    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs21h c1    trim2   b3    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim3
xs30l vset  trim3_n c0    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs30h vset  trim3   c1    vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_tap
