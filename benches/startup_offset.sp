bandgap start-up with an amplifier offset
* ============================================================================
* startup_offset.sp: start-up with a series offset at the amplifier input
* ============================================================================
* The bandgap is built from its leaves so that a source in series with the
* amplifier's inp can stand for its offset. Either sign must still reach the
* running state, not the one where only the resistors conduct.

.param offset = 0
.include $ROOT/cells/parents/wire_loads.sp

* ---------------------------------------------------------------- supply
* 0 to vdd in 10 us, then held
vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vcc 10

* ---------------------------------------------------------------- circuit
xcore    va  vb  0                          bandgap_core
xamp     vcc 0   vbo   va    pgate inject   bandgap_amp
xmirror  vcc pgate va  vb    vtap pbias     bandgap_mirror
xstartup vcc 0   pgate va    vb   ref_ok inject bandgap_startup
voffset  vbo vb  {offset}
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
* as in bandgap and housewren_bias
cwire_pgate  pgate  0 {wire_pgate}
cwire_va     va     0 {wire_va}
cwire_vb     vb     0 {wire_vb}
cwire_vtap   vtap   0 {wire_vtap}
cwire_vset   vset   0 {wire_vset}
cwire_pbias  pbias  0 {wire_pbias}
cwire_ref_ok ref_ok 0 {wire_ref_ok}

.control
set num_threads=1
save vset ref_ok vcc
* The step may grow to 50 ns, because the start-up is slow. At 100 ns the
* trajectory itself moved and ref_ok rose 145 ns early at tt.
tran 20n 60u 0 50n

* ---------------------------------------------------------------- final level
meas tran vfinal avg v(vset) from=58u to=60u
meas tran supply avg v(vcc) from=58u to=60u
meas tran okfinal avg v(ref_ok) from=58u to=60u

* ---------------------------------------------------------------- settling
* last sample more than 1% away from the final level
let away = abs(v(vset) - vfinal) gt 0.01 * vfinal
let tlast = vecmax(time * away)
let settle_us = 1e6 * (tlast - 10u)
if settle_us < 0
  let settle_us = 0
end

* ---------------------------------------------------------------- ref_ok
* High above half the supply once the supply passes 0.4 V, timed like
* settle_us from the end of the ramp. It must rise once, so the first high
* sample must follow the last low one.
let high     = (v(ref_ok) gt 0.5 * v(vcc)) * (v(vcc) gt 0.4)
let t_rise   = vecmax(time * (1 - high))
let t_first  = vecmin(time + 1 - high)
let refok_us = 1e6 * (t_rise - 10u)

* ---------------------------------------------------------------- running state
* A false state (PNPs off) settles too, so the level itself is checked.
let vset_final_mv = 1000 * vfinal
if vfinal < 0.25 | vfinal > 0.35 | okfinal < 0.5 * supply
  echo reference not in its running state
  let settle_us = 1000
end
if t_first < t_rise
  echo ref_ok rose and fell again before its final rise
  let settle_us = 1000
end
print settle_us refok_us vset_final_mv
.endc
.end
