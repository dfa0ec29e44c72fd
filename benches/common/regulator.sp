* ============================================================================
* regulator.sp: drowsy bias circuit shared by the regulator decks
* ============================================================================
* Expects .param entry_us, sources vtrim3..vtrim0 on trim_drive3..0 and a
* source from supply to vcc.

.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/bandgap.sp
.include $ROOT/cells/parents/shunt_regulator.sp

* supply ramp
* The operating point at zero supply is all zeros, but in one mismatch sample
* Newton's first steps took the tap's resistor body model out of range, and
* ngspice printed an error before gmin stepping found it. The hint avoids it.
.nodeset v(vtap)=0 v(vset)=0
vsupply supply 0 pwl(0 0 10u {vdd})

* trim pins through their source impedance
rtrim3 trim_drive3 trim3 1k
rtrim2 trim_drive2 trim2 1k
rtrim1 trim_drive1 trim1 1k
rtrim0 trim_drive0 trim0 1k

* bias
xbandgap vcc 0 vtap pbias ref_ok bandgap
xtap     vcc 0 vtap trim3 trim2 trim1 trim0 vset trim_tap
xshunt   vcc 0 vset vss_mem pbias boost_n shunt_regulator
xfooter  vcc 0 vss_mem footer_on footer
xreplica vcc vss_mem 0 leakage_replica

* entry: footer off and a 2.2 us boost, as the sequencer gives them at 10 MHz
vfooter footer_drive 0 pwl(0 0 10u {vdd} {entry_us*1e-6} {vdd} {(entry_us + 0.001)*1e-6} 0)
rfooter footer_drive footer_on 1k
vboost boost_drive 0 pwl(0 0 10u {vdd} {entry_us*1e-6} {vdd} {(entry_us + 0.001)*1e-6} 0 {(entry_us + 2.2)*1e-6} 0 {(entry_us + 2.201)*1e-6} {vdd})
rboost boost_drive boost_n 1k

* wire estimates, as in housewren_bias
cwire_vtap      vtap      0 {wire_vtap}
cwire_vset      vset      0 {wire_vset}
cwire_pbias     pbias     0 {wire_pbias}
cwire_boost_n   boost_n   0 {wire_boost_n}
cwire_footer_on footer_on 0 {wire_footer_on}
cwire_vss_mem   vss_mem   0 {wire_vss_mem}
