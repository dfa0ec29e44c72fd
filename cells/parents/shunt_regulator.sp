* ============================================================================
* shunt_regulator.sp: shunt regulator on vss_mem
* ============================================================================

.subckt shunt_regulator vcc vss vset vss_mem pbias boost_n

* vss_mem on the non-inverting input, so a rise turns the sink on harder
xota vcc vss vss_mem vset gate pbias shunt_ota
xsink vcc vss vss_mem gate pbias boost_n shunt_sink
xrefill vcc vss vss_mem vset pbias boost_n shunt_refill

* wire estimate
cwire_gate gate vss {wire_gate}

.ends shunt_regulator
