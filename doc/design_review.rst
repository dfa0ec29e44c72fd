.. ============================================================================
.. design_review.rst: faults found in the plan and their fixes
.. ============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported
only faults that they could show. A second reading of the plan added R11 and
R12. Each finding is listed in the following table with the run that covers it.
The macro and crossing runs named there have not completed yet, so the
findings that rest on them alone stay open with their rows in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Shunt loop at ff_hot and 148 uA. The crossing is A gm_sink / (2 pi 150 pF),
       38 to 57 MHz, and a 4 uA OTA driving a 50 fF sink gate puts its output pole
       at 6 to 22 MHz, so the margin is 11 to 42 degrees.
     - serious
     - OTA gain held near 26 to 30 dB, tail raised to about 12 uA, short and wide
       sink with a small gate. Load regulation of about 8 mV enters the corner budget.
     - phase_margin at every corner and iload; function_corners
   * - R2
     - ss_cold, code 8. A replica with the cell's junction areas adds about
       240 pF, so vss_mem settles near 165 mV after about 38 us.
     - serious
     - The replica carries no junction area, and its capacitor tops vss_mem up to
       150 pF as measured at tt.
     - vss_cap bench at tt; entry_settle at ss_cold
   * - R3
     - Mismatch run. Copies made with m share one draw, so the replica's
       threshold moves by about 55 mV sigma and its leakage by 4 to 16 times.
     - serious
     - Each replica device takes mult = 261888 beside m.
     - setpoint_spread (40 samples)
   * - R4
     - leakage_ratio at tt, 85 C. The array pin also feeds the wordline drivers
       and columns, whose leakage does not fall in drowsy, so the pin ratio is 2.6.
     - serious
     - sram_array has its own vcc_cells pin for the 256 cells.
     - leakage_ratio
   * - R5
     - A fixed 20-cycle boost lasts 1.0 us at 20 MHz, and at 1 MHz the
       synchroniser alone takes 2 to 3 us.
     - serious
     - boost_cycles[5:0] are static pins set to 2.2 us of the clock, and the clock
       range is 8 to 25 MHz.
     - sequencer_bench at 8, 10 and 25 MHz
   * - R6
     - A low request pulse shorter than a clock period, or an exit with the clock
       stopped, turns the footer on while the state stays in drowsy.
     - serious
     - The low request clears the synchroniser and the state asynchronously.
     - sequencer_bench short-pulse and stopped-clock cases
   * - R7
     - pbias currents go as 1/R of res_xhigh_po, 0.77 times at ss_cold and 1.35
       times at ff_hot, so leakage, boost and bleed exceed the sink at ff_hot.
     - serious
     - Budgets at corner currents, sink rated 160 uA at 250 mV, boost length
       2.2 us. The resistor's temperature part is computed by hand.
     - macro at ff_hot and ss_cold
   * - R8
     - A three-stage driver inverts footer_on, so the footer is off after reset
       and on in drowsy.
     - serious
     - The footer driver is non-inverting.
     - macro function rows
   * - R9
     - Power-up with drowsy_req high runs the entry before pbias exists.
     - minor
     - The sequencer enters only with ref_ok high.
     - sequencer_bench request-without-ref_ok case; startup prints refok_us
   * - R10
     - The macro deck simulates about 20 us, about 6 to 7 CPU minutes a run.
     - minor
     - Budget of 7 CPU minutes a run.
     - Held: the first runs did not finish in 60 minutes. Superseded by R13.
   * - R11
     - Start-up at 27 C releases the core at 0.5 uA a leg with both amplifier
       inputs near 0.27 V and the PNPs off. An amplifier offset of the wrong sign
       holds the core there with vset near 70 mV and ref_ok high.
     - serious
     - Held when simulated: with the threshold removed and a +5 mV offset at tt,
       vset settled at 82 mV. The start-up now injects until va passes the VBE of
       a spare PNP at a thirtieth of the leg current, and ref_ok comes from that
       comparator. The startup benches check the absolute final level.
     - startup at every corner; startup_offset row with -5 and +5 mV offsets
   * - R12
     - ngspice drops the temperature coefficient of res_xhigh_po. It cancels in
       the tap ratio but not in VBE, which shifts by Vt ln(R(27 C)/R(T)), about
       58 ppm/C on its own, so a flat simulated core can be 60 to 88 ppm/C.
     - serious
     - Held when simulated: the same core read 9.3 ppm/C uncorrected and
       64.5 ppm/C corrected. bandgap_tc scales the sheet resistance of every
       res_xhigh_po, drawn or schematic, by the kit's coefficient at each
       temperature, and R1/R0 was chosen with it.
     - tc

