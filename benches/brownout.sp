bandgap brownout
* ============================================================================
* brownout.sp: ref_ok through a supply dip that starves the core
* ============================================================================

.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/bandgap.sp

* ---------------------------------------------------------------- supply
* Start-up, then 14 us at 1.1 V, which leaves the mirror without headroom
vsupply vsrc 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 1.1 45u 1.1 46u {vdd})
rsupply vsrc vcc 10

* ---------------------------------------------------------------- circuit
xbandgap vcc 0 vtap pbias ref_ok bandgap
xtap     vcc 0 vtap trim3 trim2 trim1 trim0 vset trim_tap

* reset code 8, pins follow the supply through 1 kOhm
rtrim3 vcc trim3 1k
rtrim2 0   trim2 1k
rtrim1 0   trim1 1k
rtrim0 0   trim0 1k

* ---------------------------------------------------------------- loads
* 55 pbias units of the shunt regulator as one device
xpbload pbload pbias vcc vcc sky130_fd_pr__pfet_01v8
+ w=110 l=2 ad=31.9 as=31.9 pd=220.58 ps=220.58
vpbload pbload 0 0
* OTA input gate, estimate
cw_vset vset 0 50f
* sequencer input
cw_ref_ok ref_ok 0 5f

* ---------------------------------------------------------------- wire estimates
* as in housewren_bias
cwire_vtap   vtap   0 {wire_vtap}
cwire_vset   vset   0 {wire_vset}
cwire_pbias  pbias  0 {wire_pbias}
cwire_ref_ok ref_ok 0 {wire_ref_ok}

.control
set num_threads=1
save vset ref_ok vcc
* At most 25 ns a step. error_pct peaks at the first sample after the
* supply's corner at 46 us, which lands a tenth of a step later, and at
* 50 ns it read 0.09 lower at fs_hot.
tran 20n 80u 0 25n

* ---------------------------------------------------------------- levels
meas tran vbefore avg v(vset) from=28u to=30u
meas tran vfinal  avg v(vset) from=78u to=80u
meas tran supply  avg v(vcc)  from=78u to=80u
meas tran okfinal avg v(ref_ok) from=78u to=80u

* ---------------------------------------------------------------- ref_ok
* drop_us runs from the end of the fall to the first low sample. error_pct
* is the largest error of vset while ref_ok is high after the supply returns.
let high       = v(ref_ok) gt 0.5 * v(vcc)
let before     = (time gt 20u) * (time lt 30u)
let during     = (time gt 31u) * (time lt 46u)
let after      = time gt 46u
let low_before = vecmax(before * (1 - high))
let low_during = vecmax(during * (1 - high))
let t_drop     = vecmin(time + 1 - during * (1 - high))
let drop_us    = 1e6 * (t_drop - 31u)
let error_pct  = 100 * vecmax(abs(v(vset) - vfinal) * after * high) / vfinal

* ---------------------------------------------------------------- running state
let vset_final_mv = 1000 * vfinal
if vfinal < 0.25 | vfinal > 0.35 | okfinal < 0.5 * supply | abs(vbefore - vfinal) > 0.002
  echo reference not back in its running state
  let error_pct = 1000
end
if low_before > 0
  echo ref_ok low before the dip
  let error_pct = 1000
end
if low_during = 0
  echo ref_ok stayed high through the dip
  let drop_us = 1000
end
print drop_us error_pct vset_final_mv
.endc
.end
