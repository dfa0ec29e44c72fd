* ============================================================================
* footer.sp: vss_mem footer switch with a shaped turn-on
* ============================================================================

.subckt footer vccd vss vss_mem footer_on

* ---------------------------------------------------------------- driver
* Three inverters, and every gate below is pulled up by a PMOS on stage3 or
* ramp_n, so the footer is on exactly while footer_on is high. A stage more or
* less turns it on in drowsy. Each PMOS that is off in drowsy is pfet_01v8_hvt.
xmstage1p stage1 footer_on vccd vccd sky130_fd_pr__pfet_01v8     w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmstage1n stage1 footer_on vss  vss  sky130_fd_pr__nfet_01v8     w=0.75 l=0.15
+ ad=0.218 as=0.218 pd=2.08 ps=2.08
xmstage2p stage2 stage1    vccd vccd sky130_fd_pr__pfet_01v8_hvt w=5.6 l=0.15 nf=2
+ ad=0.812 as=1.624 pd=6.18 ps=12.36
xmstage2n stage2 stage1    vss  vss  sky130_fd_pr__nfet_01v8     w=2.8 l=0.15 nf=2
+ ad=0.406 as=0.812 pd=3.38 ps=6.76
xmstage3p stage3 stage2    vccd vccd sky130_fd_pr__pfet_01v8     w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmstage3n stage3 stage2    vss  vss  sky130_fd_pr__nfet_01v8     w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16

* ---------------------------------------------------------------- trickle path
* 30 to 36 Ohm of plain poly ahead of an 11 Ohm switch, up to 9 mA at 342 mV.
* The poly sets most of the first current, so it spreads with the resistor
* rather than with the NMOS.
xmtricklep trickle_gate stage3 vccd vccd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtricklen trickle_gate stage3 vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrballast  vss_mem ballast sky130_fd_pr__res_generic_po w=10 l=6.7
xmtrickle  ballast trickle_gate vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=15
+ ad=13.92 as=13.92 pd=100.64 ps=100.64

* ---------------------------------------------------------------- exit phase
* ramp_n is low from footer_on rising until finish_n falls at the end of the
* discharge, and switches the clamp, pedestal and keeper currents
xmrampap  ramp_n stage2   vccd vccd sky130_fd_pr__pfet_01v8       w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrampbp  ramp_n finish_n vccd vccd sky130_fd_pr__pfet_01v8       w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrampan  ramp_n stage2   ramp_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrampbn  ramp_stack finish_n vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- gate ramp
* The ramp runs from two gate-source drops (1.37 to 1.48 V), so its slope
* follows the threshold and not the supply. 16 to 19 kOhm into about 0.7 pF.
* clamp current 100 to 455 uA, 2 to 10 uA/um in the diodes
xmclampp  clamp_top ramp_n  vccd vccd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclamp1  clamp_top clamp_top clamp_mid  vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5
+ ad=7.83 as=7.83 pd=55.74 ps=55.74
xmclamp2  clamp_mid clamp_mid clamp_foot vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=5
+ ad=7.83 as=7.83 pd=55.74 ps=55.74
xmclampsw clamp_foot finish_n vss vss sky130_fd_pr__nfet_01v8   w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xrramp    clamp_top gate vss sky130_fd_pr__res_high_po w=0.35 l=16.5

* Both clamp nodes are pulled down in drowsy. A clamp_mid left near the
* threshold kept xmsense on and drew 250 uA from vccd into vss_mem.
xmclampn  clamp_top stage3  vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclampm  clamp_mid stage3  vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate off within 5 ns at entry
xmgateoff gate stage3 vss vss sky130_fd_pr__nfet_01v8         w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- pedestal
* A mirror of the footer brings the gate to its threshold within 2 ns of
* footer_on and lets go once the ramp passes it. 13 to 48 uA into 5.5 um
* fingers, close to the footer's own.
xmpedp    pedestal ramp_n vccd vccd sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.5
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
xmpedn    pedestal stage3 vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmirror  pedestal gate vss vss sky130_fd_pr__nfet_01v8         w=11 l=0.15 nf=2
+ ad=1.595 as=3.19 pd=11.58 ps=23.16
xmhelper  vccd pedestal gate vss sky130_fd_pr__nfet_01v8        w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---------------------------------------------------------------- finish
* xmsense holds clamp_mid, one gate-source drop, above vss_mem and conducts
* more as vss_mem nears ground, so the gate is driven harder where the trickle
* and ramp currents sag. finish_n then stays low and holds the gate at vccd.
xmsense   finish_n clamp_mid vss_mem vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* keeper 0.3 to 1.2 uA, finish pull-up 36 to 125 uA
xmkeep    finish_n ramp_n vccd vccd sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=12
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidle    finish_n stage2 vccd vccd sky130_fd_pr__pfet_01v8      w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfinish  gate finish_n vccd vccd sky130_fd_pr__pfet_01v8_hvt    w=2.2 l=0.5
+ ad=0.638 as=0.638 pd=4.98 ps=4.98

* ---------------------------------------------------------------- switch
* 100 fingers of 5 um, 1.95 Ohm at fs_hot with the trickle path, because
* mobility falls with temperature faster than the slow corner raises it
xmfoot vss_mem gate vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100
+ ad=72.5 as=73.95 pd=529 ps=539.58

.ends footer
