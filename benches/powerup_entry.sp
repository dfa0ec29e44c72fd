drowsy entry at power-up, reference ready to vss_mem settled
* ============================================================================
* powerup_entry.sp: drowsy entry requested through the supply ramp
* ============================================================================

.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/housewren_bias.sp
.include $ROOT/cells/parents/bandgap.sp
.include $ROOT/cells/parents/shunt_regulator.sp
.include $ROOT/benches/common/transient.sp

* ---------------------------------------------------------------- supplies
* 0 to vdd in 10 us, then held, on both pins of the macro
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply  supply vcc  10
rdigital supply vccd 10

* ---------------------------------------------------------------- clock
* 8 MHz, the low end of the clock range, where the synchroniser and the boost
* take longest, from the end of the supply ramp to 30 us, as a system clock
* that starts once its supply is up. ref_ok rises 0.9 to 14.8 us after the
* ramp and drowsy_ack about 3.5 us later. Every clock edge is a breakpoint,
* and each cycle costs about 32 time points against 6 for a quiet 125 ns, so
* the run stops the clock, held high, once drowsy_ack rises. Exit needs no
* clock, so a system may stop it there too.
.include $ROOT/build/stimulus/powerup_clock.sp
.csparam ack_level  = {vdd / 2}
.csparam clock_high = {vdd}

* ---------------------------------------------------------------- static pins
* Reset released and drowsy requested from the start of the ramp, so the entry
* waits for ref_ok alone. Reset code 8 and an 18-cycle boost, 2.25 us at 8 MHz.
rrst   vccd rst_n      50
rreq   vccd drowsy_req 50
rtrim3 vcc  trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k
rboost5 0    boost_cycles5 1k
rboost4 vccd boost_cycles4 1k
rboost3 0    boost_cycles3 1k
rboost2 0    boost_cycles2 1k
rboost1 vccd boost_cycles1 1k
rboost0 0    boost_cycles0 1k

* ---------------------------------------------------------------- circuit
xbias vcc vccd 0 vss_mem trim3 trim2 trim1 trim0 clk rst_n drowsy_req
+ boost_cycles5 boost_cycles4 boost_cycles3 boost_cycles2 boost_cycles1 boost_cycles0
+ drowsy_ack ref_ok housewren_bias

* ---------------------------------------------------------------- load
* replica and the idle array's share, 150 pF at tt as in shunt_entry
* The replica copies its devices' currents, displacement currents included,
* from its supply pin, so it hangs on the ramp itself. Fed through the 10 Ohm
* of vcc, vcc rang by 5 mV and vss_mem wandered between 220 and 260 mV at tt.
xreplica supply vss_mem 0 leakage_replica
xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

cw_ack drowsy_ack 0 5f
cw_ref ref_ok     0 5f

.control
set num_threads=1
save v(vcc) v(vss_mem) v(ref_ok) v(drowsy_ack)
stop when v(drowsy_ack) > $&ack_level
tran $&tran_step 36u 0 $&tran_max
let t_stop = time[length(time) - 1]
if t_stop < 36u
  alter @vpin_clk[pwl] = [ 0 $&clock_high ]
  delete all
  resume
end
rusage all

* ---------------------------------------------------------------- levels
* Averages over fixed windows, so none can fail and leave an old value.
meas tran supply    avg v(vcc)        from=35u   to=36u
meas tran vss_final avg v(vss_mem)    from=35u   to=36u
meas tran vss_early avg v(vss_mem)    from=34u   to=34.5u
meas tran ack_final avg v(drowsy_ack) from=35.5u to=36u
meas tran ok_final  avg v(ref_ok)     from=35.5u to=36u
let vss_mv   = 1e3 * vss_final
let drift_mv = 1e3 * abs(vss_final - vss_early)

* ---------------------------------------------------------------- ref_ok
* ref_ok counts as high above half the supply once the supply passes 0.4 V.
* It must rise once: the first high sample must follow the last low one.
let high     = (v(ref_ok) gt 0.5 * v(vcc)) * (v(vcc) gt 0.4)
let t_rise   = vecmax(time * (1 - high))
let t_first  = vecmin(time + 1 - high)
let refok_us = 1e6 * (t_rise - 10u)

* ---------------------------------------------------------------- settling
* last sample more than 5 mV from the final level, counted from ref_ok
let away      = abs(v(vss_mem) - vss_final) gt 0.005
let settle_us = 1e6 * (vecmax(time * away) - t_rise)

* ---------------------------------------------------------------- running state
let faults = 0
if t_stop < t_rise
  echo Error: drowsy_ack rose at $&t_stop s, before ref_ok
  let faults = faults + 1
end
if t_first < t_rise
  echo Error: ref_ok rose at $&t_first s and fell again before its final rise
  let faults = faults + 1
end
if ok_final < 0.5 * supply
  echo Error: ref_ok is low at the end of the run
  let faults = faults + 1
end
if ack_final < 0.5 * supply
  echo Error: drowsy_ack is low at the end of the run, entry not complete
  let faults = faults + 1
end
if vss_mv < 270 or vss_mv > 330
  echo Error: vss_mem at $&vss_mv mV, not in its drowsy level
  let faults = faults + 1
end
* The clock edges leave about 2 mV of ripple on vss_mem at ss_cold, and its
* window averages wander by 1.5 mV, so a drift of 2 mV still counts as settled.
if drift_mv > 2
  echo Error: vss_mem moved by $&drift_mv mV near the end, not settled
  let faults = faults + 1
end
if faults > 0
  let settle_us = 1000
end
print settle_us refok_us vss_mv
.endc
.end
