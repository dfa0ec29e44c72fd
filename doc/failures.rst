.. ============================================================================
.. failures.rst: design failures met while building
.. ============================================================================

Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from the
schematic at tt unless a corner is named.

1 Reference
-----------

1. The bandgap amplifier's input pair did not fit the VBE common mode at
   1.62 V. A pfet_01v8 needs about 1.0 to 1.2 V of VSG at 0.5 uA/um by the
   gm/ID tables, more when cold. The pair is pfet_01v8_lvt.
2. The start-up released the core into the state where only the resistors
   conduct. With the threshold removed and a +5 mV amplifier offset at tt, vset
   settled at 82 mV. The start-up now injects until va passes the VBE of a spare
   PNP run at a thirtieth of the leg current, ref_ok comes from that comparator,
   and three more PNPs switch in once ref_ok is high for hysteresis.
3. The start-up relaxed in a loop at ss_cold with a +5 mV offset. A strong pull
   on pgate saturated the amplifier, and its recovery dropped the core below the
   threshold again. The start-up injects into va instead and pulls pgate only
   while the core is dead.
4. The start-up comparator never fully switched at ss_cold. Its 30 nA pull-down
   matched the pair current, and the hysteresis switch was a PMOS that stayed
   off. The pull-down is 15 nA, the pair and tail are larger, and the switch is
   an NMOS.
5. The pbias unit drew 1.29 uA instead of 1.0 uA. The w=4.4 mirror devices fall
   in another width bin of the kit's models than the w=2 unit. The sources are
   built from w=2.2 l=2 devices.
6. vset spread 20 mV sigma in five mismatch samples. The mirror pairs were off by
   3 to 9 % and the amplifier offset was large. Stacked composite sources and a
   64 um2 input pair brought it to 3.6 mV sigma. Section 4 takes it further.
7. The amplifier latched on its own. With the tail mirrored from its own output
   at matched ratios, its local loop gain is exactly one. The tail carries
   100 kOhm of degeneration, and bandgap_loop breaks the loop at both amplifier
   inputs. Phase margins measured before this change were not valid.
8. The temperature sweep failed. The default reltol left 0.3 mV of noise on vset,
   and fresh operating points after reset stopped in the comparator's middle
   state or at a 1.4 V false point on the tap. Tolerances are tighter, a .nodeset
   hint is given, and the bench checks the running state at every temperature.
9. vset drooped by 20 mV at 85 C. Long, narrow NMOS loads had a VGS above the hot
   VBE, so the input pair left saturation. The loads are w=4 l=4.
10. Without the resistor's own temperature coefficient, which ngspice drops, the
    core read 9.3 ppm/C where the corrected bench reads 64.5 ppm/C. bandgap_tc
    applies the kit's coefficient through a length factor at each temperature,
    and R1/R0 is chosen with it applied.
11. The drawn core is a flat extracted netlist, which has no length factor.
    alterparam on the kit's own sheet resistance reported the parameter as
    not found, because ngspice substitutes every parameter that holds a GAUSS
    term while it parses, and a later .param of the same name is ignored.
    bandgap_tc is now a command bench. Its script runs the deck with a copy of
    the kit's resistor parameters in which the xhigh_po sheet resistance
    carries a factor that alterparam sets at each temperature, so the factor
    reaches every res_xhigh_po, drawn or not. One 1.41 um unit read 17,982
    Ohm, and 20,064 Ohm with the factor at 1.11662, which is the body times
    the factor plus the unscaled heads.
12. The unchanged core read 15.7 ppm/C with the sheet factor against 10.8 with
    the length factor. Scaling l also scaled the kit's fixed 0.0592 um length
    offset, which in the short tap units overstated the body change by about
    2.4 % of the factor's excursion, 0.12 mV on vset at -20 C. R1/R0 was tuned
    again with equal units (bandgap_tc, tt, schematic): 9.38 gave 41.7 ppm/C,
    29/3 = 9.667 gave 10.6 ppm/C, and 9.96 stopped at the false operating
    point of res_xhigh_po, which the bench failed. R1/R0 is 29/3.

2 Array
-------

1. The replica and the 16 x 16 array put 241 pF on vss_mem at tt against the
   150 pF of the whole macro. Overlap, gate and gate-edge capacitance scale with
   W times m, which zero junction areas do not remove. The replica now holds one
   off device of each kind with mult = 261888 and copies its current 261,887
   times with controlled sources metered on the vcc side. The copies still carry
   the pull-down's gate-drain overlap current, so the replica and the array come
   to 58 pF and a 92 pF MIM capacitor makes 149.8 pF (vss_cap, tt, schematic).
2. The cell leakage ratio was masked by gmin. The default 1 pS across every
   junction passes about 1.8 pA a node, as much as a cell leaks, and m multiplies
   it in the replica. Benches that hold the replica set gmin to 1e-15.
3. A pull-up at L = 0.3 leaked as much as a drowsy pull-down at 85 C. The cell
   pull-up is L = 0.5.
4. The leakage ratio read 3.8 with the cell's inner diffusion counted twice. The
   pass-gate source carries no area.
5. The first vss_cap run drew 13.7 uA with vss_mem at 437 mV. The operating point
   left the cells metastable, and .nodeset lines did not hold them once gmin
   stepping started. The stimulus writes .ic lines for every cell, and vss_cap
   takes the capacitance from the charge of a 20 mV ramp in a transient.
6. array_rw takes 16.5 CPU minutes for 6.7 us at tt, about 1900 kit devices.
   Most of it was not the simulation. Expanding the kit's binned FET
   subcircuits grows with the square of the device count (80 s for 2000 plain
   devices, 190 s for the whole circuit), because each instance copies its model
   cards. The configuration sets ngbehavior=hs, which shares them (5 s).
7. The whole-circuit operating point failed after gmin and source stepping, or
   took more than nine minutes, or left the bandgap in its false state with
   ref_ok low. The sequencer's flip-flops need gmin stepping from a blank guess,
   and gmin stepping drops the bandgap's .nodeset hints. A make rule now solves
   the sequencer alone in reset and writes its nets as .nodeset lines, the
   bandgap gets the hints of bandgap_tc, and itl1 is raised to 1000. The
   operating point then converges by direct iteration.
8. With the array and its .ic lines added, direct iteration failed again, and
   gmin stepping ran for more than eight minutes. The whole-circuit deck now
   starts from a 2 us supply ramp, which gives a trivial operating point, and
   holds the clock and reset for 19.5 us while the bandgap starts (15.2 us
   after the ramp at ss_cold by startup). The write schedule begins at 20 us.
9. The whole-circuit deck did not finish at tt within the 60 minutes that the
   run allows (signoff sim, tt, -20 C and 85 C side by side, about 55 CPU
   minutes each), against 7 CPU minutes in the plan for 20 us. Section 6 gives
   the cause and the repair.
10. The leakage ratio at tt, 85 C read 4.04, then 3.33 and 2.71 in runs whose
    array was unchanged (macro, schematic). vss_mem creeps by 1.4 mV
    in the last microsecond of the hold, almost linearly, and a fit of the pin
    charge as q0 + I t + C v can't tell a linear creep from leakage. The cells'
    capacitance to vss_mem is now taken from the charge of the entry's rise from
    0.6 to 0.9 of the set point, where displacement outweighs leakage by about
    300 times, and the hold current is its mean less that capacitance times the
    creep. The capacitance read -0.81 to -0.83 pF in three parts of the rise of
    the same run, and the ratio read 7.79.

3 Logic and benches
-------------------

1. The setpoint deck stopped with an unknown parameter. A brace expression
   followed by a unit suffix inside a PWL is not read by ngspice. Times are
   written as expressions in seconds.

4 Set-point spread
------------------

The setpoint_spread row was missed at tt with a mean of -8.4 mV and a sigma of
10.3 mV, so mean - 3 sigma was -39.2 mV. Figures are from the schematic at tt unless a corner is named. Spread figures
of setpoint are the 40 fixed-seed samples that signoff runs. The contributor
figures come from an operating-point deck of the same circuit (bandgap, tap,
shunt regulator, footer off, replica) at tt, 40 seeds, in which every kit
device outside one group carries mult = 1e9. The kit scales each mismatch
draw by 1/sqrt(mult) and uses mult nowhere else, so that group alone spreads
vss_mem. This deck read vset at 7.9 mV sigma and vss_mem at 9.6 mV sigma
where setpoint read 8.8 and 10.3 mV on its own samples.

4.1 Contributors
~~~~~~~~~~~~~~~~

The sigma of vss_mem that each group gave alone, before any change, is listed
below. The sum of squares agrees with the whole run.

