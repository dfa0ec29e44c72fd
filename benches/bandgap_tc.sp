bandgap temperature coefficient at the reset code
* ============================================================================
* bandgap_tc.sp: reference drift over temperature, box method
* ============================================================================
* ngspice drops the body coefficient of res_xhigh_po. Each temperature step
* therefore scales the kit's xhigh_po sheet resistance (rsheet_scale) by the
* kit's own coefficient, tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6 about
* 25 C, before its operating point. The ratios cancel it, but VBE does not,
* because the PNP current is Vt ln(8) / R0. The kit's own sheet parameter
* holds a GAUSS term, which ngspice substitutes while parsing, so alterparam
* can't reach it. scripts/bandgap_tc.py runs this deck with a copy of the
* kit's resistor parameters in which the sheet resistance carries the factor.

.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/bandgap.sp

* ---------------------------------------------------------------- supply
vsupply vsrc 0 {vdd}
rsupply vsrc vcc 10

* ---------------------------------------------------------------- circuit
xbandgap vcc 0 vtap pbias ref_ok bandgap
xtap     vcc 0 vtap trim3 trim2 trim1 trim0 vset trim_tap

* reset code 8 through 1 kOhm pin drivers
vtrim3 p3 0 {vdd}
vtrim2 p2 0 0
vtrim1 p1 0 0
vtrim0 p0 0 0
rtrim3 p3 trim3 1k
rtrim2 p2 trim2 1k
rtrim1 p1 trim1 1k
rtrim0 p0 trim0 1k

* ---------------------------------------------------------------- loads
* 55 pbias units of the shunt regulator as one device
xpbload pbload pbias vcc vcc sky130_fd_pr__pfet_01v8
+ w=110 l=2 ad=31.9 as=31.9 pd=220.58 ps=220.58
vpbload pbload 0 0.6
* OTA input gate, estimate
cw_vset vset 0 50f

* ---------------------------------------------------------------- wire estimates
* as in housewren_bias
cwire_vtap   vtap   0 {wire_vtap}
cwire_vset   vset   0 {wire_vset}
cwire_pbias  pbias  0 {wire_pbias}

* ---------------------------------------------------------------- pbias unit
* one pfet_01v8 w=2 l=2 at |VDS| = 0.3 V, the unit that other blocks mirror
vpbunit vcc pbunit 0.3
xpbunit pbunit pbias vcc vcc sky130_fd_pr__pfet_01v8
+ w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- start hint
* Every op after reset starts afresh, and gmin stepping can stop on the
* equilibrium where the start-up comparator sits mid-way. The hint starts it
* in the running state, and the check below still rejects any other state.
.nodeset v(xbandgap.inject)=0 v(xbandgap.xstartup.outc)=1
+ v(xbandgap.va)=0.7 v(xbandgap.vb)=0.7 v(xbandgap.pgate)=0.6
+ v(xbandgap.xamp.vx)=0.55 v(xbandgap.xamp.da)=0.52

* default tolerances leave 0.3 mV of noise on vset, as large as the drift
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ---------------------------------------------------------------- probes
btemper  tsense 0 v=temper
btc1     tc1    0 v={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
bsheet   rsheet 0 v={sw_sky130_fd_pr__res_xhigh_po_rs}

.control
set num_threads=1
save rsheet vset xbandgap.va xbandgap.vb xbandgap.pgate vtap pbias tsense tc1 ref_ok vsrc vpbunit#branch vsupply#branch vpbload#branch

* ---------------------------------------------------------------- body coefficient
op
set tc1_value = "$&v(tc1)"
set supply = "$&v(vsrc)"
setplot const
let tc1 = $tc1_value
let tc2 = 2.7e-6
let vmin = 1e3
let vmax = -1e3
let vnom = 0
let faults = 0

* ---------------------------------------------------------------- sweep
foreach t -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
  setplot const
  let dt = $t - 25
  let rscale = 1 + tc1*dt + tc2*dt*dt
  set rscale = "$&rscale"
  alterparam rsheet_scale=$rscale
  reset
  option temp=$t
  op
  set sheet = "$&v(rsheet)"
  set vnow = "$&v(vset)"
  set vnow_t = "$&v(vtap)"
  set vnow_a = "$&v(xbandgap.va)"
  set vnow_p = "$&v(xbandgap.pgate)"
  set tnow = "$&v(tsense)"
  set okay = "$&v(ref_ok)"
  set unit = "$&i(vpbunit)"
  set drawn = "$&i(vsupply)"
  set loaddrawn = "$&i(vpbload)"
  setplot const
  let vnow = $vnow
  let bad = 0
  if vnow < 0.1 | vnow > 0.5
    let bad = 1
  end
  if $vnow_a < 0.4 | $vnow_a > 1.0
    let bad = 1
  end
  if $vnow_p < 0 | $vnow_p > $supply
    let bad = 1
  end
  if abs($tnow - $t) > 0.01
    let bad = 1
  end
  if $okay < 0.5 * $supply
    let bad = 1
  end
  let faults = faults + bad
  if vnow < vmin
    let vmin = vnow
  end
  if vnow > vmax
    let vmax = vnow
  end
  if $t = 27
    let vnom = vnow
    let unom = $unit
    let inom = abs($drawn) - abs($loaddrawn) - abs($unit)
  end
  echo step $t C, rscale $rscale, sheet $sheet, vset $vnow, vtap $vnow_t, va $vnow_a, pgate $vnow_p, ref_ok $okay, unit $unit
end

* ---------------------------------------------------------------- figures
setplot const
let tc_ppm = 1e6 * (vmax - vmin) / (vnom * 105)
if faults > 0
  echo operating points off the rails or out of the running state: $&faults
  let tc_ppm = 1e6
end
let vset_mv = 1000 * vnom
let pbias_unit_ua = 1e6 * abs(unom)
let bias_ua = 1e6 * inom
print tc_ppm vset_mv pbias_unit_ua bias_ua
.endc
.end