2 Review of the first cut
-------------------------

The first cut was read and run at its first landing. R13 to R18, R23 and R24
were measured then, in short runs of the whole-circuit deck and of the entry and
exit benches. R19 to R22 and R25 each come with a short run of one bench at one
corner. The findings and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The whole-circuit deck did not finish in 55 CPU minutes. From vcc near
       1.13 V in the supply ramp the symmetric cells resolve together, the step
       falls to 0.04 to 0.3 ns and a point takes about 37 iterations.
     - serious
     - The deck starts at full supply from initial conditions, with every cell
       in a defined state. Merged row edges, device bypass and a clock that runs
       only around each entry bring a run to the time recorded in the design
       failures, section 6.
     - macro at every corner, in CI
   * - R14
     - The stimulus pins sit at 1.8 V from t = 0 while vcc ramps from 0.
     - minor
     - The supply is at its level from t = 0, and every pin starts at its idle
       level through its source impedance.
     - macro
   * - R15
     - shunt_loop loads vss_mem with a lone capacitor, without the replica whose
       copies depend on vss_mem and vcc.
     - minor
     - The replica and a 4 pF capacitor for the array load vss_mem, 149.8 pF as
       vss_cap measures it.
     - phase_margin
   * - R16
     - array_rw, footer_exit and shunt_entry are run by no configuration.
     - minor
     - footer_exit and shunt_entry are listed with project rows. array_rw is
       deleted, because the whole-circuit deck writes and reads the same array.
     - footer_peak, footer_exit_time, regulator_entry
   * - R17
     - footer_exit discharges 150 pF from 342 mV in 1.2 to 1.5 ns, a peak of 84 to
       114 mA into the ground net beside the radio.
     - serious
     - A shaped turn-on: a poly-limited trickle device, a gate pedestal from a
       copy of the footer and a ramp from a two-VGS clamp. The peak is 7.3 to
       8.9 mA and exit 5.9 to 9.0 ns at the five corners.
     - footer_peak and footer_exit_time at every corner
   * - R18
     - shunt_entry with 148 uA added settles at 325 mV against a vset of 304 mV
       at ff_hot, against the 8 mV of load regulation that the plan budgets.
     - serious
     - Open after three attempts. Cascodes on the OTA pair, a longer mirror
       load, a wider sink, a lag network and a kick from the boost's end gave
       1.7 to 4.0 mV from 2 to 150 uA, but missed entry_settle (R29).
     - load_regulation (shunt_load) at every corner
   * - R19
     - In drowsy at ff_hot the off PMOS of the footer driver's last stages draw
       3.09 uA from vccd, more than the replica and the array leak there.
     - minor
     - Every PMOS that is off in drowsy is pfet_01v8_hvt. The driver draws 1.3 nA
       at ff_hot.
     - footer_driver_leak at every corner; quiescent
   * - R20
     - iq_ua reads the vcc_bias pin alone, while the footer driver and the
       sequencer draw from vccd.
     - minor
     - The quiescent figure sums both pins.
     - quiescent
   * - R21
     - Power-up with drowsy_req high at tt: ref_ok rises with the core at 0.13 of
       its current, and vss_mem settles 4.07 us after the entry.
     - serious
     - ref_ok waits on a timer that charges from the trickle only while the
       comparator reads ready and the core carries more than a tenth of its
       current, 2.9 to 4.5 us after the comparator.
     - powerup_entry at every corner; startup prints refok_us after the ramp
   * - R22
     - At fs_hot during the ramp ref_ok follows vcc while the core carries
       nothing, because the comparator output rests at 0.24 to 0.30 V.
     - serious
     - A decision stage after the comparator switches near 0.45 V against a
       current from the trickle, and the timer above follows it.
     - powerup_entry and startup, which fail a ref_ok that rises twice
   * - R23
     - The sequencer of kit gates at tt and -20 C took the wrong state at clock
       edges, so the boost never ended by count and drowsy_ack rose at once.
     - serious
     - A latch changed state within one time step at the start of a clock edge.
       The clock edges are written as ten corners, each a breakpoint, which keeps
       the step near 0.1 ns there.
     - sequencer_transistor_boost and sequencer_transistor_ack at every corner
       and at -20, 27 and 85 C
   * - R24
     - Whole circuit at tt, -20 C: settle_us 4.54 and leak_ratio 0.07, the cells
       drawing 13 times more in the hold window than idle.
     - minor
     - The hold-window cell current was mostly displacement current, because
       vss_mem still creeps by a millivolt in the window while the cells leak
       picoamperes. leak_ratio now takes the steady part of the current by a fit
       of the pin charge against time and vss_mem.
     - leakage_ratio; entry_settle at every corner
   * - R25
     - shunt_loop printed its operating point without checking it, so a false
       operating point of res_xhigh_po would pass.
     - minor
     - The deck checks vss_mem and vset against 250 to 350 mV, ref_ok and 27 bias
       nodes against the rails, and prints no margin on a failed check.
     - phase_margin