====================================================  ===========  ==========
Group                                                 Sigma (mV)   Reaches
====================================================  ===========  ==========
bandgap_amp input pair, lvt, 64 um2 each              5.75         vset
bandgap_amp first-stage load, w=4 l=4                 4.98         vset
bandgap_mirror, va and vb sources                     3.07         vset
bandgap_mirror, vtap source                           1.70         vset
R0                                                    0.98         vset
R1a and R1b                                           0.68         vset
tap string                                            0.75         vset
PNPs                                                  0.21         vset
amplifier tail and second stage, tap switches,        0.04         vset
start-up
shunt_ota input pair, w=16 l=0.18                     4.22         vss_mem
shunt_ota mirror load, w=8 l=0.5                      3.31         vss_mem
shunt_ota tail and level shifter                      0.75         vss_mem
shunt_sink, footer and replica                        1.06         vss_mem
====================================================  ===========  ==========

The amplifier dominated, for two reasons. pfet_01v8_lvt has a VT mismatch
coefficient of 10.9 mV um against 5.9 mV um for pfet_01v8 and 3.4 mV um for
nfet_01v8, so the 64 um2 pair gave 1.9 mV of input offset, not the 1.25 mV of
the budget. The load runs at gm/ID 21 against 16 in the pair, so its mismatch
reaches the input 1.3 times over. The offset gain to vset is 2.9 (a 5 mV
series offset in startup_offset moves vset by 14.6 mV). The mean error of
-8.4 mV was the regulator's systematic offset (-4.7 mV at the nominal point,
from the OTA's finite gain at the bleed current) plus -1.2 mV on vset and
the sample mean.

4.2 Attempts
~~~~~~~~~~~~

1. Amplifier input pair w=64 l=8 (512 um2) and load w=12 l=12 (144 um2),
   both at their former densities. The pair went from 5.75 to 2.05 mV and
   the load from 4.98 to 1.45 mV, vset from 7.9 to 4.4 mV sigma. A load at a
   lower gm/ID (w=4 l=20 or w=2.5 l=20) was rejected. It lifts da by 90 to
   130 mV, and the pair keeps only 0.24 V of VSD at fs_hot (VBE 0.57 V,
   lvt VSG 0.22 V). That was failure 9.
2. Mirror sources of fourteen strings of six w=2.2 l=2 devices, four times
   the gate area at the same density. Twelve strings give the unit ratio,
   and two more make up for the body effect, which left pgate within 1 mV of
   its former level and the pbias unit at 0.98 to 0.99 uA. The sources went
   from 3.5 to 1.76 mV, vset to 3.4 mV sigma (operating point), and setpoint
   read -4.85 mV mean, 6.16 mV sigma, -23.3 mV at mean - 3 sigma.
3. shunt_ota input pair area. Longer pairs raise the OTA gain by 8 dB and cost
   the loop its margin: w=32 l=0.36 and w=24 l=0.36 read 35.6 and 37.4 deg at
   ss_cold, 150 uA. w=64 l=0.18 read 45.7 deg, and w=32 l=0.18 read 53.8 deg.
   w=24 l=0.18 reads 56.6 deg there and brings the regulator's spread from
   5.6 to 5.0 mV. The OTA mirror load (3.3 mV, not part of this work) now
   sets the floor of the regulator.
4. Mean centred with the tap. The six bottom units went from l=17.70 to
   l=18.02, so code 8 gives vset = 305 mV and vss_mem 300.4 mV at the nominal
   point. The step stays 5.9 mV.

Setpoint after these changes, schematic at tt: mean -0.01 mV, sigma 5.20 mV,
mean - 3 sigma -15.62 mV and mean + 3 sigma +15.61 mV (limit +-30 mV). vset
alone spreads 3.70 mV sigma and vss_mem - vset 5.65 mV sigma.

4.3 Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. The bandgap loop's phase margin fell from 74.6 to 57.0 deg (sf_cold). The
   larger mirror put about 6 pF on pgate (-5.5 deg), and the larger pair and
   load cost 4 and 5.5 deg. A 7.4 or 9.8 pF Miller capacitor restored
   63 to 67 deg but slowed the start-up at ss_cold to 33.5 and 37.8 us. A
   100 kOhm res_xhigh_po in series with the 5 pF capacitor, about twice
   1/gm of xmn2, moves the right-half-plane zero into the left half-plane.
   bandgap_loop reads 75.9 to 86.4 deg.
2. The start-up took 27.6 us at ss_cold (baseline 17.1 us). The pull on pgate
   lagged the supply ramp with 6 pF on pgate, dragged vx down through the
   Miller capacitor, and let go while the amplifier's tail had about 100 nA,
   which then slewed vx back for over 15 us. The pull is now 3 uA (xmisrc
   w=5.04) and det lets go at twice the current (xmdet l=4), when the tail has
   about a third of its current. ss_cold reads 15.2 us and sf_cold 12.3 us.
   Without the stronger pull, ss_cold read 16.4 us.
3. bandgap_loop at ss_cold reported "Error: 2.8223e+191, 2 out of range for
   ^" in the tap's res_xhigh_po (xtap.xrb6) during gmin stepping, which voids
   the run, although the operating point and the margin (86.3 deg) were
   right. It appears only with signoff's .spiceinit (ngbehavior=hsa) and
   came and went with the tap length and with the compensation resistor's
   body terminal. With the resistor over an n-well on vcc, to which pgate is
   referred, all five corners run clean at four tap lengths from 17.85 to
   18.07. The kit's behavioural resistor remains a hazard for any deck that
   needs gmin stepping.
4. The temperature coefficient rose from 16.8 to 21.1 ppm/C with the new
   mirror and amplifier, peaking at 57 C. lr1 went from 12.49 to 12.35, and
   bandgap_tc reads 10.8 ppm/C.

4.4 Figures after the changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is from the schematic.

=========================  ==========  ==================================================
Bench                      Corner      Figure
=========================  ==========  ==================================================
setpoint, 40 samples       tt          mean -0.01 mV, sigma 5.20 mV, 3 sigma -15.62 / +15.61
setpoint, nominal          tt          error +0.41 mV, vset 305.24 mV
bandgap_tc                 tt          10.8 ppm/C, vset 305.0 mV, pbias unit 0.989 uA,
                                       bandgap and tap 8.21 uA
startup                    tt          5.10 us
startup                    ss_cold     15.16 us
startup                    ff_hot      3.35 us
startup                    sf_cold     12.27 us
startup                    fs_hot      2.09 us
startup_offset +5 / -5 mV  tt          5.46 / 4.82 us
startup_offset +5 / -5 mV  ss_cold     15.66 / 14.76 us
startup_offset +5 / -5 mV  ff_hot      3.53 / 3.21 us
startup_offset +5 / -5 mV  sf_cold     12.59 / 11.99 us
startup_offset +5 / -5 mV  fs_hot      4.77 / 2.05 us
bandgap_loop               tt          81.2 deg at 122 kHz
bandgap_loop               ss_cold     86.4 deg at 116 kHz
bandgap_loop               ff_hot      75.9 deg at 132 kHz
bandgap_loop               sf_cold     83.6 deg at 148 kHz
bandgap_loop               fs_hot      78.9 deg at 101 kHz
shunt_loop 0 / 20 / 148 uA tt          88.2 / 75.8 / 62.3 deg
shunt_loop 0 / 20 / 148 uA ss_cold     86.5 / 68.6 / 56.7 deg
shunt_loop 0 / 20 / 148 uA ff_hot      89.6 / 83.1 / 70.0 deg
shunt_loop 0 / 20 / 148 uA sf_cold     88.0 / 74.6 / 61.8 deg
shunt_loop 0 / 20 / 148 uA fs_hot      87.2 / 76.3 / 69.4 deg
=========================  ==========  ==================================================

The bias pin draws 29.2 uA at tt in the operating-point deck (bleed on, boost
off, replica leakage of 0.013 uA excluded), 0.4 uA more than before. It
was already 28.8 uA, above the 24 uA budget, because the OTA level shifter
and the sink follower draw 2 uA each, which the budget does not list.

5 Trim and supply rejection benches
-----------------------------------

5.1 Trim search
~~~~~~~~~~~~~~~

1. Every trim level read about 1.4 mV high. The generated deck kept the
   default gmin, and the replica copies the terminal currents of its single
   devices 261,887 times, gmin included. The deck sets gmin to 1e-15, as the
   setpoint deck does.
2. Codes stepped upward in 1.5 us were still rising by 0.2 to 0.4 mV in their
   last window, and the step from code 7 to code 8 first dipped 8 mV below its
   level. Only the 2 uA bleed charges vss_mem upward, and a step that changes
   several bits glitches the tap tree. Code 15 is now applied from the supply
   ramp, so the entry lands on it, and the codes step downward, where the sink
   settles each one within about 1 us. The last two 0.4 us windows of a code
   agree within 0.35 mV at tt, ss_cold and ff_hot, and the search fails any
   code whose windows differ by more than 0.5 mV.
