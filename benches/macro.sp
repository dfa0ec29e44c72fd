macro: whole circuit, checkerboard retention through two drowsy entries
* ============================================================================
* macro.sp: whole-circuit drowsy entry, hold, exit and read back
* ============================================================================

.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/housewren_bias.sp
.include $ROOT/cells/parents/bandgap.sp
.include $ROOT/cells/parents/shunt_regulator.sp
.include $ROOT/cells/parents/sram_array.sp
.include $ROOT/build/stimulus/macro.sp
.include $ROOT/benches/common/transient.sp

* ---------------------------------------------------------------- supplies
* The run starts at full supply from the initial conditions alone (uic): every
* cell holds the inverse of the first pattern, every other node starts at 0 V,
* and the bandgap starts itself. An operating point of the whole circuit takes
* many minutes or lands the core in its false state, and in a supply ramp the
* symmetric cells and sense latches resolve together at a 0.1 ns step.
vvcc      vcc 0 {vdd}
vbias     vcc vcc_bias    0
vdigital  vcc vccd        0
varray    vcc vcc_array   0
vcells    vcc vcc_cells   0
vreplica  vcc vcc_replica 0

* ---------------------------------------------------------------- static pins
* reset code 8 and a 22-cycle boost, following the supply through 1 kOhm
rtrim3 vcc      trim3 1k
rtrim2 0        trim2 1k
rtrim1 0        trim1 1k
rtrim0 0        trim0 1k
rboost5 0        boost_cycles5 1k
rboost4 vcc      boost_cycles4 1k
rboost3 0        boost_cycles3 1k
rboost2 vcc      boost_cycles2 1k
rboost1 vcc      boost_cycles1 1k
rboost0 0        boost_cycles0 1k

* ---------------------------------------------------------------- circuit
xbias vcc_bias vccd 0 vss_mem trim3 trim2 trim1 trim0 clk rst_n drowsy_req
+ boost_cycles5 boost_cycles4 boost_cycles3 boost_cycles2 boost_cycles1 boost_cycles0
+ drowsy_ack ref_ok housewren_bias

xarray vcc_array vcc_cells 0 vss_mem
+ wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15
+ pre_n we sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ sram_array

xreplica vcc_replica vss_mem 0 leakage_replica

* ---------------------------------------------------------------- output loads
cw_ack drowsy_ack 0 5f
cw_ref ref_ok     0 5f
cw_dout0 dout0 0 5f
cw_dout1 dout1 0 5f
cw_dout2 dout2 0 5f
cw_dout3 dout3 0 5f
cw_dout4 dout4 0 5f
cw_dout5 dout5 0 5f
cw_dout6 dout6 0 5f
cw_dout7 dout7 0 5f
cw_dout8 dout8 0 5f
cw_dout9 dout9 0 5f
cw_dout10 dout10 0 5f
cw_dout11 dout11 0 5f
cw_dout12 dout12 0 5f
cw_dout13 dout13 0 5f
cw_dout14 dout14 0 5f
cw_dout15 dout15 0 5f

.control
set num_threads=1
save v(vcc) v(drowsy_req) v(vss_mem) i(vcells) i(vbias) i(vdigital) v(ref_ok) v(drowsy_ack)
+ v(wl_n0) v(wl_n1) v(wl_n2) v(wl_n3) v(wl_n4) v(wl_n5) v(wl_n6) v(wl_n7)
+ v(wl_n8) v(wl_n9) v(wl_n10) v(wl_n11) v(wl_n12) v(wl_n13) v(wl_n14) v(wl_n15)
+ v(we) v(sae) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran $&tran_step $&stop_time 0 $&tran_max uic
rusage all

* tables for the post script
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(vcc) v(drowsy_req) v(vss_mem) i(vcells) i(vbias) i(vdigital) v(ref_ok) v(drowsy_ack)
linearize
wrdata array_io.txt v(wl_n0) v(wl_n1) v(wl_n2) v(wl_n3) v(wl_n4) v(wl_n5) v(wl_n6) v(wl_n7)
+ v(wl_n8) v(wl_n9) v(wl_n10) v(wl_n11) v(wl_n12) v(wl_n13) v(wl_n14) v(wl_n15)
+ v(we) v(sae) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
