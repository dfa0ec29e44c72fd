* ============================================================================
* wire_loads.sp: estimated route capacitance between leaf cells
* ============================================================================
* Every route is taken as a line of minimum width (0.14 um, met1.1 and
* met2.1) with the nominal area and fringe capacitance to substrate of the
* extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech. Coupling
* to neighbouring lines is left out. The drawn bandgap core keeps its own
* extraction, so va and vb count only the routes outside it.
*
* The lengths come from this floorplan of estimated block sizes:
*   bandgap_core     154 x 21 um, drawn
*   bandgap_amp       60 x 110 um, 5 pF MIM and two 512 um2 input devices
*   bandgap_mirror    80 x 75 um, 42 strings of six in two rows, 2 pF MIM
*   bandgap_startup   60 x 40 um, folded 735 um resistor and four PNP units
*   trim_tap          65 x 30 um
*   shunt_ota         40 x 25 um
*   shunt_sink        45 x 25 um, 44 pbias units in four rows
*   footer            60 x 30 um, at the array's edge
*   sequencer         80 x 80 um, the flow's die
* The amplifier sits over the core with the mirror and start-up at its ends.
* The tap and the regulator lie between the mirror and the array, and the
* sequencer lies beside the footer.

* ---------------------------------------------------------------- per micrometre
* metal1 25.78 aF/um2 and 40.57 aF/um on each edge, 84.7 aF/um
* metal2 17.50 aF/um2 and 37.76 aF/um on each edge, 78.0 aF/um
* metal2 strap 10 um wide for vss_mem, 250.5 aF/um
.param metal1_per_um = {0.14 * 25.78e-18 + 2 * 40.57e-18}
.param metal2_per_um = {0.14 * 17.50e-18 + 2 * 37.76e-18}
.param strap_per_um  = {10   * 17.50e-18 + 2 * 37.76e-18}

* ---------------------------------------------------------------- bandgap
* pgate: amplifier to mirror 50 um, two string rows 150 um, start-up 60 um
* 260 um of metal1, 22.0 fF
.param wire_pgate = {260 * metal1_per_um}

* va: core to amplifier 60 um, to and along the va strings 90 um, start-up 60 um
* 210 um of metal1, 17.8 fF
.param wire_va = {210 * metal1_per_um}

* vb: core to amplifier 60 um, to and along the vb strings 90 um
* 150 um of metal1, 12.7 fF
.param wire_vb = {150 * metal1_per_um}

* ---------------------------------------------------------------- regulator
* gate: OTA output to the follower in shunt_sink, 50 um of metal1, 4.2 fF
.param wire_gate = {50 * metal1_per_um}

* ---------------------------------------------------------------- between blocks
* vtap: along the vtap strings 50 um, mirror to tap 60 um
* 110 um of metal2, 8.6 fF
.param wire_vtap = {110 * metal2_per_um}

* vset: tap tree to the OTA input, 100 um of metal2, 7.8 fF
.param wire_vset = {100 * metal2_per_um}

* pbias: mirror to regulator 150 um, OTA units 30 um, four sink rows 160 um
* 340 um of metal2, 26.5 fF
.param wire_pbias = {340 * metal2_per_um}

* ref_ok: start-up to sequencer input, 250 um of metal2, 19.5 fF
.param wire_ref_ok = {250 * metal2_per_um}

* boost_n: sequencer to the boost switch, 150 um of metal2, 11.7 fF
.param wire_boost_n = {150 * metal2_per_um}

* footer_on: sequencer to the footer driver, 80 um of metal2, 6.2 fF
.param wire_footer_on = {80 * metal2_per_um}

* vss_mem: OTA input and sink through the footer to the array's edge.
* A strap carries the footer's 10 mA peak. 150 um, 37.6 fF
.param wire_vss_mem = {150 * strap_per_um}