3. The search could not report a broken run. It read the levels from echoed
   .meas results, which a failed measure leaves undefined, checked only the
   exit code of ngspice, and stopped ngspice after 1800 s. It now reads vss_mem
   from a wrdata table that must reach the stop time, fails on any error line
   in the ngspice log, and sets no time limit of its own. The .spiceinit that it
   wrote was never read, because ngspice takes the one in SPICE_USERINIT_DIR,
   and is no longer written.
4. At ss_cold with mismatch, 39 of 40 samples failed the settling check at
   code 15, with vss_mem between 20 and 200 mV at 36 us. The bandgap had not
   started by the entry at 30 us, so the boost delivered only a few uA. With
   the cells of that run, nominal ss_cold also held vtap near 35 mV from 15 to
   40 us, and ref_ok rose about 34 us after the end of the supply ramp, beyond
   the 30 us of the startup row. With the bandgap_amp and bandgap_startup cells
   that followed, all 40 samples at ss_cold completed. The search itself
   needed no change.

5.2 Supply rejection
~~~~~~~~~~~~~~~~~~~~

1. The first run read 0.4 dB from the peak-to-peak values of vcc and vss_mem
   over 4 us, which count drift and harmonics along with the ripple. The
   1 MHz amplitude now comes from quadrature sums over four whole periods, with
   the window mean taken out and a linear drift removed. Given known signals
   (2 mV in, 20 uV out, drifts up to 0.3 mV/us and a 2 MHz harmonic), the
   measurement returns 40 dB to within 0.03 dB. On a 40 dB signal of 10 mV in
   with a 0.3 mV/us drift, leaving out the drift term gave 35.9 dB and
   swapping its sign gave 32.8 dB.
2. The integ measure placed its window edges about 10 ps off, and the 0.3 V
   level then added 1.3 uV to the cosine sum, which is 7 % of a 20 uV output.
   The window mean is subtracted before the sums.
3. A 10 mV ripple read 2 dB higher than a 1 mV ripple and pulled the mean of
   vss_mem down by 7 mV. The sink's exponential response rectifies a ripple of
   that size. The ripple is 2 mV, which reads within 0.2 dB of 1 mV.
4. The deck had no gmin setting. It now sets 1e-15, as in 5.1.1.
5. At ss_cold and sf_cold, with the cells of entry 1.4, the rejection was
   computed while vss_mem was at 61 and 144 mV and still rising. The deck now
   voids a run whose mean level lies outside 250 to 350 mV or moves by more
   than 1 mV over the window.
6. The rejection at 1 MHz misses the 30 dB stretch row at every corner, with
   5.7 to 11.6 dB over the last two versions of the cells. Two paths carry the
   ripple, and at tt they partly cancel. The table below gives the ripple at
   tt for 2 mV in, with the cells of the first run that completed at every
   corner.

   ====================================  ==============  =========
   Circuit                               vss_mem ripple  Rejection
   ====================================  ==============  =========
   as built                              0.63 mV         10.0 dB
   vset held by a source                 1.33 mV         3.5 dB
   replica copies set to zero            1.80 mV         0.9 dB
   both                                  0.6 uV          70.4 dB
   ====================================  ==============  =========

   a. The leakage replica couples the equivalent of 115 pF from vcc_mem into
      vss_mem at 1 MHz (77 pF through the pull-down drain meter, 38 pF through
      the pass-gate drain meter), from an AC run of the replica alone with
      vss_mem held at 300 mV. The cell's comment gives 54 pF. The pass gate's
      drain overlap current flows into the wordline in a real cell, not into
      vss_mem, so that part of the copy is not physical. The replica also
      leaves out couplings that a real array has, such as the off pull-up's
      drain overlap and the gate of the on pull-down, whose gate is the high
      storage node.
   b. The reference moves with the supply. vset carries 1.24 times the
      vcc_mem ripple at 1 MHz, and vss_mem follows it within the loop's
      bandwidth.

   The regulator alone rejects 70 dB, so a low-pass filter on vset and a
   replica that injects only what a real array injects are the first things
   to try. Open, because the cells belong to other blocks.

6 Whole-circuit run time
------------------------

The whole-circuit deck did not finish in 55 CPU minutes, so no whole-circuit
figure existed. The attempts below were run on the deck that signoff writes for
macro at tt, by hand in ngspice with signoff's init file, for shortened stop
times. Point and iteration counts are ngspice's rusage figures. Every run is
from the schematic.

1. Write through the supply ramp. Every wordline open, the write drivers on
   and every high pin following the 2 us ramp, so that no cell starts
   symmetric. The first 1.3 us took 123 points, but 1.3 to 2.2 us took 511
   points at 31 iterations each (220 s). The array alone stopped at 0.82 us
   (vcc 0.74 V) with the time step too small. Cause: besides the cells, the 16
   sense latches are symmetric, and with sae low and both bitlines below the
   isolation devices' threshold their nodes float and resolve in the ramp.
   Rejected.
2. Start at full supply from initial conditions (tran uic). Every cell holds
   the inverse of the first pattern by .ic, every other node starts at 0 V and
   the bandgap starts itself. The first 3 us took 213 points. Kept.
3. Row cycle. A 50 ns write or read cycle cost 106 points, because each of its
   seven edge times is a breakpoint, after which ngspice restarts the step at a
   tenth of the edge. Writes now open the row, the precharge and the write
   driver in one edge and close them in another, and reads add the sense
   strobe. A write costs 43 points and a read 59.
4. Convergence aids. gmin at its default of 1e-12 changed no iteration count,
   and gear integration cost 1,842 points and 21,131 iterations where
   trapezoidal integration took 1,155 and 12,435 (array alone, 4 us). Both
   rejected.
5. Device bypass (.option bypass=1). ngspice then skips the evaluation of a
   device whose terminal voltages moved by less than reltol and vntol, and the
   same array run took 4,927 iterations and 38 s instead of 12,435 and 105 s.
   Kept. The tolerances themselves stay at ngspice's defaults.
6. Maximum step. With a 100 ns maximum step the quiet first 20 us took 540
   points at 30 iterations each (210 s), because the predictor runs far from
   the solution. With the deck's 20 ns it took 1,031 points at 5.2 iterations
   (59 s). The deck keeps 20 ns.
7. Clock. It runs only from shortly before each request until drowsy_ack. A
   clock cycle costs about 28 points, and a burst with the entry about 1,300.
   Section 7 adds the corners along each clock edge that the flip-flops need.
8. Reference started near its running point. .ic on pgate, pbias, va, vb and
   vtap made the start-up slower (the bias current reached 27 uA at 12 us
   instead of 8 us at tt), because the loop then waits for the start-up in a
   half-biased state. Rejected; the first entry stays at 20 us.
9. Record. The fifteen runs that signoff makes of the deck in CI (bash .ci/run
   on a clean clone of commit d35299a, eight runs side by side on 8 cores) are
   listed in the following table. CPU minutes are ngspice's own elapsed time
   of a single-threaded run.

   =====================  ========  ========  ==========  =========  ===========
   Run                    Accepted  Rejected  Iterations  Per point  CPU minutes
   =====================  ========  ========  ==========  =========  ===========
   tt                     10,425    764       43,132      3.9        9.2
   tt, -20 C              10,535    758       45,843      4.1        9.0
   tt, 85 C               10,405    716       42,347      3.8        8.6
   ss_cold                10,502    611       45,014      4.1        8.8
   ss_cold, -20 C         10,502    611       45,014      4.1        9.1
   ss_cold, 85 C          10,492    720       42,818      3.8        8.3
   ff_hot                 10,260    685       44,478      4.1        9.0
   ff_hot, -20 C          10,154    737       44,729      4.1        8.7
   ff_hot, 85 C           10,260    685       44,478      4.1        8.7
   sf_cold                10,476    719       48,989      4.4        9.5
   sf_cold, -20 C         10,476    719       48,989      4.4        8.8
   sf_cold, 85 C          10,327    656       42,638      3.9        8.3
   fs_hot                 10,337    677       42,215      3.8        8.2
   fs_hot, -20 C          10,518    828       47,046      4.1        8.9
   fs_hot, 85 C           10,337    677       42,215      3.8        7.9
   =====================  ========  ========  ==========  =========  ===========

   Every run is within the 10 CPU minutes at tt and 15 at any corner that the
   plan budgets. The clock bursts take about half of the points.
10. The same CI run read the set-point spread at -18.6 to +16.7 mV at 3 sigma,
    where the run before the new footer read -15.6 to +15.6 mV. The row is met.
    The cause has not been analysed yet.

7 Sequencer of kit gates
------------------------

