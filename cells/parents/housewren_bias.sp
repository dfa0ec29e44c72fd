* ============================================================================
* housewren_bias.sp: drowsy source-bias of the SRAM array
* ============================================================================

.subckt housewren_bias vcc vccd vss vss_mem trim3 trim2 trim1 trim0 clk rst_n
+ drowsy_req boost_cycles5 boost_cycles4 boost_cycles3 boost_cycles2 boost_cycles1
+ boost_cycles0 drowsy_ack ref_ok

* reference and tap
xbandgap vcc vss vtap pbias ref_ok bandgap
xtap     vcc vss vtap trim3 trim2 trim1 trim0 vset trim_tap

* regulator and footer
xshunt   vcc vss vset vss_mem pbias boost_n shunt_regulator
xfooter  vccd vss vss_mem footer_on footer

* sequencer
xseq     vccd vss clk rst_n drowsy_req ref_ok boost_cycles5 boost_cycles4 boost_cycles3
+ boost_cycles2 boost_cycles1 boost_cycles0 footer_on boost_n drowsy_ack sequencer

* wire estimates
cwire_vtap      vtap      vss {wire_vtap}
cwire_vset      vset      vss {wire_vset}
cwire_pbias     pbias     vss {wire_pbias}
cwire_ref_ok    ref_ok    vss {wire_ref_ok}
cwire_boost_n   boost_n   vss {wire_boost_n}
cwire_footer_on footer_on vss {wire_footer_on}
cwire_vss_mem   vss_mem   vss {wire_vss_mem}

.ends housewren_bias
