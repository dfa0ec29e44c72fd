shunt regulator load regulation
* ============================================================================
* shunt_load.sp: settled vss_mem at 2 and 150 uA of sink current
* ============================================================================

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

* Array current on top of the bleed, raised from 0 to 148 uA over 0.2 us
* once drowsy has settled, so one run holds both ends of the sink range.
iload vcc vss_mem pwl(0 0 10u 0 10.2u 148u)

* ---------------------------------------------------------------- wire estimates
* as in housewren_bias
cwire_vtap      vtap      0 {wire_vtap}
cwire_vset      vset      0 {wire_vset}
cwire_pbias     pbias     0 {wire_pbias}
cwire_boost_n   boost_n   0 {wire_boost_n}
cwire_footer_on footer_on 0 {wire_footer_on}
cwire_vss_mem   vss_mem   0 {wire_vss_mem}

* operating point guesses of shunt_entry
.nodeset v(xbandgap.pgate)={vdd-1.15} v(pbias)={vdd-1.15}
.nodeset v(xbandgap.va)=0.765 v(xbandgap.vb)=0.765 v(vtap)=0.34
* Without guesses for vx, da and vset the kit's resistor model went out of
* range in gmin stepping at sf_cold, and without skew and timer the start-up
* could settle with ref_ok low.
.nodeset v(xbandgap.xamp.vx)=0.55 v(xbandgap.xamp.da)=0.52 v(vset)=0.305
.nodeset v(xbandgap.xstartup.skew)=0 v(xbandgap.xstartup.timer)={vdd}
.nodeset v(vss_mem)=0 v(xshunt.gate)=0 v(xshunt.xsink.drive)=0.2
+ v(xshunt.xota.tail)=0.95 v(xshunt.xota.drainp)=0.95 v(xshunt.xota.drainn)=0.85
+ v(xshunt.xota.mirror)=0.55 v(xshunt.xota.mgate)=0.67

.tran 10n 18u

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
* Averages and extremes over fixed windows, so no measure can fail.
meas tran vss_before  avg v(vss_mem) from=0.3u   to=0.5u
meas tran vset_before avg v(vset)    from=0.3u   to=0.5u
meas tran ref_ok_low  min v(ref_ok)  from=0      to=18u
meas tran light_early avg v(vss_mem) from=9.5u   to=9.75u
meas tran light_late  avg v(vss_mem) from=9.75u  to=10u
meas tran light       avg v(vss_mem) from=9.5u   to=10u
meas tran heavy_early avg v(vss_mem) from=17.5u  to=17.75u
meas tran heavy_late  avg v(vss_mem) from=17.75u to=18u
meas tran heavy       avg v(vss_mem) from=17.5u  to=18u
meas tran vset_final  avg v(vset)    from=17.5u  to=18u
meas tran step_peak   max v(vss_mem) from=10u    to=18u

let light_mv     = 1e3 * light
let heavy_mv     = 1e3 * heavy
let vset_mv      = 1e3 * vset_final
let before_mv    = 1e3 * vss_before
let step_peak_mv = 1e3 * (step_peak - light)
let drift_mv     = 1e3 * max(abs(light_late - light_early), abs(heavy_late - heavy_early))
let vset_move_mv = 1e3 * abs(vset_final - vset_before)

* ---------------------------------------------------------------- plausibility
* The run must start from ground with the reference running and settle at
* both loads. Anything else voids it, and no figure is printed.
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
if light_mv < 250 or light_mv > 350 or heavy_mv < 250 or heavy_mv > 350
  echo Error: vss_mem at $&light_mv and $&heavy_mv mV is outside 250 to 350 mV
  let faults = faults + 1
end
if drift_mv > 0.5
  echo Error: vss_mem moved by $&drift_mv mV inside a 0.5 us window, not settled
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

* ---------------------------------------------------------------- regulation
if faults = 0
  let regulation_mv = abs(heavy_mv - light_mv)
  print regulation_mv light_mv heavy_mv vset_mv step_peak_mv
end
.endc

.end
