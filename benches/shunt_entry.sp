shunt regulator drowsy entry
* ============================================================================
* shunt_entry.sp: drowsy entry of vss_mem with the boost
* ============================================================================

.param iload = 0
.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/bandgap.sp
.include $ROOT/cells/parents/shunt_regulator.sp

* The replica copies one cell's current 261,887 times, so the default gmin
* would be copied with it.
.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vvcc  vcc  0 {vdd}
vvccd vccd 0 {vdd}

* ---------------------------------------------------------------- bias
* reset code 8, trim pins through 1 kOhm
vtrim3 trim_drive3 0 {vdd}
rtrim3 trim_drive3 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xbandgap vcc 0 vtap pbias ref_ok bandgap
xtap     vcc 0 vtap trim3 trim2 trim1 trim0 vset trim_tap

* ---------------------------------------------------------------- entry
* footer off and boost on at 0.5 us, boost off 2.2 us later, 1 ns edges
vfooter footer_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rfooter footer_drive footer_on 1k
vboost boost_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.7u 0 2.701u {vdd})
rboost boost_drive boost_n 1k

* ---------------------------------------------------------------- regulator
xshunt  vcc  0 vset vss_mem pbias boost_n shunt_regulator
xfooter vccd 0 vss_mem footer_on footer

* ---------------------------------------------------------------- load
* replica and the idle array's share, 150 pF at tt as in shunt_loop
xreplica vcc vss_mem 0 leakage_replica
xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* array current on top of the bleed
iload vcc vss_mem dc {iload}

* ---------------------------------------------------------------- wire estimates
* as in housewren_bias
cwire_vtap      vtap      0 {wire_vtap}
cwire_vset      vset      0 {wire_vset}
cwire_pbias     pbias     0 {wire_pbias}
cwire_boost_n   boost_n   0 {wire_boost_n}
cwire_footer_on footer_on 0 {wire_footer_on}
cwire_vss_mem   vss_mem   0 {wire_vss_mem}

* The transient starts from the operating point with the bandgap running and
* the footer on. With gmin at 1e-15, a core guess of 0.65 V failed every
* stepping method at ss_cold and sf_cold, and the fallback transient
* operating point left the reference off. The core guess is the cold VBE.
.nodeset v(xbandgap.pgate)={vdd-1.15} v(pbias)={vdd-1.15}
.nodeset v(xbandgap.va)=0.765 v(xbandgap.vb)=0.765 v(vtap)=0.34
* Without guesses for vx, da and vset the kit's resistor model went out of
* range in gmin stepping at sf_cold, and without skew and timer the start-up
* could settle with ref_ok low.
.nodeset v(xbandgap.xamp.vx)=0.55 v(xbandgap.xamp.da)=0.52 v(vset)=0.305
.nodeset v(xbandgap.xstartup.skew)=0 v(xbandgap.xstartup.timer)={vdd}
.nodeset v(vss_mem)=0 v(xshunt.gate)=0 v(xshunt.xota.mgate)=0.62
+ v(xshunt.xota.mirror)=0.62 v(xshunt.xsink.drive)=0.1

* 10 ns steps read the settling within 5 ns of 2 ns steps, in a fifth of the time
.tran 10n 6u

.control
set num_threads=1

* Where Newton fails, the operating point is taken from a power-up of the
* circuit. The default 10 us of it ended before ref_ok at ss_cold.
optran 1 1 1 100n 60u 0
set bias_nodes = ( vtap pbias ref_ok vset vss_mem
+ xbandgap.pgate xbandgap.va xbandgap.vb xbandgap.xamp.nbias xbandgap.xamp.cz
+ xshunt.gate xshunt.xota.mgate xshunt.xsink.drive )
save v(vcc) $bias_nodes
run

* ---------------------------------------------------------------- levels
* Every measure below is an average or extreme over a fixed window inside
* the run, so none can fail and leave an old value behind.
meas tran vss_before  avg v(vss_mem) from=0.3u  to=0.5u
meas tran vset_before avg v(vset)    from=0.3u  to=0.5u
meas tran ref_ok_low  min v(ref_ok)  from=0     to=6u
meas tran vss_early   avg v(vss_mem) from=5.5u  to=5.75u
meas tran vss_late    avg v(vss_mem) from=5.75u to=6u
meas tran vss_final   avg v(vss_mem) from=5.5u  to=6u
meas tran vset_final  avg v(vset)    from=5.5u  to=6u
meas tran vss_peak    max v(vss_mem) from=0.5u  to=6u

let vss_mv       = 1e3 * vss_final
let vset_mv      = 1e3 * vset_final
let peak_mv      = 1e3 * vss_peak
let offset_mv    = vss_mv - vset_mv
let before_mv    = 1e3 * vss_before
let drift_mv     = 1e3 * abs(vss_late - vss_early)
let vset_move_mv = 1e3 * abs(vset_final - vset_before)

* ---------------------------------------------------------------- plausibility
* The entry must start from ground with the reference running and end in
* settled drowsy. Anything else voids the run, and no figure is printed.
let faults = 0
if before_mv > 20
  echo Error: vss_mem at $&before_mv mV before the entry, footer not on
  let faults = faults + 1
end
if vset_move_mv > 1
  echo Error: vset moved by $&vset_move_mv mV during the run, reference not settled at the start
  let faults = faults + 1
end
if ref_ok_low < 0.5 * v(vcc)[0]
  echo Error: ref_ok fell below half the supply, reference not running
  let faults = faults + 1
end
if vss_mv < 250 or vss_mv > 350 or vset_mv < 250 or vset_mv > 350
  echo Error: vss_mem at $&vss_mv mV or vset at $&vset_mv mV is outside 250 to 350 mV
  let faults = faults + 1
end
if drift_mv > 1
  echo Error: vss_mem moved by $&drift_mv mV over its last 0.5 us, not settled
  let faults = faults + 1
end
foreach node $bias_nodes
  let level_min = vecmin(v($node))
  let level_max = vecmax(v($node))
  if level_min < -0.05 or level_max > v(vcc)[0] + 0.05
    echo Error: $node between $&level_min and $&level_max V leaves the rails
    let faults = faults + 1
  end
end

* ---------------------------------------------------------------- settling
* last sample more than 5 mV from the final level, counted from the entry
if faults = 0
  let away      = abs(v(vss_mem) - vss_final) gt 0.005
  let settle_us = 1e6 * (vecmax(time * away) - 0.5e-6)
  print settle_us vss_mv vset_mv offset_mv peak_mv
end
.endc

.end
