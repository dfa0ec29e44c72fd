* ============================================================================
* transient.sp: solver and time step of the transient decks
* ============================================================================

* ---------------------------------------------------------------- solver
* The default gmin of 1 pS across every junction passes as much as a cell
* leaks, which would mask the leakage ratio. Bypass skips a device whose
* terminals moved less than reltol and vntol, and cut the whole circuit's
* Newton iterations by more than half; reltol, vntol and abstol stay at their
* defaults.
.option gmin=1e-15 klu bypass=1

* ---------------------------------------------------------------- integration
* xmu damps trapezoidal integration, which otherwise rings on the currents of
* capacitive nodes by far more than the array leaks.
* The charge tolerance is the floor of the step control's error budget, and a
* node of a kit flip-flop holds only about 1 fC. At the default 10 fC the step
* grew to 0.2 to 0.5 ns through a clock edge and the logic behind it, and a
* counter flip-flop then settled in the wrong state at some corners. At 3 fC
* it stays near 0.1 ns there.
.option xmu=0.4 chgtol=3e-15

* ---------------------------------------------------------------- step
* A larger maximum step lets the predictor run far from the solution in quiet
* stretches, which costs more iterations than it saves points. Every corner
* of a PWL source is a breakpoint, so no step spans the start of an edge. Each
* rising 1 ns sense strobe edge is written as five corners, which keep the step
* within 0.2 ns while the sense latch resolves.
.param tran_step = 1n  tran_max = 20n
.csparam tran_step = {tran_step}
.csparam tran_max  = {tran_max}
