sequencer boost length and acknowledge delay, transistor level
* ============================================================================
* sequencer_cycles.sp: transistor sequencer against its RTL cycle counts
* ============================================================================

.include $ROOT/benches/common/transient.sp
.include $ROOT/cells/parents/wire_loads.sp

.param stop_time = 9.5u
.csparam stop_time = {stop_time}

* ---------------------------------------------------------------- supply
vvccd vccd 0 {vdd}

* ---------------------------------------------------------------- clock and control
* 10 MHz, rising at 50 ns + k 100 ns, the whole-circuit clock's edges.
* Control edges fall midway between rising clock edges, which puts the RTL's
* acknowledge delay at 32.5 cycles, half a cycle inside either limit.
.include $ROOT/build/stimulus/sequencer_clock.sp

vrst rst_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_source rst_n 50

* two entries of 36 cycles, 10 cycles apart
vreq req_source 0 pwl(0 0 1u 0 1.001u {vdd} 4.6u {vdd} 4.601u 0 5.6u 0 5.601u {vdd} 9.2u {vdd} 9.201u 0)
rreq req_source drowsy_req 50

vref ref_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rref ref_source ref_ok 1k

* ---------------------------------------------------------------- static pins
* 22-cycle boost, pins tied through 1 kOhm
rboost5 0    boost_cycles5 1k
rboost4 vccd boost_cycles4 1k
rboost3 0    boost_cycles3 1k
rboost2 vccd boost_cycles2 1k
rboost1 vccd boost_cycles1 1k
rboost0 0    boost_cycles0 1k

* ---------------------------------------------------------------- sequencer
xseq vccd 0 clk rst_n drowsy_req ref_ok boost_cycles5 boost_cycles4 boost_cycles3
+ boost_cycles2 boost_cycles1 boost_cycles0 footer_on boost_n drowsy_ack sequencer

* ---------------------------------------------------------------- loads
* footer_on drives the footer itself
xfooter vccd 0 vss_mem footer_on footer

* boost_n drives a copy of the shunt_sink boost switch, fed by an estimate of
* its forty 1 uA units and sinking into an estimate of vss_mem at 300 mV
xswitch vss_mem boost_n boost vccd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
runits vccd boost 30k
rvss   vss_mem 0 7.5k

cw_ack drowsy_ack 0 5f

* wire estimates, as in housewren_bias
cwire_ref_ok    ref_ok    0 {wire_ref_ok}
cwire_boost_n   boost_n   0 {wire_boost_n}
cwire_footer_on footer_on 0 {wire_footer_on}

.control
set num_threads=1
save v(vccd) v(clk) v(drowsy_req) v(footer_on) v(boost_n) v(drowsy_ack)
tran $&tran_step $&stop_time 0 $&tran_max
rusage all

* table for the post script
set wr_singlescale
set wr_vecnames
wrdata sequencer_cycles.txt v(vccd) v(clk) v(drowsy_req) v(footer_on) v(boost_n) v(drowsy_ack)
.endc
.end
