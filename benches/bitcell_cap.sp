bitcell and replica capacitance on vss_mem in hold
* ============================================================================
* bitcell_cap.sp: hold capacitance of one cell and the replica
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include $ROOT/cells/bitcell.sp
.include $ROOT/cells/leakage_replica.sp

* The replica copies one cell's current 261,887 times, so the default gmin
* would be copied with it.
.option gmin=1e-15

* ---------------------------------------------------------------- vcc ramp
* vss_mem held at 0.3 V while vcc moves from 1.79 to 1.81 V, bitlines on vcc,
* wordline low
vcc_a   vcc_a 0 pwl(0 1.79 200n 1.79 400n 1.81)
vmem_a  mem_a 0 0.3
xcell_a vcc_a vcc_a 0 vcc_a mem_a 0 bitcell
vrep_a  rep_a 0 0.3
xrep_a  vcc_a rep_a 0 leakage_replica

* ---------------------------------------------------------------- vss_mem ramp
* vcc held at 1.8 V while vss_mem moves from 0.29 to 0.31 V
vcc_b   vcc_b 0 1.8
vmem_b  mem_b 0 pwl(0 0.29 200n 0.29 400n 0.31)
xcell_b vcc_b vcc_b 0 vcc_b mem_b 0 bitcell
vrep_b  rep_b 0 pwl(0 0.29 200n 0.29 400n 0.31)
xrep_b  vcc_b rep_b 0 leakage_replica

* ---------------------------------------------------------------- cell state
* q low at vss_mem and qb high, so neither cell starts from its metastable point
.ic v(xcell_a.q)=0.3 v(xcell_a.qb)=1.79 v(xcell_b.q)=0.29 v(xcell_b.qb)=1.8

.control
set num_threads=1
save i(vmem_a) i(vmem_b) i(vrep_a) i(vrep_b) v(xcell_a.q) v(xcell_a.qb) v(xcell_b.q) v(xcell_b.qb)
tran 0.5n 400n 0 2n

* ---------------------------------------------------------------- checks
* Every check passes only on a value it has read, so a run that stopped early
* or a cell that left its state ends the deck with exit status 1.
let checks = 0
let end_ns = 1e9 * time[length(time) - 1]
if end_ns > 399.9
  let checks = checks + 1
else
  echo Error: the transient ended at $&end_ns ns
end
let q_a  = vecmax(v(xcell_a.q))
let qb_a = vecmin(v(xcell_a.qb))
let q_b  = vecmax(v(xcell_b.q))
let qb_b = vecmin(v(xcell_b.qb))
if q_a < 0.35 and qb_a > 1.7 and q_b < 0.35 and qb_b > 1.7
  let checks = checks + 1
else
  echo Error: a cell left its state with q up to $&q_a and $&q_b V and qb down to $&qb_a and $&qb_b V
end

* ---------------------------------------------------------------- charge
* Each figure is the mean current in the ramp less the mean leakage before it,
* over the ramp rate of 1e5 V/s. The windows start 50 ns into the ramp, after
* the trapezoidal ringing of its first corner.
let rate = 0.02 / 200e-9
meas tran cell_a_leak avg i(vmem_a) from=100n to=200n
meas tran cell_a_ramp avg i(vmem_a) from=250n to=400n
meas tran cell_b_leak avg i(vmem_b) from=100n to=200n
meas tran cell_b_ramp avg i(vmem_b) from=250n to=400n
meas tran rep_a_leak  avg i(vrep_a) from=100n to=200n
meas tran rep_a_ramp  avg i(vrep_a) from=250n to=400n
meas tran rep_b_leak  avg i(vrep_b) from=100n to=200n
meas tran rep_b_ramp  avg i(vrep_b) from=250n to=400n

* ---------------------------------------------------------------- figures
* The replica's copies are not reciprocal, so its coupling from vcc and its
* total on vss_mem are separate figures and their difference is no capacitor.
let cell_vcc_ff      = (cell_a_ramp - cell_a_leak) / rate * 1e15
let cell_total_ff    = -(cell_b_ramp - cell_b_leak) / rate * 1e15
let cell_ground_ff   = cell_total_ff - cell_vcc_ff
let cells_vcc_pf     = 261888 * cell_vcc_ff * 1e-3
let cells_ground_pf  = 261888 * cell_ground_ff * 1e-3
let cells_total_pf   = 261888 * cell_total_ff * 1e-3
let replica_vcc_pf   = (rep_a_ramp - rep_a_leak) / rate * 1e12
let replica_total_pf = -(rep_b_ramp - rep_b_leak) / rate * 1e12
if cell_vcc_ff > 0 and cell_ground_ff > 0
  let checks = checks + 1
else
  echo Error: the cell's capacitance reads $&cell_vcc_ff fF to vcc and $&cell_ground_ff fF to ground
end
print cell_vcc_ff cell_ground_ff cell_total_ff
print cells_vcc_pf cells_ground_pf cells_total_pf
print replica_vcc_pf replica_total_pf

if checks < 3
  quit 1
end
.endc
.end
