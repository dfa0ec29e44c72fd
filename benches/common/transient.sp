* ============================================================================
* transient.sp: solver and time step of the transient decks
* ============================================================================

* ---------------------------------------------------------------- solver
* The default gmin of 1 pS across every junction passes as much as a cell
* leaks, which would mask the leakage ratio. Bypass skips a device whose
* terminals moved less than reltol and vntol, and cut the whole circuit's
* Newton iterations by more than half; the tolerances stay at their defaults.
.option gmin=1e-15 klu bypass=1

* ---------------------------------------------------------------- step
* A larger maximum step lets the predictor run far from the solution in quiet
* stretches, which costs more iterations than it saves points. Every corner
* of a PWL source is a breakpoint, so no step spans the start of an edge. Each
* rising 1 ns sense strobe edge is written as five corners, which keep the step
* within 0.2 ns while the sense latch resolves.
.param tran_step = 1n  tran_max = 20n
.csparam tran_step = {tran_step}
.csparam tran_max  = {tran_max}
