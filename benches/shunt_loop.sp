shunt regulator loop gain
* ============================================================================
* shunt_loop.sp: phase margin of the vss_mem shunt loop
* ============================================================================

.param iload = 0
.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/bandgap.sp

* The replica copies one cell's current 261,887 times, so the default gmin
* would be copied with it.
.option gmin=1e-15

* ---------------------------------------------------------------- supply and pins
vvcc vcc 0 {vdd}
rboost boost_n vcc 1k

* reset code 8, trim pins through 1 kOhm
vtrim3 trim_drive3 0 {vdd}
rtrim3 trim_drive3 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* ---------------------------------------------------------------- bias
xbandgap vcc 0 vtap pbias ref_ok bandgap
xtap     vcc 0 vtap trim3 trim2 trim1 trim0 vset trim_tap

* ---------------------------------------------------------------- regulator
* The leaves are wired as in shunt_regulator, with the injection source
* between vss_mem and the OTA input.
xota  vcc 0 fb vset gate pbias shunt_ota
xsink vcc 0 vss_mem gate pbias boost_n shunt_sink
xrefill vcc 0 vss_mem vset pbias boost_n shunt_refill
cwire_gate gate 0 {wire_gate}

* ---------------------------------------------------------------- load
* The capacitor stands for the idle 16 x 16 array. vss_cap reads 150.0 pF at
* tt, of which the replica takes 146.2 pF.
xreplica vcc vss_mem 0 leakage_replica
xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* array current on top of the bleed
iload vcc vss_mem dc {iload}

* ---------------------------------------------------------------- wire estimates
* as in housewren_bias
cwire_vtap    vtap    0 {wire_vtap}
cwire_vset    vset    0 {wire_vset}
cwire_pbias   pbias   0 {wire_pbias}
cwire_boost_n boost_n 0 {wire_boost_n}
cwire_vss_mem vss_mem 0 {wire_vss_mem}

* ---------------------------------------------------------------- loop break
* Series voltage injection leaves the operating point untouched. The OTA
* input is a gate against 150 pF, so the injected gain is the loop gain.
vinject fb vss_mem dc 0 ac 1

* The bandgap and the regulator converge from these guesses at every corner.
* Without them ss_cold fell back to a transient operating point.
.nodeset v(vss_mem)=0.3 v(xota.mgate)=0.62 v(xota.mirror)=0.5 v(xsink.drive)=0.7
.nodeset v(xbandgap.pgate)={vdd-1.15} v(pbias)={vdd-1.15}
.nodeset v(xbandgap.va)=0.65 v(xbandgap.vb)=0.65 v(vtap)=0.34
* Without guesses for vx, da and vset the kit's resistor model went out of
* range in gmin stepping at sf_cold, and without skew and timer the start-up
* could settle with ref_ok low.
.nodeset v(xbandgap.xamp.vx)=0.55 v(xbandgap.xamp.da)=0.52 v(vset)=0.305
.nodeset v(xbandgap.xstartup.skew)=0 v(xbandgap.xstartup.timer)={vdd}

.control
set num_threads=1

* Where Newton fails, the operating point is taken from a power-up of the
* circuit. The default 10 us of it ended before ref_ok at ss_cold.
optran 1 1 1 100n 60u 0
set bias_nodes = ( vtap pbias ref_ok vset vss_mem gate
+ xbandgap.pgate xbandgap.va xbandgap.vb xbandgap.xamp.nbias xbandgap.xamp.tail
+ xbandgap.xamp.da xbandgap.xamp.vx xbandgap.xamp.cz xbandgap.xstartup.rt1
+ xbandgap.xstartup.vth xbandgap.xstartup.outc xtap.t0 xtap.u3
+ xota.tail xota.mirror xota.mgate xsink.drive xsink.nref )
save v(vcc) v(fb) $bias_nodes

* ---------------------------------------------------------------- operating point
op
let vss_op_mv  = 1e3 * v(vss_mem)
let vset_op_mv = 1e3 * v(vset)
let rail       = v(vcc)
print vss_op_mv vset_op_mv

* ---------------------------------------------------------------- plausibility
* res_xhigh_po can give a false operating point of hundreds of volts, and the
* bandgap has a state with vset near zero. Either voids the run, and no
* margin is printed.
let faults = 0
if vss_op_mv < 250 or vss_op_mv > 350 or vset_op_mv < 250 or vset_op_mv > 350
  echo Error: vss_mem at $&vss_op_mv mV or vset at $&vset_op_mv mV is outside 250 to 350 mV
  let faults = faults + 1
end
if v(ref_ok) < 0.5 * rail
  echo Error: ref_ok is low, so the reference is not running
  let faults = faults + 1
end
foreach node $bias_nodes
  let level = v($node)
  if level < -0.05 or level > rail + 0.05
    echo Error: $node at $&level V is outside the rails
    let faults = faults + 1
  end
end

* ---------------------------------------------------------------- loop gain
if faults = 0
  ac dec 40 10 2e9
  let loop    = -v(vss_mem) / v(fb)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  let last    = length(loop_db) - 1
  if loop_db[0] < 0 or loop_db[last] > 0
    echo Error: the loop gain does not cross 0 dB between 10 Hz and 2 GHz
  else
    meas ac ugf_hz when loop_db=0 cross=1
    meas ac ph_ugf find loop_ph at=ugf_hz
    meas ac gain_low find loop_db at=10
    let pm_deg  = 180 + ph_ugf
    let ugf_mhz = ugf_hz / 1e6
    let gain_db = gain_low
    print pm_deg ugf_mhz gain_db
    set wr_singlescale
    set wr_vecnames
    wrdata shunt_loop.txt loop_db loop_ph
  end

* ---------------------------------------------------------------- noise
* Output noise of the closed loop, 10 Hz to 10 MHz. It is an estimate: the
* transient devices are silent, and the boost and the clock are off here.
  save all
  noise v(vss_mem) vinject dec 10 10 10meg
  let vss_noise_uv = 1e6 * onoise_total
  print vss_noise_uv
  noise v(vset) vinject dec 10 10 10meg
  let vset_noise_uv = 1e6 * onoise_total
  print vset_noise_uv
end
.endc

.end
