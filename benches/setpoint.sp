* setpoint: settled drowsy vss_mem at the reset trim code
* ============================================================================
* setpoint.sp: drowsy set point after a real entry
* ============================================================================

.param entry_us = 20
.include $ROOT/benches/common/regulator.sp

vlink vcc supply 0

* reset code 8
vtrim3 trim_drive3 0 pwl(0 0 10u {vdd})
vtrim2 trim_drive2 0 0
vtrim1 trim_drive1 0 0
vtrim0 trim_drive0 0 0

* ---------------------------------------------------------------- solver
* The step may grow to a quarter of the averaging window, because the edges
* of the supply ramp and the entry set their own steps. At the default of
* 20 ns the run took 1,364 points, most of them in quiet stretches. Damping
* stops vset alternating from point to point by about 1 mV at long steps.
.option gmin=1e-15 xmu=0.4
.tran 20n 26u 0 250n

.control
set num_threads=1
save v(vss_mem) v(vset)
run

* settled level
meas tran vss_settled avg v(vss_mem) from=25u to=26u
meas tran vset_settled avg v(vset) from=25u to=26u
let error_mv = (vss_settled - 0.3) * 1000
let vset_mv = vset_settled * 1000
print error_mv vset_mv
.endc

.end
