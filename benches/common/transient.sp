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
* stretches, which costs more iterations than it saves points. Each 0.5 ns
* clock edge is written as five corners and each rising 1 ns sense strobe
* edge as ten, so that no single step spans the start of an edge that a
* flip-flop or the sense latch resolves on.
.param tran_step = 1n  tran_max = 20n
.csparam tran_step = {tran_step}
.csparam tran_max  = {tran_max}