1. The sequencer of kit gates did not follow its RTL. With trapezoidal
   integration and a 20 ns maximum step, sequencer_cycles read boosts of 0 to
   38 cycles and acknowledge delays from 21.5 cycles to never at every corner
   and temperature, against 22 and 32.5. In the whole circuit at tt and -20 C
   drowsy_ack had risen 1.9 us after the first request and at once on the
   second. Probes of the counter flip-flops showed a latch changing state inside
   one time step of 0.1 to 0.4 ns at the start of a clock edge, ten or more
   times the latch's own time constant, after which Newton's iteration can land
   in either state.
2. Attempts on the cycle deck, each against the 15 points of the row:
   tighter trtol (1), chgtol (1e-16 and 1e-17) or gear integration with reltol
   1e-4 each still failed at two to four points; maximum steps of 0.5 and 0.3 ns
   failed at tt and -20 C and at ff_hot; a 0.2 ns maximum step passed every
   point at seven times the CPU time, which would put the whole circuit near 90
   CPU minutes. Estimated junction areas on every kit MOSFET and 2 fF on every
   net did not help at a 20 ns maximum step, nor did extra corners on the clock
   in the 4 ns after each edge, nor a clock of smooth tanh edges, whose edges
   the step control then crossed in one step.
3. Corners along the clock edge itself, each a breakpoint, with the 20 ns
   maximum step and device bypass. Ten corners 0.1 ns apart on a 1 ns edge
   passed every point, but cost the whole circuit about 13 CPU minutes a run.
   Five corners 0.2 ns apart failed at sf_cold and -20 C (26 cycles of boost),
   and corners on the rising edge alone failed at tt and -20 C.
4. Fix: the clock edge is 0.5 ns, written as five corners 0.1 ns apart. Every
   point of sequencer_cycles then reads 22.000 cycles of boost and 32.50
   cycles to drowsy_ack (schematic, 30,000 to 33,000 iterations a run).

8 Footer
--------

1. The old footer peaked at 84 to 114 mA at exit, discharging in 1.2 to 1.5 ns.
   Its 72 um last stage charged the 400 um gate in about 0.3 ns, so vss_mem
   discharged through about 2 Ohm. The turn-on is now shaped, as below.
2. The old driver drew 3.09 uA from vccd in drowsy at ff_hot, through the
   regular-threshold PMOS of its last stages (w=72 and w=5.6), which are off in
   drowsy. Every PMOS that is off in drowsy is now pfet_01v8_hvt, and no wide
   stage drives the gate. It draws 1.3 nA.
3. Attempt 1, a weak last stage (hvt, w=1 l=0.5) into the 400 um gate: exit 9.5
   to 26.8 ns and peak 8.7 to 16.1 mA. The threshold spread and a 3.2 times
   spread of the PMOS current set both the delay and the slope.
4. Attempt 2, a 12 um trickle device and an 18 kOhm RC on the gate: exit 7.5 to
   10.9 ns and peak 9.1 to 11.7 mA. The RC charges toward vccd, so the
   threshold is reached at 0.48 of the time constant at ff_hot and 0.81 at
   ss_cold.
5. Attempt 3, a 20:1 mirror of the footer from a fixed reference: the footer
   carried only 38 % of the ratio at 0.25 V, because of DIBL between 1.6 V on
   the copy and 0.3 V on the footer, and exit took 9.4 to 12.7 ns. An amplifier
   holding the copy's drain low went into a limit cycle. The mirror is kept
   only as a pedestal that brings the gate to its threshold.
6. Final design: a 90 um trickle device behind 27 to 33 Ohm of poly, the
   pedestal, and a ramp through 16 to 19 kOhm from a clamp of two gate-source
   drops, so that the slope follows the threshold and not the supply. Exit 5.9
   to 9.0 ns and peak 7.3 to 8.9 mA at the five corners (footer_exit,
   schematic). Outside them the margin is thin: ff at -20 C and 1.98 V reads
   10.89 mA, which the crossing runs must take up.
7. The size search chose pfet_01v8_hvt w=0.42 l=0.5 for the pedestal source,
   which leaks 38 nA at ss and -20 C against 1.8 pA at w=0.45, apparently a
   bin edge of the kit's models. That size is not used.
8. After an exit and a new entry, vccd fed 250 uA (tt) to 360 uA (ff_hot) into
   vss_mem in drowsy, because the clamp's middle node stayed near the threshold
   and kept the end-of-exit sense device on. A pull-down on that node in drowsy
   brings it to 50 pA and 2.5 nA.
9. End of exit was first taken from an inverter on the gate, which switched at
   0.72 to 0.77 V at the cold corners, inside the ramp, and latched the ramp off
   mid-discharge. It is now taken from the sense device on vss_mem.
10. The on-resistance row was judged at ss_cold alone (1.92 Ohm), but hot is
    worse. footer_exit read 2.41 Ohm at fs_hot, 2.17 at ff_hot and 2.44 at ff,
    85 C and 1.62 V (schematic). The switch is now 100 fingers of 5 um, which
    gives 1.95 Ohm at fs_hot and 1.98 at ff, 85 C and 1.62 V, and the row holds
    at every corner.
11. Peak current at ff, -20 C and 1.98 V (a crossing, resistors low): 10.76 mA
    against the project row's 10 mA with the wider switch. The current sits
    near 10 mA for 3 ns while the ramp makes up for the falling vss_mem.
    Attempt 1, the ballast from 6.1 to 6.7 um of poly: 10.28 mA, with exit at
    ss_cold from 9.29 to 9.42 ns. Attempt 2, a 14 um pedestal mirror in place
    of 11 um: 10.30 mA, and exit at ss_cold 9.73 ns, so it was dropped. The
    current is held by the ramp, whose slope at the slow corner already sets
    an exit near the 10 ns row, so the two project rows leave a current spread
    of about 1.4 over the ranges. Open, in the pending list.

9 Regulator benches
-------------------

1. With the replica on vss_mem and gmin at 1e-15, the operating point of
   shunt_entry at ss_cold and sf_cold failed every convergence aid, and ngspice
   fell back to a transient operating point with the reference off (vset 87 mV
   and ref_ok low at ss_cold). The new checks of the deck voided these runs.
   The replica copies each device's terminal current 261,887 times, stepping
   conductances included, and the guess of 0.65 V for the core was far from the
   cold VBE of 0.765 V. The guesses are now 0.765 V and the footer-on state of
   the regulator, and all ten points converge directly. gshunt was rejected,
   because the replica would copy it too.

10 Array read at the cold corners
---------------------------------

1. In the whole circuit at ss_cold and sf_cold (1.62 V, -20 C) every one of
   the 512 bits read back was wrong, while tt, ff_hot and fs_hot read none
   wrong (macro, schematic). A short run of four writes and four reads at
   ss_cold showed the writes landing in the cells and the sense latch
   resolving against the bitline differential. The low bitline falls to 0 V
   before the strobe, its sense node rests at 0.83 V (the isolation PMOS
   cannot pass a lower level), and on the strobe the high sense node falls to
   0.45 V within 0.5 ns while the low one rises. Closed by item 4.
2. Attempt 1: the read wordline opens 2 ns after the precharge turns off, not
   with it, in case a wordline rising against the precharge flipped the cell.
   The cells kept their data, and every read was still inverted.
3. Attempt 2: the strobe 4 and 6 ns after the wordline instead of 10 ns, with
   less bitline swing. At 6 ns every read was still inverted, and at 4 ns the
   reads came out as 1, 1, 0, 1 against 0, 1, 0, 1. The sense amplifier itself
   must be redesigned, for example with NMOS isolation or a precharged latch,
   which is the next attempt.
4. Attempt 3 found the cause in the time step, not in the latch. One column
   with its 16 cells and four reads, at ss_cold and sf_cold with the
   whole-circuit solver settings (1 ns step, 20 ns maximum), read every bit
   inverted. The same deck with gear integration and a 0.02 ns maximum step
   read every bit right at both corners. The latch tail floats near 0.9 V
   before the strobe and both pull-downs turn on within the 1 ns strobe edge,
   and ngspice took that edge in steps of 0.4 ns. With the strobe edge
   written as ten PWL corners 0.1 ns apart (five corners, 0.2 ns apart,
   also read right), the whole circuit read 0 of 512 bits wrong at ss_cold
   and sf_cold, each at -20 and 85 C (macro, schematic, signoff sim at those
   two corners). The column is unchanged. The sf_cold run took 13,137
   accepted points and 53,037 iterations, against 10,476 and 48,989 before,
   so only the rising strobe edge, on which the latch resolves, is now split.

11 Drawn core
-------------

1. The first placement left about 40 % of its bounding box empty (5,678
   um2). The PNP array now sits beside the left end of the resistor row, level
   with it, which gives 3,280 um2. The first GDS was clean in DRC and matched
   in LVS.