3 Corners and crossings
-----------------------

The corners were closed and the crossings of the ranges were run after the
whole circuit ran in CI. The findings of that work are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Whole circuit at ss_cold and sf_cold, -20 C: 512 of 512 bits read
       inverted. One column alone read every bit right with a 0.02 ns step and
       every bit inverted with the whole circuit's 20 ns maximum step, which
       took the 1 ns sense strobe edge in 0.4 ns steps while the latch
       regenerates within it.
     - serious
     - Each strobe edge is written as ten PWL corners 0.1 ns apart, as the
       clock edges are. The column is unchanged.
     - retention at every corner, -20 and 85 C
   * - R27
     - footer_resistance was judged at ss_cold alone (1.92 Ohm), but the
       switch is worst hot: 2.41 Ohm at fs_hot and 2.44 Ohm at ff, 85 C,
       1.62 V.
     - minor
     - 100 fingers of 5 um in place of 80. The row holds at every corner.
     - footer_resistance at every corner; crossings
   * - R28
     - footer_peak at ff, -20 C, 1.98 V with low resistors (a crossing):
       10.76 mA against the 10 mA row, because every current of the shaped
       turn-on is largest there.
     - minor
     - A longer ballast brings it to 10.28 mA. Open, listed in the pending
       list with its two attempts.
     - crossings
   * - R29
     - The cascoded shunt loop of R18 met load regulation (1.73 to 3.95 mV) but
       missed entry_settle in the whole circuit: 3.55 us at ss_cold.
     - serious
     - The plain OTA is kept. Load regulation stands in the pending list.
     - load_regulation; entry_settle
   * - R30
     - leak_ratio at tt, 85 C read 4.04, 3.33 and 2.71 with the array unchanged,
       because a fit can't tell a linear creep of vss_mem from leakage.
     - minor
     - The cells' capacitance to vss_mem is taken from the entry's rise and its
       displacement current taken out of the hold current.
     - leakage_ratio
   * - R31
     - CI took 31.9 minutes on 8 cores against 30. The clock bursts of the
       whole-circuit deck cost 255 Newton iterations a cycle, most of them at
       the ten PWL corners of each clock cycle.
     - serious
     - Each clock edge is one piece and each rising strobe edge five corners;
       both fixes of R23 and R26 are replaced. The sequencer deck followed its
       RTL at every corner and temperature with one, three and five pieces to
       the edge, and the whole-circuit deck now fails a drowsy_ack that is
       high at a request or does not rise once before the exit. The trim
       search sweeps the nine codes around the reset code.
     - sequencer_transistor_boost and _ack; retention at every corner; CI time
   * - R32
     - leak_ratio at tt, 85 C read 7.79, 13.0 and 6.42 in runs that differed
       only in the clock's edges.
     - minor
     - Open. The hold current is the difference of two currents of about
       1 nA while vss_mem creeps by 1.4 mV/us; the row (at least 3) holds in
       each run.
     - leakage_ratio
   * - R33
     - Settled drowsy, vcc_mem from 1.62 to 1.98 V in 100 ns. At ff_hot with
       148 uA vset rose from 302 to 1224 mV and vss_mem peaked at 869 mV with
       ref_ok high. The Miller capacitor of bandgap_amp ran from the
       ground-referred vx to pgate, which follows vcc.
     - serious
     - vx is compensated to ground through a series resistor, the tail is fed
       by its own resistor, the second stage runs at 2 uA, and vtap has 5 pF
       to ground. A follower lifts vx and da to a replica's level while the
       start-up injects (design failures, section 17).
     - line_step rows at every corner; bandgap_phase_margin; startup
   * - R34
     - vcc_mem from 1.98 to 1.62 V in 100 ns. At tt vset fell to 87 mV and
       ref_ok fell for 9.7 us. At ff_hot vset sat 40 to 60 % low with ref_ok
       high. The tail followed pgate down, and the comparator compares two
       VBEs fed from pgate.
     - serious
     - R33's amplifier. Two skew comparators discharge the timer while va and
       vb are more than about 25 mV apart. A supply dip to 1.1 V still leaves
       vset 9 to 21 % low with ref_ok high at fs_hot and ff_hot, and the
       amplifier has a second operating point with its input pair out of
       headroom (design failures, section 17).
     - line_step ref_ok rows; brownout rows (pending)
   * - R35
     - vcc_mem from 1.98 to 1.62 V in 100 ns at tt. vss_mem fell from 299 to
       24.5 mV by coupling and came back on the 2 uA bleed alone, within
       5 mV only 25 us later.
     - minor
     - shunt_refill turns on 20 uA from pbias units into vss_mem while vss_mem
       is about 34 mV below vset, with hysteresis, and is held off during the
       boost. line_step recovers within 0.9 to 2.6 us of each edge at every
       corner (design failures, section 18).
     - line_step recovery rows
   * - R36
     - The replica metered its pass gate at the drain on vcc, so the
       bitline-to-wordline overlap current was copied 261,887 times into
       vss_mem, and the cells' other capacitance to vcc was left out.
     - serious
     - The pass gate is metered at its source. The cell of bitcell.sp has
       3.33 fF from vcc to vss_mem and 2.07 fF to ground in hold (bitcell_cap
       deck), so the 261,888 cells would put about 1.4 nF on vss_mem. The
       specification's 150 pF is kept with the cell's own split: 92.5 pF
       from vcc, the copies' share plus a 15 pF MIM capacitor, and the rest
       to ground. vss_cap reads 150.0 pF at tt.
     - vss_load; psrr; line_step rows
   * - R40
     - Only the array's wordlines and bitlines carried wire capacitance.
     - serious
     - Every net between leaves carries a route estimate from the metal
       capacitance per micrometre of the PDK's extraction rules, kept once in
       cells/parents/wire_loads.sp and placed in the parent that joins the
       leaves. Phase margins moved by at most 1 degree and the entry by
       0.07 us.
     - phase_margin; bandgap_phase_margin; regulator_entry; line_step rows
   * - R41
     - README and datasheet quoted the CI of 11ada32 after b6fd2ed changed the
       circuits; the bias current named no mode.
     - minor
     - Figures taken from the CI of 2db7716; active-mode bias current,
       52.2 uA at tt, written as failing.
     - quiescent
