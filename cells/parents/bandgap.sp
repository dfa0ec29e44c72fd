* ============================================================================
* bandgap.sp: current-mode bandgap with start-up
* ============================================================================

.subckt bandgap vcc vss vtap pbias ref_ok
xcore    va  vb    vss                   bandgap_core
xamp     vcc vss   vb    va    pgate     inject bandgap_amp
xmirror  vcc pgate va    vb    vtap pbias bandgap_mirror
xstartup vcc vss   pgate va    vb   ref_ok inject bandgap_startup

* wire estimates
cwire_pgate pgate vss {wire_pgate}
cwire_va    va    vss {wire_va}
cwire_vb    vb    vss {wire_vb}

.ends bandgap