2. The core's own row first stopped with an error, because its deck never
   uses {vdd}. The core has no supply pin, and its bench feeds it from a fixed
   5 V through kit resistors, so the row gives that reason.

12 Load regulation
------------------

1. vss_mem rose 13.5 to 27.9 mV from 2 to 150 uA of sink current at the five
   corners (shunt_entry, schematic), against the 8 mV of the plan. The OTA
   gain was about 10 at ff_hot, where the input pair's output conductance at
   L = 0.18 (8.2 uS) outweighed the load's (1.3 uS).
2. Attempt 1, PMOS cascodes on the pair with their gates on vss (w=12 l=0.35):
   3.1 to 9.0 mV, but the phase margin at 148 uA fell to 2 to 29 deg, because
   the output pole fell below the crossing. At w=8 l=0.5 the pair kept only
   35 mV of drain voltage at ff_hot and read 19.2 mV. The cascodes are w=12
   l=0.25.
3. Attempt 2, a lag network from the sink's gate node to vss (about 125 kOhm
   and 4 pF), which holds the node near the old output resistance above
   0.32 MHz: phase margin 62 to 79 deg, but fs_hot read 10.9 mV, because the
   OTA output kept only 0.13 V of headroom under its tail. A sink of w=16 in
   place of w=8 needs less drive and gave 5.4 mV at fs_hot and 6.3 mV at
   ff_hot. A mirror load of L = 1 in place of 0.5 gave 4.0 mV at ff_hot. A
   longer pair had no tail headroom at 1.62 V, and an lvt pair could not raise
   the output to the 0.9 V that ss_cold needs.
4. The lag network slowed the light-load entry to 3.31 to 3.74 us
   (shunt_entry, iload 0). When the boost ends, the sink must drop about
   40 uA, which took 15 to 20 mV of error through the lag network, and only
   the 2 uA bleed brought vss_mem back up, at 13 mV/us. A 2 pF lag capacitor
   gave 3.02 us at ff_hot with 51.1 deg, 185 kOhm with 2 pF gave 3.06 us with
   52.0 deg at ss_cold, and a boost diverter gave 3.20 to 3.27 us. The fix is
   a kick: an inverter on boost_n steps the lag node down through about
   0.5 pF as the boost ends. 0.36 pF settled ff_hot in 3.005 us and 0.58 pF
   settled ss_cold in 3.03 us. At 0.51 pF every corner settles in 1.64 to
   2.92 us at both loads.
5. With the kick inverter at L = 0.15, the operating point of shunt_entry at
   sf_cold landed in a false state with vset at 166 mV. The inverter is at
   L = 0.35. shunt_entry now reaches its operating point at the cold corners
   by gmin stepping, which the deck checks, so item 1 of section 9 on direct
   convergence no longer holds. shunt_loop needs operating-point guesses for
   the cascode nodes, without which gmin stepping took 7 minutes at ff_hot.
6. Final figures (schematic, signoff sim of each bench at each corner):
   load regulation 1.73 to 3.95 mV (shunt_load), phase margin 64.9 to
   81.4 deg (shunt_loop, three loads), entry 1.64 to 2.92 us (shunt_entry, 0
   and 148 uA), set-point spread -11.1 to +22.2 mV at 3 sigma (setpoint, tt,
   40 samples). The regulator then followed vset within 1 to 3 mV, so the
   reset code sat near 305 mV at tt where the old -4.7 mV offset put it near
   300 mV.
7. In the whole circuit the same regulator missed entry_settle, a locked row:
   3.55 us at ss_cold and 3.61 us at tt, -20 C, against 2.49 and 2.51 us with
   the plain OTA (macro, schematic, signoff sim at tt and ss_cold with their
   temperatures). The array's load and the sequencer's boost edges differ from
   shunt_entry's, where ss_cold already read 2.92 us. The same run read 56 of
   512 bits wrong at ss_cold, -20 C, in seven columns of every even row of the
   inverse pattern, which the plain-OTA run at the same corner did not. The
   regulator is back to the plain OTA, and load regulation stands in the
   pending list after these three attempts. Its best figure with every locked
   row met is that of the plain OTA, 13.4 to 27.8 mV (shunt_load, five
   corners). The cascoded design reached 1.73 to 3.95 mV, so the next repair is
   an entry that does not slow with the lag network, for example a kick that
   scales with the sink current.

13 Reference ready
------------------

1. ref_ok followed vcc through the supply ramp, at tt as well as the hot
   corners. The comparator output rests at 0.24 to 0.30 V while the core
   carries nothing, and the ratioed inverter after it switched near 0.25 V. A
   decision stage against 35 nA from the trickle now switches near 0.45 V.
   startup and powerup_entry fail a run in which ref_ok rises twice, and no run
   of the new cell did.
2. ref_ok rose with the core at a tenth of its current, because the
   comparator sees two VBEs whose currents both come from pgate. A timer now
   charges only while the comparator reads ready and the core carries more
   than a tenth of its current, from the trickle, so the core's overshoot can't
   shorten it. ref_ok comes 2.9 to 4.5 us after the comparator.
3. Timers that failed first: charged from a pgate mirror, the core's overshoot
   in the ff_hot ramp sped it up (8 us at tt, 5 us at ss_cold); enabled by a
   separate level node, that node and inject floated near 0.3 V at vcc 0.8 V in
   the fs_hot ramp; a long pgate source alone starved at fs_hot and stopped
   the timer at 0.2 V.
4. powerup_entry read 3.71, 3.9, 3.80, 2.53 and 2.93 us at the five corners
   with the cascoded regulator of section 12, against the 3 us of its row, and
   3.98 us at tt with ref_ok 1.6 us later. The boost kicked pbias by about
   20 mV at both edges there. With the plain OTA it reads 2.46 to 2.91 us
   (powerup_entry, schematic, signoff sim at the five corners), and ref_ok
   rises 0.88 to 14.71 us after the ramp.
5. The replica fed through the 10 Ohm of vcc made vcc ring by 5 mV and vss_mem
   wander between 220 and 260 mV, because its copies carry displacement
   currents too. powerup_entry feeds it from the ramp source.
6. With a free-running clock the deck took 620 to 680 s and 29,000 points
   (tt, ss_cold), about 70 points a cycle. Gating the clock with drowsy_ack
   saved nothing, because the PWL source keeps its breakpoints. The clock now
   runs from the end of the ramp to 32 us.
7. The start-up at fs_hot settles in 5.42 us in place of 2.09 us, because the
   old false ready had stopped the va injection early in the ramp.

14 CI time
----------

1. CI of commit ee029e0 took 32.0 minutes wall on 8 cores, against the 30
   minutes it must keep. The fifteen whole-circuit runs took 158 CPU minutes,
   the trim search 26, powerup_entry 25, the set point 13 and the sequencer
   deck 11. The set point and the trim search now enter drowsy at 20 us in
   place of 30 us, 10 us after the supply ramp (the reference settles within
   1 % 4.9 us after the ramp at tt). powerup_entry runs its clock at 8 MHz, the
   low end of the clock range, from the end of the ramp to 30 us, and stops at
   36 us. The sequencer deck's two entries last 36 cycles in place of 40. At
   tt these took the set point from 12.8 to 8.8 CPU minutes, the trim search
   from 26.2 to 20.1 and one powerup_entry run to about 4 minutes, and every
   figure stayed met.
