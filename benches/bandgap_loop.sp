bandgap amplifier loop gain
* ============================================================================
* bandgap_loop.sp: loop gain and phase margin, broken at the amplifier inputs
* ============================================================================
* The amplifier's tail is biased from its own output, so a break at pgate
* leaves a positive local loop on the amplifier side, and the return ratio
* there is not a loop gain. The break is made instead at both amplifier
* inputs, which are gates. Inductors hold the DC point, a differential test
* signal drives the inputs, and a second amplifier presents the input load
* to va and vb.

.include $ROOT/cells/parents/wire_loads.sp

* ---------------------------------------------------------------- supply
vsupply vsrc 0 {vdd}
rsupply vsrc vcc 10

* ---------------------------------------------------------------- bandgap from its leaves
xcore    va  vb  0                          bandgap_core
xamp     vcc 0   inp   inn   pgate inject   bandgap_amp
xmirror  vcc pgate va  vb    vtap pbias     bandgap_mirror
xstartup vcc 0   pgate va    vb   ref_ok inject bandgap_startup
xtap     vcc 0   vtap trim3 trim2 trim1 trim0 vset trim_tap

* ---------------------------------------------------------------- break
lbreakp vb inp 1g
lbreakn va inn 1g
cinjectp inp testp 1
cinjectn inn testn 1
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac 0.5 180

* input load of the amplifier on va and vb
xinload  vcc 0   vb    va    pdummy inject  bandgap_amp

* The op starts afresh and can stop where the start-up sits mid-way, so it
* is started in the running state; the state is checked below.
.nodeset v(inject)=0 v(xstartup.outc)=1 v(va)=0.7 v(vb)=0.7 v(pgate)=0.6

* reset code 8 through 1 kOhm
rtrim3 vcc trim3 1k
rtrim2 0   trim2 1k
rtrim1 0   trim1 1k
rtrim0 0   trim0 1k

* ---------------------------------------------------------------- loads
xpbload pbload pbias vcc vcc sky130_fd_pr__pfet_01v8
+ w=110 l=2 ad=31.9 as=31.9 pd=220.58 ps=220.58
vpbload pbload 0 0
cw_vset vset 0 50f
cw_ref_ok ref_ok 0 5f

* ---------------------------------------------------------------- wire estimates
* as in bandgap and housewren_bias, va and vb on the core's side of the break
cwire_pgate  pgate  0 {wire_pgate}
cwire_va     va     0 {wire_va}
cwire_vb     vb     0 {wire_vb}
cwire_vtap   vtap   0 {wire_vtap}
cwire_vset   vset   0 {wire_vset}
cwire_pbias  pbias  0 {wire_pbias}
cwire_ref_ok ref_ok 0 {wire_ref_ok}

.control
set num_threads=1
save inp inn va vb pgate vset

* ---------------------------------------------------------------- operating point
op
set vnow_a = "$&v(va)"
set vnow_p = "$&v(pgate)"
set vnow_s = "$&v(vset)"
echo operating point, va $vnow_a, pgate $vnow_p, vset $vnow_s

* ---------------------------------------------------------------- loop gain
ac dec 20 1 100meg
let loopgain = -(v(vb) - v(va)) / (v(inp) - v(inn))
let magnitude = abs(loopgain)
let phase = 180 / pi * cph(loopgain)
let dc_gain_db = 20 * log10(magnitude[0])
let dc_phase = phase[0]

* first point below unity gain, interpolated in log frequency
let above = magnitude ge 1
let count = length(magnitude)
let index = 0
let found = 0
while index < count - 1
  if found = 0
    if above[index] = 1 & above[index + 1] = 0
      let found = index
    end
  end
  let index = index + 1
end
let f0 = real(frequency[found])
let f1 = real(frequency[found + 1])
let m0 = log10(magnitude[found])
let m1 = log10(magnitude[found + 1])
let share = m0 / (m0 - m1)
let crossing_hz = 10 ^ (log10(f0) + share * (log10(f1) - log10(f0)))
let pm_deg = 180 + phase[found] + share * (phase[found + 1] - phase[found])

* a loop that is not negative at DC, or one outside the running state, has
* no margin to report
let running = 1
let level = $vnow_s
if level < 0.25 | level > 0.35
  let running = 0
end
if found = 0 | above[0] = 0 | abs(dc_phase) > 10 | running = 0
  echo no unity-gain crossing, or the loop is not negative at DC
  let pm_deg = 0
end
let crossing_khz = crossing_hz / 1000
print dc_gain_db dc_phase crossing_khz pm_deg
.endc
.end
