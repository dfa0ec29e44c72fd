* ============================================================================
* bandgap_startup.sp: bandgap start-up and reference-ready flag
* ============================================================================
* Two actions start the core. While pgate sits near vcc, it is pulled down
* until the mirror carries about a third of its final current. After that,
* while va is below the VBE of a spare PNP run at a thirtieth of the leg
* current, a tenth of the leg current is added into va, and the amplifier
* lifts vx and da to their working level. The amplifier then sees va above vb
* by far more than its offset and raises the current itself, so nothing jumps
* when the injection stops. A threshold on pgate alone can let go in the
* state where only the resistors conduct (va near 0.27 V), where the
* amplifier's offset decides the outcome.
*
* The comparator compares two VBEs whose currents both come from pgate, so it
* tells the running state from the false one but not a starved core from a
* settled one. Two skew comparators therefore also discharge the timer while
* va and vb are more than about 25 mV apart, which is where the amplifier
* has run out of range. ref_ok waits on a timer that charges only while the
* comparator reads ready and the core carries current. Its charge current
* comes from the trickle, not from pgate, so an overshoot of the core during
* the supply ramp does not shorten it. The delay of 3 to 4.5 us lets the
* core's overshoot after the injection stops decay. It must stay short,
* because a full-supply start at ss_cold raises ref_ok at 13.3 us in the
* whole-circuit deck, which makes its first entry at 20 us.

.subckt bandgap_startup vcc vss pgate va vb ref_ok inject

* ---------------------------------------------------------------- trickle bias
* 0.15 to 0.25 uA that exists with the core off
xrt vcc rt1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=735
xmnd rt1 rt1 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* an eighth of the trickle, mirrored to vcc for the sources below
xmtn rtp rt1 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtd rtp rtp vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- dead core
* det stays low while pgate is within a threshold of vcc. The pull-down is
* half the trickle, so the pull lets go only once the amplifier's tail has a
* third of its current at ss_cold. Released earlier, the starved tail took
* over 10 us to slew the Miller capacitor back up after the pull.
xmdet det rt1 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdetp det pgate vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmpullp pull det vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpulln pull det vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 3 uA out of pgate, from the trickle, so pgate keeps up with the
* 6 pF of mirror gates during the supply ramp
xmpull pgate pull isink vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmisrc isink rt1 vss vss sky130_fd_pr__nfet_01v8
+ w=5.04 l=2 ad=1.46 as=1.46 pd=10.66 ps=10.66

* ---------------------------------------------------------------- threshold
* 0.07 uA from pgate into a unit PNP, about 50 mV below va when running
xms1 vth pgate vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqs vss vss vth sky130_fd_pr__pnp_05v5_W3p40L3p40

* three more units once the comparator reads ready, Vt ln(4) of hysteresis
xmhys vth on vthx vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqsa vss vss vthx sky130_fd_pr__pnp_05v5_W3p40L3p40
xqsb vss vss vthx sky130_fd_pr__pnp_05v5_W3p40L3p40
xqsc vss vss vthx sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------- comparator
* 0.15 uA tail from pgate
xms2 ctail pgate vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lvt pair at 0.02 uA/um, gm/ID 20
xmca ca   va  ctail ctail sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb outc vth ctail ctail sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmla ca   ca vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlb outc ca vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 15 nA pull-down, so a starved comparator reads as not ready
xmpd1 outc rt1 pd1 vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd2 pd1  rt1 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- skew
* kva falls once va runs about 25 mV above vb, and kvb once vb runs as far
* above va. The far side is twice as wide. With a 45 mV threshold ref_ok
* rose while vset still overshot by 1.4 to 2.9 % after a supply dip. The threshold comparator alone reads a starved core as ready,
* because vth is fed from pgate as well.
xms3 katail pgate vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmka kva va katail katail sky130_fd_pr__pfet_01v8_lvt
+ w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmkb kab vb katail katail sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkla kab kab vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmklb kva kab vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

xms4 kbtail pgate vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkc kvb vb kbtail kbtail sky130_fd_pr__pfet_01v8_lvt
+ w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmkd kba va kbtail kbtail sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmklc kba kba vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkld kvb kba vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* skew is high while either is low, against 35 nA from the trickle
xmkp skew rtp vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkn skew kva kmid vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkm kmid kvb vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- decision
* outc is high at 0.67 V (fs_hot) to 1.33 V (sf_cold) and low near 0 V. The
* gate is held against 35 nA from the trickle, so it switches near 0.45 V.
* A ratioed inverter switched at outc = 0.25 V there and read a starved
* comparator as ready. inject is high while the core is not ready.
xmds inject rtp vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdn inject outc vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmonp on inject vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmonn on inject vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- va injection
* a tenth of the leg current until the comparator reads ready
xmjs js pgate vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmjsw va on js vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- timer
* 35 nA from the trickle, passed by a pgate source sized for 0.1 uA, so the
* timer charges only once the core carries more than its 12 nA pull-down
* (about a tenth of its current) and then at a rate the core cannot raise.
xmtp tcore rtp vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmts tsrc pgate tcore vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtsw timer inject tsrc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* discharged at once while the comparator reads not ready
xmtr timer inject vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* and while va runs away from vb, without starting the injection, which
* would itself hold va above vb
xmtk timer skew vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 12 nA, a twenty-fourth of the trickle
xmtd1 timer rt1 td1 vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtd2 td1   rt1 td2 vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtd3 td2   rt1 vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 50 fF, with about 25 fF of gates and junctions
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---------------------------------------------------------------- ref_ok
* Schmitt trigger, rising threshold 0.6 to 0.65 of vcc. The l=2 stacks keep
* the crossing current of the slow input below 0.1 uA.
xmsp1 sp   timer vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp2 late timer sp  vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn2 late timer sn  vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn1 sn   timer vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsfp sp   late  vss vcc sky130_fd_pr__pfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsfn sn   late  vcc vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drives the sequencer input and its route
xmop ref_ok late vcc vcc sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon ref_ok late vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bandgap_startup