2. Rejected: KLU and bypass in the set point and trim decks cut their time by
   about half but sent 4 of the 40 samples to the false operating point of
   res_xhigh_po (a value of 9e247 in the kit's resistor expression). A trim
   sweep that began 3 us after the entry left code 15 unsettled by 0.9 mV in
   every sample.
3. CI of commit b3e510d, with those changes, still took 31.9 minutes wall
   (1,912 s), 10 s less than before, and every configuration ended PASS or
   OPEN. The saving measured bench by bench did not show in the whole run.
   Open, in the pending list.
4. Items 4 to 9 come from `signoff sim` runs of the schematic, with the
   extracted core where a bench holds it, on working copies of a5393bf with
   each change applied, up to eight runs at a time.
   A whole-circuit run at tt, stopped and resumed at the edges of its phases
   (rising clock edges in five pieces, falling edges in one, strobe edges in
   five), took 34,600 Newton iterations to the last read pass: 8,900 in each
   entry's clock burst (255 a clock cycle), 5,800 in each read pass of 16
   rows, 3,400 to 3,800 in each write pass, 3,200 from the start to the first
   entry and under 200 in each hold. The clock edges and the rows, not the
   quiet stretches, carry the run.
5. Rejected: KLU alone, without bypass, in the set point deck. 3 of the 40
   samples stopped at the false operating point of res_xhigh_po (an
   expression value of 1.65e217), so KLU, not bypass, takes the deck there.
6. Rejected: a 100 ns maximum step in the set point and trim decks, which
   halved their time. The trim search's code-8 level moved by up to 0.60 mV
   a sample, one sample's code changed, and the set point and the trim
   search's code-8 level, the same circuit and code, then disagreed by up to
   0.42 mV in place of 0.23 mV.
7. Each clock edge is now one 0.5 ns line, and each rising strobe edge five
   corners 0.2 ns apart. Every corner of a PWL source is a breakpoint, so no
   step spans the start of an edge. The transistor sequencer deck gave 22 boost
   cycles and 32.50 acknowledge cycles at all five corners and -20, 27 and
   85 C with the rising clock edge in five, three and one pieces, and took
   23,900, 21,700 and 18,100 iterations a run, against 29,400 with both edges
   in five. The whole-circuit deck now checks drowsy_ack: low at each request,
   rising once before the exit, and prints ack_us. All fifteen whole-circuit
   runs read 512 bits without an error, with ack_us 3.275 us, and took 34,800
   to 41,400 iterations (47,200 at tt before) and 8,270 CPU seconds in all,
   eight at a time (9,540 in CI of b3e510d). powerup_entry at tt took 25,700
   iterations in place of 42,500, and settled in 2.62 us.
8. The trim search sweeps codes 12 down to 4, four codes either side of the
   reset code, in place of all sixteen, and fails a sample whose nearest code
   is an end of the sweep. Its 40 samples chose the same codes as the full
   sweep, the untrimmed level moved by at most 0.14 mV, and the search took
   1,270 CPU seconds in place of 1,690, eight at a time.
9. leak_ratio at tt, 85 C read 7.79 in CI of b3e510d, 13.0 with the falling
   clock edges in one piece and 6.42 with both, the array unchanged. The hold
   current, 0.1 to 0.2 nA, is the difference between the mean cell current
   and the displacement current of a 1.4 to 1.5 mV/us creep of vss_mem, each
   about 1 nA, so the figure is known to about a factor of two. The row asks
   for at least 3. Open: a hold long enough for vss_mem to stop creeping
   would give a firmer figure.
10. CI of commit adaf7ad, with items 7 and 8, took 22.2 minutes wall on 8
    cores (1,331 s) and ended SIGNOFF PASS for bandgap_core.toml and SIGNOFF
    OPEN for housewren.toml. signoff/housewren.toml took 10,280 CPU seconds
    in place of about 14,800, 7,150 of them in the fifteen whole-circuit runs.
    CI of afb841b, which shares the command benches' ngspice run, gave the
    same figures in 24.2 minutes (1,451 s). Closed.

15 Behavioural model
--------------------

Figures in this section are from `signoff sim` runs of the model bench at each
corner, schematic with the extracted core, on working copies before commit
11ada32.

1. The block fits were slow. With ngbehavior=hs, which library.toml sets, each
   point of a DC sweep started from scratch and took about 48 Newton
   iterations at tt and about 200 with gmin stepping at sf_cold, against about
   3 without it. A 101-point OTA sweep took 14 s, and the sf_cold fit 57 s.
   The sweeps are now 16 us ramps in one transient, and sf_cold fits in about
   42 s. The reference operating points still step gmin at the cold corners.
2. The first OTA equation centred its linear range on the middle of a swing
   that followed vcc. That gave the model a 0.5 V/V supply sensitivity at the
   OTA output that no block run showed, and held its supply rejection at
   1 kHz to 29.8 dB at tt. The linear range is centred at the fit supply and
   only the upper limit follows vcc, which gives 58.3 dB there. The set points
   did not move.
3. The model's levels scattered by 0.16 mV between trim codes at the default
   reltol, with steps of 5.87 to 6.19 mV at tt. The code record runs at
   reltol 1e-6, and every step reads 6.030 mV.
4. A test expected less than 15 mV of load regulation from 2 to 150 uA. The
   model gives 19.8 mV at tt, which lies within the 13.4 to 27.8 mV of
   shunt_load on the transistors, so the test was wrong and was corrected.
5. The model's ref_ok rose when its start-up state passed half its level, so
   the sequencer's power-up entry in the d_cosim bench acknowledged with
   vss_mem 86 mV below its settled level. The circuit's ref_ok waits on a
   timer until the reference is within 1 % (R21), and the model now does the
   same. The start-up terms (supply threshold, lag and ref_ok drive) are
   design values, not fitted, and the datasheet says so.
6. Finding, open. The transistor entry rises at about 51 uA against the
   model's 42 uA at tt, and undershoots by about 3 mV after the boost ends,
   because each edge of the boost switch kicks pbias by about 22 mV (647, 625
   and 663 mV at tt) and vset by up to 4 mV. The model leaves the kick out.
   The settled levels, which model_agreement compares, are not affected (0.07
   to 0.45 mV apart at the five corners).
7. The model's exit takes 3 to 5 ns against 6 to 9 ns on the transistors,
   because the footer's lag is fitted to the time to half conductance and
   leaves out the shaped turn-on. Its supply rejection at 1 MHz reads 3.9 to
   4.9 dB against 5.7 to 11.4 dB on the transistors, because it models no
   supply path besides the reference's supply slope and the OTA's upper
   limit. Both are stated with the records.

16 Sequencer flow and benches
-----------------------------

1. The first constraints set clocked output delays and also bounded the paths
   from the asynchronous inputs with set_max_delay. OpenSTA subtracts the
   output delay from such a bound, so drowsy_req to footer_on read -4.26 ns.
   The outputs are now bounded directly.
2. The installed OpenSTA refused remove_from_collection, and
   `get_ports {boost_cycles[*]}` stopped with "Error: stoi" on the Yosys
   netlist. The constraints use `all_inputs -no_clocks` and `boost_cycles*`.
3. report_worst_slack takes no -corner here, and the flow's final report has
   no worst hold line, so a hook after the final report writes the worst
   setup and hold slack of each corner.
4. The first route-log test cases were named .log and were ignored by git.
   They are kept as .txt.
5. A scratch copy with footer_on's assignment renamed went through the whole
   flow with footer_on undriven (2.73 and 0.106 ns of slack, no violation),
   because SystemVerilog made the misspelt name an implicit net. sequencer.sv
   now declares `default_nettype none`, so such a slip stops synthesis.
6. The d_cosim bench first failed its own stopped-clock check, which looked
   too wide and caught the clock's last falling edge before the stop. It now
   looks only between the stop and the restart.
7. A footer_on that is not gated by the request is not caught by either
   sequencer bench, because a low request already clears the entry state at
   once through the asynchronous clear, so the changed RTL behaves exactly as
   the original. The planted logic fault is the boost counter that loads one
   cycle short, which sequencer_bench counts in 7 checks and the d_cosim bench
   in 5.

17 Supply steps and the reference
---------------------------------

1. With the amplifier as first built (5 pF Miller capacitor from vx to pgate,
   tail mirrored from pgate), line_step at tt without load took vset from
   306 to 788 mV after the 1 us rise and to 87 mV after the fall, and ref_ok
   was low for 9.7 us after each fall (schematic, cells of 287e79e). pgate
   follows vcc through the diode xmp2, so the Miller capacitor dragged vx
   with every supply edge, and the tail followed pgate down.
2. The Miller capacitor was replaced by a capacitor from vx to ground with a
   series resistor, and the tail by a resistor-fed lvt mirror. vset then held
   within 10.4 mV through the 1 us edges but moved 33 mV through the 100 ns
   edges. The drains of the vtap source couple about 50 fF from vcc into the
   tap string's 150 kOhm, so trim_tap now has 5 pF on vtap (9.9 mV). Doubling
   the second stage to 2 uA halved the part carried by pgate's capacitance to
   ground (7.4 mV at tt).
3. The grounded capacitor made the start-up slow. The tail alone charged it
   from ground, so at ff_hot ref_ok rose 1.45 us after the ramp while vset
   sat at 63 % of its level until 12 us, and ss_cold settled in 23.9 us.
4. Tying vx to da while the start-up injects did not help, because da is
   charged by the tail too, and at ss_cold the short held the amplifier off
   while the comparator waited on a core at a third of its current (vset
   116 mV, ref_ok low to the end of the run).
5. A replica of xmn2 that clamped vx both ways while the start-up injects
   left the core at 45 % of its current at fs_hot. The comparator's output
   then reached only 0.58 V and never released the injection.
6. A skew comparator that also held the injection on deadlocked at ss_cold,
   because the injection itself holds va 76 mV above vb. The skew
   comparators now only discharge the timer.
7. With a follower that lifts vx to the replica's level and lets the
   amplifier take it further, vset overshot to 430 mV at sf_cold, because da
   lagged vx by 0.4 V at the release. da is now lifted with vx. startup reads
   2.9 to 8.6 us and powerup_entry 2.49 to 2.79 us at the five corners.
8. bandgap_tc's operating point at -5 C landed on a second solution with
   pgate at 59 mV and vset at 1.24 V, where the amplifier's input pair has
   no headroom and vx stays high. The deck now gives vx and da a starting
   guess. In transient the start-up and the brownout bench recover at the
   five corners, but the circuit has no way out of that state once it is
   reached, and ref_ok stays low there. It stands in the pending list.
9. The brownout bench dips the supply to 1.1 V for 14 us. With skew
   comparators at 45 mV, ref_ok rose while vset still overshot by 1.4 % at tt
   and 2.9 % at ss_cold after the supply returned. At 25 mV (pair widths 2 to
   1) vset is within 0.3 to 0.9 % while ref_ok is high at tt, ss_cold, ff_hot
   and sf_cold. At ff_hot vset still sits 21 % low for 14 us with ref_ok high,
   and at fs_hot 9 % low through the dip and 12.4 % high after it with ref_ok
   high throughout, because va stays within 25 mV of vb while the mirror has
   no headroom. Both brownout rows stand in the pending list.
10. vset through the 100 ns edges reads 29.4 to 42.9 mV at the five corners
    against 15 mV, because the drains of the vtap source couple the edge into
    the tap string. Three attempts to filter vtap failed. 5 pF from vtap to
    ground held it to 9.4 mV at ss_cold, and 2.5 pF to 12.3 mV, but either
    made vset stiff at the shunt loop's crossing, which rose from 18.5 to
    21.4 MHz at ss_cold and 148 uA, so its margin fell from 56.3 to 46.7 and
    47.0 degrees. 100 and 200 kOhm in series with 5 pF gave 51.5 and
    53.4 degrees but left 23.7 and 29.4 mV. No filter is kept, and the row
    stands in the pending list.
11. The operating points of shunt_loop at sf_cold and 148 uA and of the
    model's reference deck went through an out-of-range error in the tap
    resistor's model during gmin stepping, which voids the run, and at
    sf_cold and 20 uA the start-up settled with ref_ok low. The decks now
    give vx, da, vset, skew and the timer a starting guess.

18 vss_mem refill
-----------------

The figures of items 1 to 6 come from a scratch bench of shunt_refill alone,
with vss_mem and vset driven and pbias from a w=2 l=2 diode through 500 kOhm
(schematic).

1. In the first comparator the lvt pair had its bodies on the tail and a
   nfet_01v8 mirror. At ff_hot and fs_hot the pair needed only 0.22 to 0.25 V
   of VSG while the mirror diode sat at 0.52 to 0.56 V, so the vset side ran
   at 20 mV of VSD and the refill fired with vss_mem at its level. The pair's
   bodies are on vcc and the mirror is nfet_01v8_lvt, which leaves the tail
   at least 0.19 V above the mirror gate.
2. The first switch was the boost's pfet_01v8_lvt w=4 l=0.35. Off, it leaked
   0.85 uA into vss_mem at ff_hot and 1.38 uA at fs_hot. The switch is now a
   standard pfet_01v8, because its gate swings to ground.
3. A common-source second stage, with hysteresis from a switched quarter of
   the mirror, crossed the output threshold 8 to 90 times in a slow ramp of
   vss_mem instead of twice. The output moved by the whole supply and kicked
   sense through the stage's gate-drain capacitance, and the switched stack
   kicked mgate through its channel charge. A capacitor from the inverted
   output back to sense lifted sense above the tail, so the input device
   discharged it in reverse and the comparator oscillated at ff_hot. The
   second stage now works in current into a diode, and the hysteresis is a
   current from that diode node into sense.
4. That current came first from a stage without a limit and latched the
   comparator with sense at 0.92 V. xmlimit, one mirror unit, caps the stage
   at about 60 nA.
5. With two units against three in the pair, the trip sat 19 to 21 mV below
   vset and 40 mismatch samples at tt gave 8.3 mV of offset sigma, because
   pfet_01v8_lvt has 10.9 mV um in the kit. With the OTA's 5.2 mV sigma and
   a light-load level up to 6.4 mV below vset (shunt_load, ff_hot), about one
   die in fifteen would fire in settled drowsy. The vset side cannot grow
   far, because its gate loads the tap. Two units against four and a larger
   mirror put the trip 31 to 36 mV below vset at 7.3 mV sigma, 3.3 sigma
   from the worst light-load level, and the bleed closes the rest.
6. The second stage first took 0.5 to 1.6 us to answer a 220 mV fall in
   100 ns, because its diode node carried 77 fF and 25 nA. With a smaller
   diode node, a keep-alive current and four outputs it answers in 107 to
   146 ns from the start of the fall.
7. With boost_n in the second stage's source, the refill ran for 230 ns into
   the entry in line_step at tt, while the diode node recovered on its
   keep-alive current. boost_n now gates the output through a NAND, and the
   refill stops at the edge of boost_n at every corner.

19 CI of the supply-step circuits
---------------------------------

The CI of commit b6fd2ed on a clean clone (empty HOME) failed after 2,325 s,
over the 30-minute limit. signoff/bandgap_core.toml ended SIGNOFF PASS and
signoff/housewren.toml SIGNOFF FAIL:

1. The line_step rows are refused, because the deck never reads vdd, which
   the corners set. The rows need a reason that names the bench's own supply
   range, or the deck must take its range from vdd.
2. shunt_loop at ss_cold and 148 uA settled with ref_ok low, and the model
   bench's decks failed at ss_cold, so the operating-point guesses of
   failures section 17 item 11 are not enough at every corner.
3. At sf_cold the whole-circuit deck saw no drowsy_ack after the second
   request. The sequencer of kit gates counted a boost of 26 cycles and an
   acknowledge of 36 at sf_cold, -20 C.
4. leak_ratio read 1.65 at tt, 85 C, against at least 3. The refill or the
   replica's new capacitance to vcc is the likely cause. It was not looked at.
5. The planted fault tap_bottom_unit_missing could not be judged, because
   model_setpoint failed without it.

The repairs, each run with signoff sim on the schematic with the extracted
core:

- The line_step rows now give the reason that the bench steps the whole
  1.62 to 1.98 V range at every corner, so the corner's vdd sets nothing.
- Newton failed in the model bench's reference deck at every corner but
  ff_hot and fs_hot, even from a nodeset of all 530 nodes taken from the end
  of a settled transient. It converged at reltol 1e-4, and at reltol 1e-6
  once gmin was back at its default, because the deck's gmin of 1e-15 left
  the idle nodes of the preset and the start-up defined by leakage alone.
  Tying the preset's follower source to ground through 1 GOhm had the same
  effect. Switching the follower at its gate instead of its source did not,
  so the amplifier was left as it was. The reference deck has no replica, so
  its gmin is now the default, which moves vset by 1.7 uV. The five corners
  then met model_agreement (0.08 to 0.64 mV) and model_setpoint (297.6 to
  304.5 mV), at 12 to 31 CPU-s a run instead of about 200.
- shunt_loop, shunt_entry, shunt_load and line_step fall back to a 60 us
  power-up where Newton fails, instead of ngspice's default 10 us, which ended
  before ref_ok rose at ss_cold. shunt_loop at ss_cold and 148 uA then read
  56.3 degrees. Its vset at the end of the power-up was 0.05 mV from the
  Newton solution of a 120 us run.

The CI of commit 6bb72cc, which holds these repairs, those of sections 20 and
21, and the damped integration and charge tolerance of section 21, ran on a
clean clone with an empty HOME. It exited 0 with signoff/bandgap_core.toml at
SIGNOFF PASS and signoff/housewren.toml at SIGNOFF OPEN, on rows of
signoff/pending alone, and all three planted faults caught. It took 2,350 s
wall, over the 30-minute limit. Three whole-circuit runs of section 21 shared
the machine for its first 13 minutes, so the figure is high, but not by
enough to bring it within the limit. The fifteen macro runs took 11,683 s of
run time together (779 s each, against 620 to 650 s alone), and they ran from
310 s to 1,976 s of the spec check, which itself took 2,227 s. The cost of
the whole-circuit deck is the open item: the charge tolerance that the
sequencer needs adds 6 to 12 % to each run, and no saving within the deck
has been found yet.

The CI of commit 59aa7a6, which changes only documents and comments from
6bb72cc, ran alone on the machine. It exited 0 with the same verdicts and
took 1,857 s wall, 57 s over the limit. The spec check took 1,754 s for
13,916 s of run time, so eight cores were kept busy throughout, and only less
run time will help. The fifteen macro runs took 9,715 s (648 s each) and
shunt_loop 614 s, of which the three ss_cold runs took 428 s: Newton fails
there from the deck's guesses, and true gmin stepping solves each of the four
operating points slowly.

20 Cost of the bandgap transients
---------------------------------

The set point, trim, start-up, brownout, supply-rejection and powerup_entry
decks now take longer steps where their measures allow it, and powerup_entry
stops its clock at drowsy_ack. The attempts below failed. Each was run with
signoff sim on the schematic with the extracted core, on a copy of 5ea93b3.

1. Trim edges of 50 ns in place of 1 ns. Code 11 read unsettled (320.45, then
   324.61 mV). While the pins move, the tap tree passes through a state that
   pulls vset down by about 40 mV, and the sink takes vss_mem 25 to 30 mV low,
   from where only the bleed brings it back. The edges stay at 1 ns.
2. A 100 ns maximum step in startup. At tt ref_ok rose 145 ns early and
   settle_us moved by 77 ns, because the start-up trajectory itself changed
   between 8.5 and 10 us. At 50 ns both stayed within 31 ns of a 10 ns run,
   and the two start-up decks use 50 ns.
3. A 50 ns maximum step in brownout. error_pct at fs_hot read 17.41 % in
   place of 17.50 %. Its peak is the first sample after the supply's corner
   at 46 us, which ngspice places a tenth of the previous step after the
   corner, and vset falls there by about 0.03 % a nanosecond. The deck uses
   25 ns (17.49 %). The figure depends on the step in this way at any step.
4. A 100 ns maximum step in powerup_entry. settle_us moved by 19 ns at tt,
   because the settling time is read from samples. The deck keeps 20 ns.
5. The clock stop in powerup_entry, a `stop when` on drowsy_ack, first ended
   the run at the acknowledge, because the condition still held when the run
   resumed. The stop is now deleted before the run resumes.
6. Device bypass in the set point deck took 1,514 iterations in place of
   1,140 in sample 1 and moved error_mv by 0.07 mV. Rejected, as in
   section 14.

21 Whole-circuit transients at sf_cold and 85 C
-----------------------------------------------

The CI of commit b6fd2ed failed three figures of the long transients (section
19, items 3 and 4). The runs below repeat that CI's decks by hand in ngspice
with signoff's init file, or run them with signoff sim, on the schematic with
the extracted core. Point and iteration counts are ngspice's rusage figures,
and the cycle deck is always run at its 15 points (five corners at -20, 27 and
85 C).

1. macro at sf_cold, -20 C, and its retention run at the same temperature saw
   no drowsy_ack after the second request. The same deck rerun with the
   sequencer's registers saved showed the boost counter stepping from 17 to 20
   in place of 16, twice in the second entry, so the boost ran 30 cycles. The
   clock burst ends one cycle after the expected acknowledge, and it stopped
   with the settle counter at 1. ref_ok stayed high, no register was cleared,
   and the first entry counted correctly.
2. sequencer_cycles at sf_cold, -20 C read 26 boost cycles and no drowsy_ack
   in its first entry, from the same step of the counter. The D input of
   boost_count[2] rose 0.9 ns after the clock edge, when the master latch's
   transmission gate was already closed, and the master node fell 1 ns later
   within one step of 0.49 ns. The same deck with a 0.2 ns maximum step counts
   16, as the RTL does, in 202 s in place of 29 s. The fault is in the
   numerics, not a hold race or a slow edge on the new loads of boost_n,
   footer_on and ref_ok.
3. The cycle deck gave the following results with the default charge
   tolerance (chgtol, 10 fC).

   ====================================  ==================================  ==========
   Setting                               Failing runs (boost, ack cycles)    Iterations
   ====================================  ==================================  ==========
   trapezoidal, as in CI                 sf_cold -20 C (26, 36)              273,300
   trapezoidal, device bypass off        sf_cold -20 C (26, 36)              274,300
   xmu 0.4                               tt 27 C (22, 30.5),                 259,800
                                         ss_cold 27 C (22, 28.5)
   gear                                  ff_hot 27 C (22, 29.5)              308,200
   rising clock edge in five corners     none                                359,000
   five corners and xmu 0.4              sf_cold -20 C (27, 36)              347,900
   ====================================  ==================================  ==========

   In the xmu 0.4 run at tt, 27 C a settle-counter latch changed state inside
   one 0.2 ns step across the clock edge itself. The five corners passed with
   trapezoidal integration and failed once damped, so they are no fix.
4. chgtol is the floor of the step control's error budget, and a node of a kit
   flip-flop holds about 1 fC (a minimum inverter's input is about 0.6 fF at
   tt). At 10 fC the step grew to 0.2 to 0.5 ns through each clock edge and
   the nanosecond of logic behind it. At 3 fC it stays near 0.1 ns there, and
   at 1 fC near 0.04 ns. Every setting in the following table passed all 15
   runs.

   =============================================  ==========
   Setting                                        Iterations
   =============================================  ==========
   chgtol 1e-16                                   591,400
   chgtol 1e-16, xmu 0.4                          619,600
   chgtol 1e-15                                   409,400
   chgtol 1e-15, xmu 0.4                          429,400
   chgtol 1e-15, xmu 0.45                         417,800
   chgtol 3e-15                                   338,500
   chgtol 3e-15, xmu 0.35                         332,000
   chgtol 3e-15, xmu 0.4                          331,500
   chgtol 3e-15, xmu 0.45                         331,500
   chgtol 3e-15, xmu 0.4, device bypass off       332,700
   chgtol 3e-15, xmu 0.4, edge in three corners   360,500
   chgtol 3e-15, xmu 0.4, edge in five corners    398,100
   =============================================  ==========

5. Fix: the transient settings shared by macro, sequencer_cycles,
   powerup_entry and the sequencer model bench now set xmu 0.4 and chgtol
   3e-15. sequencer_cycles read 22.000 to 22.001 boost cycles and 32.495 to
   32.499 acknowledge cycles at all 15 points. macro at sf_cold read ack_us
   3.275 at -20 and 85 C, with 512 bits read and no error. The cost is shown
   in the following table, with the CI deck of b6fd2ed rerun by hand beside
   it where it was run at the same time. No saving within these decks makes
   up for it.

   ==================  =========================  =========================  ==========
   Run                 CI of b6fd2ed              Fixed                      CPU s
                       (iterations, points)       (iterations, points)       (CI, fix)
   ==================  =========================  =========================  ==========
   macro sf_cold       40,812, 8,053 + 614        44,715, 8,957 + 1,280      552, 587
   macro tt, 85 C      34,179, 7,813 + 648        41,140, 8,850 + 1,183      516, 576
   macro sf_cold 85 C  34,379, 7,831 + 410        40,531, 8,934 + 1,035      561, 592
   sequencer_cycles    273,300, 53,300 + 1,600    331,500, 60,900 + 6,500    360, 540
   ==================  =========================  =========================  ==========

   Points are accepted plus rejected. The first two macro rows ran by hand,
   three at a time. The other two ran under signoff sim, with the CI's own
   time beside them.
6. leak_ratio at tt, 85 C read 1.65. In the hold, i(vcells) alternated by about
   3 uA from one point to the next (a standard deviation of 3.1 uA over the
   last microsecond, 80 nA in the CI of 11ada32), and vss_mem by about
   0.15 mV (a standard deviation of its second difference of 0.30 mV, against
   0.001 mV). The measure took the mean current and the creep of vss_mem from
   the window's interpolated ends, and the ends alone moved the hold current
   by tens of nA against about 0.4 nA. On the CI's table, ends on the run's
   own points read 4.10, and a fit of the charge with the capacitance left
   free read 3.46, and -5.5 once integration was damped. Rejected.
7. Fix: the hold current is the slope of a line fitted to the charge through
   vcc_cells, summed on the run's own points, less the cells' capacitance to
   vss_mem (from the entry's rise) times vss_mem. Trapezoidal integration
   keeps that charge exact while the current rings, and the fit averages the
   alternating node. The CI's table reads 3.94, and 3.65 in the second entry.
   With the fix of item 5, tt at 85 C reads 4.84 (4.32 to 4.86 in windows of
   0.5 to 1.5 us and in the second entry) and sf_cold at 85 C reads 5.09.
8. Open: the alternation of vss_mem comes from device bypass. The same deck
   at tt, 85 C without bypass has a smooth vss_mem (0.0001 mV, and 0.37 nA in
   i(vcells)), reads vss_mv 297.87 in place of 296.58 mV and leak_ratio 3.75
   in place of 4.84 (3.73 to 3.76 over the windows), and took 797 s in place
   of 607 s. With bypass and a 5 ns maximum step vss_mem still alternates, at
   that step. The replica's copies scale the current of each replica device by
   261,887, so a bypassed device's stale current reaches vss_mem at that
   scale. Which change of b6fd2ed brought the alternation was not isolated.
   Bypass stays on for its cost, and the leakage ratio is known to about
   30 %.
