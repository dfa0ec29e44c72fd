* supply_rejection: vcc_mem ripple to vss_mem at 1 MHz in settled drowsy
* ============================================================================
* supply_rejection.sp: 1 MHz supply ripple in settled drowsy
* ============================================================================
* The ripple is applied in a transient after a real start-up and entry, not
* in .ac, because an operating point can land in a false state of the core.
* The ripple is 2 mV, so the sink stays in small signal. At 10 mV vss_mem
* fell by 7 mV and the rejection read 2 dB high.

.param entry_us = 30
.param ripple   = 2m
.include $ROOT/benches/common/regulator.sp

vripple vcc supply sin(0 {ripple} 1meg 36u)

* reset code 8
vtrim3 trim_drive3 0 pwl(0 0 10u {vdd})
vtrim2 trim_drive2 0 0
vtrim1 trim_drive1 0 0
vtrim0 trim_drive0 0 0

* The replica copies one cell's current 261,887 times, so the default gmin
* would be copied with it.
.option gmin=1e-15

* At most 25 ns a step, 40 points a period of the ripple, because the
* quadrature sums are trapezoidal. At 50 ns ripple_out_mv read 0.4 % high.
.tran 10n 42u 0 25n

.control
set num_threads=1
save v(vss_mem) v(vcc)
run

* ---------------------------------------------------------------- 1 MHz component
* Quadrature sums over four whole periods from 38 us, so the harmonics drop
* out. The window mean is taken out first, because integ misplaces the window
* edges by about 10 ps, which lets the 0.3 V level into the cosine sum.
meas tran vcc_mean avg v(vcc) from=38u to=42u
meas tran vss_mean avg v(vss_mem) from=38u to=42u
let phase   = 2 * pi * 1e6 * (time - 38e-6)
let vcc_sin = (v(vcc) - vcc_mean) * sin(phase)
let vcc_cos = (v(vcc) - vcc_mean) * cos(phase)
let vss_sin = (v(vss_mem) - vss_mean) * sin(phase)
let vss_cos = (v(vss_mem) - vss_mean) * cos(phase)
meas tran vcc_sin_sum integ vcc_sin from=38u to=42u
meas tran vcc_cos_sum integ vcc_cos from=38u to=42u
meas tran vss_sin_sum integ vss_sin from=38u to=42u
meas tran vss_cos_sum integ vss_cos from=38u to=42u

* ---------------------------------------------------------------- drift
* A linear drift of slope a adds -a L / w to the sine sum over a window of
* length L. The slope comes from the means of the first and last period.
meas tran vcc_first avg v(vcc) from=38u to=39u
meas tran vcc_last  avg v(vcc) from=41u to=42u
meas tran vss_first avg v(vss_mem) from=38u to=39u
meas tran vss_last  avg v(vss_mem) from=41u to=42u
let drift_gain = (4e-6 / 3e-6) / (2 * pi * 1e6)

* ---------------------------------------------------------------- settled drowsy
* A level outside the trim range or a drift above 1 mV means that the
* regulator has not settled, and the error voids the run.
let vss_mv   = 1e3 * vss_mean
let drift_mv = 1e3 * abs(vss_last - vss_first)
if vss_mv < 250 or vss_mv > 350 or drift_mv > 1
  echo Error: vss_mem at $&vss_mv mV drifting by $&drift_mv mV is not in settled drowsy
end

* ---------------------------------------------------------------- amplitudes
let ripple_in_mv  = 1e3 * 2 / 4e-6 * sqrt((vcc_sin_sum + (vcc_last - vcc_first) * drift_gain)^2 + vcc_cos_sum^2)
let ripple_out_mv = 1e3 * 2 / 4e-6 * sqrt((vss_sin_sum + (vss_last - vss_first) * drift_gain)^2 + vss_cos_sum^2)
let psrr_db       = 20 * log10(ripple_in_mv / ripple_out_mv)
print ripple_in_mv ripple_out_mv psrr_db
.endc

.end
