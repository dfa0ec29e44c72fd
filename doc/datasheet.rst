.. ============================================================================
.. datasheet.rst: Housewren-bias datasheet
.. ============================================================================

Housewren-bias datasheet
========================

1 Design
--------

Housewren-bias is the standby retention bias of a 256 kbit SRAM macro on
SKY130. In active mode a wide nfet_01v8 footer ties the array's virtual ground,
vss_mem, to ground. In drowsy mode the footer is off and a shunt regulator holds
vss_mem at a trimmed 300 mV. Every NMOS of the array then sees a reverse body
bias and a smaller drain voltage, which cuts its subthreshold leakage, while
the cell keeps at least 1.28 V across it.

The set point comes from a Banba current-mode bandgap on pnp_05v5 and
res_xhigh_po. Its PTAT and CTAT currents are summed and copied into a
res_xhigh_po string of 16 taps, so the taps share the core's temperature
coefficient. A 4-bit tree selects vset in 6 mV steps. The shunt regulator is a
PMOS-input five-transistor OTA that drives a short, wide NMOS sink through a
native follower. A 2 uA PMOS bleed from vcc_mem keeps the sink on when the
array leaks almost nothing, and a 40 uA PMOS boost charges the 150 pF of
vss_mem at entry. A sequencer of sky130_fd_sc_hd gates times the boost from
the system clock and turns the footer on at exit through gates alone.

The PMOS n-well reverse bias of the drowsy scheme is not used. It needs a rail
above vcc_mem, which the radio SoC does not have, and a charge pump to make one
would put switching noise beside the LNA. Only the NMOS source bias is applied.

.. code-block:: text

    vcc_mem ──┬──────────────┬───────────────────┬──────────────────────┐
          ┌───┴─────┐   ┌────┴─────┐ vset  ┌─────┴─────┐  bleed, boost   │
          │ bandgap ├──▶│ trim_tap ├──────▶│ shunt_ota ├─▶ shunt_sink ───┤ vss_mem
          └───┬─────┘   └──────────┘       └───────────┘                 │
              │ pbias, ref_ok                                  16x16 array, replica, 150 pF
     clk, rst_n, drowsy_req ─▶ sequencer ─ footer_on ─▶ footer ───────────┘

2 Pins
------

The pins of housewren_bias are listed in the following table. vcc is the
memory supply vcc_mem. vccd feeds the sequencer and the footer driver and is
tied to vcc_mem in the macro. It is a pin of its own so that the bias current
can be measured.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - vcc
     - supply
     - vcc_mem
     - bandgap, tap and regulator supply, 1.62 to 1.98 V
   * - vccd
     - supply
     - vcc_mem
     - sequencer and footer driver supply
   * - vss
     - supply
     - ground
     - ground
   * - vss_mem
     - inout
     - vcc_mem
     - virtual ground of the array, ground in active mode, 300 mV in drowsy
   * - trim3 to trim0
     - in
     - vcc_mem
     - static trim code, 8 (1000) after reset, changed only in active mode
   * - clk
     - in
     - vccd
     - system clock, 8 to 25 MHz, needed for entry only
   * - rst_n
     - in
     - vccd
     - asynchronous reset, active low, turns the footer on and the boost off
   * - drowsy_req
     - in
     - vccd
     - asynchronous drowsy request from the power manager, high for drowsy
   * - boost_cycles5 to boost_cycles0
     - in
     - vccd
     - static boost length in clock cycles, 2.2 us of the clock (22 at 10 MHz)
   * - drowsy_ack
     - out
     - vccd
     - high once vss_mem has settled in drowsy
   * - ref_ok
     - out
     - vcc_mem
     - high once the reference is running, entry waits for it

3 Operation
-----------

3.1 Active mode
~~~~~~~~~~~~~~~

While drowsy_req is low, footer_on is high and the footer holds vss_mem within
a few millivolts of ground (at most 2 Ohm at 1 mA). The reference and the
regulator stay biased, so an entry needs no start-up.

3.2 Entry
~~~~~~~~~

On a rising drowsy_req, and once ref_ok is high, the sequencer synchronises the
request in two flip-flops. In the next cycle it turns the footer off and the
boost on. The boost runs for boost_cycles clock cycles and charges vss_mem at
about 0.27 V/us. The regulator sinks what the boost gives beyond the set point.
drowsy_ack rises eight cycles after the boost ends, 32.5 cycles after the
request in the benches. The boost length is set to about 2.2 us of the clock,
as the following table gives it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Clock
     - boost_cycles
     - Boost length
   * - 8 MHz
     - 18
     - 2.25 us
   * - 10 MHz
     - 22
     - 2.20 us
   * - 16 MHz
     - 35
     - 2.19 us
   * - 25 MHz
     - 55
     - 2.20 us

Below 8 MHz the synchroniser's delay and the boost no longer fit the 3 us
entry at the slow corner.

3.3 Drowsy
~~~~~~~~~~

The regulator holds vss_mem at vset less the loop's offset. The clock may stop
once drowsy_ack is high, because exit needs no clock. The trim code sets the
level as 300 + 6 (k - 8) mV for code k, from 252 to 342 mV, and may change only
in active mode.

3.4 Exit
~~~~~~~~

A falling drowsy_req raises footer_on and stops the boost through gates alone.
The same low level clears the synchroniser and the state register
asynchronously, so a request pulse shorter than a clock period, or an exit with
the clock stopped, always ends in active mode, and the next entry runs the
whole boost. The footer turns on through a shaped driver, which keeps its peak
current near 9 mA while vss_mem falls below 20 mV in under 10 ns.

3.5 Reset and reference loss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rst_n low, or ref_ok low, clears the sequencer in the same way as a falling
request, so the footer turns on and the array returns to full supply. ref_ok
rises 3 to 4.5 us after the start-up comparator reads the core running and
va and vb agree within about 25 mV. It falls again when the comparator reads
the core in its false state, or when va and vb run more than about 25 mV
apart, which is where the amplifier has run out of range. A request held high
through power-up, or through a loss of ref_ok, is entered again with the whole
boost once ref_ok rises.

A dip of vcc_mem below its range can starve the core without ref_ok falling.
In the brownout bench (1.1 V for 14 us) ref_ok falls within 1.2 us at tt,
ss_cold and sf_cold, but stays high at ff_hot for 14.5 us and at fs_hot
throughout (CI of commit 2db7716, schematic, section 4). In the brownout runs
of design failures, section 17, vset sat 21 % low at ff_hot and 9 % low at
fs_hot while ref_ok was high. The amplifier also has a second operating point
with its input pair out of headroom (vset near 1.24 V, ref_ok low), which the
start-up does not leave once it is reached. Both are open items.

3.6 Supply steps
~~~~~~~~~~~~~~~~

vcc_mem may step over its whole range while the array is in drowsy. The cells'
own capacitance from vcc_mem to vss_mem (92.5 of the 150 pF) moves vss_mem with
the step, which moves the cell voltage the same way as vcc_mem. The regulator
sinks what a rise brings, and a fall of vss_mem more than about 34 mV below
vset turns on a 20 uA refill source until vss_mem is back near its level. The
reference holds its level, so ref_ok stays high and the array stays in drowsy.

The following table gives the line_step figures for full-range steps
(1.62 to 1.98 V and back) at the five corners, 0 and 148 uA of array current,
from the CI of commit 2db7716 (schematic, section 4).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - 1 us edges
     - 100 ns edges
     - Worst corner
   * - lowest cell voltage
     - 1.28 V
     - 1.294 V
     - 1.294 V
     - ff_hot, 148 uA
   * - vset deviation from its level
     - 15 mV
     - 9.7 to 13.6 mV
     - 29.4 to 42.9 mV, missed
     - ss_cold
   * - vss_mem back within 5 mV, after the edge ends
     - 10 us
     - 0.88 to 2.18 us
     - 1.34 to 2.59 us
     - ss_cold, 0 uA
   * - time with ref_ok low
     - 0 us
     - 0
     - 0
     -
   * - largest vss_mem deviation (stretch)
     - 30 mV
     - 11.3 to 134.5 mV, missed
     - 123 to 218 mV
     - ss_cold, 0 uA (1 us); fs_hot, 0 uA (100 ns)

4 Characteristics
-----------------

The figures below are from `signoff run` on signoff/housewren.toml and
signoff/bandgap_core.toml in the CI of commit 2db7716 (`bash .ci/run` on a
clean clone, 2026-12-24, 30.9 minutes on 8 cores). They come from the
schematic, with the drawn bandgap core extracted (capacitance only) in every
bench that holds it, unless the table names the model. Min and Max are taken
over the five corners of the following table, Typ at tt. For a 3-sigma row Min
and Max are the mean less and plus three sigma of 40 mismatch samples at tt,
and Typ is their mean. For the shunt loop Typ is the least margin of the three sink
currents at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 50

   * - Corner
     - Process
     - vcc_mem
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - sf_cold
     - sf
     - 1.62 V
     - -20 C
     - typical
   * - fs_hot
     - fs
     - 1.62 V
     - 85 C
     - typical

The key parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 24 9 9 9 8 7

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - vss_mem in settled drowsy
     - code 8, whole circuit
     - 298.0
     - 299.8
     - 302.9
     - mV
     - 270 to 330
   * - vss_mem error, 3 sigma
     - code 8, 40 samples, tt
     - -19.0
     - 1.2
     - 21.4
     - mV
     - -30 to 30
   * - residual after trim, 3 sigma
     - 40 samples, tt
     - -4.9
     - 0.2
     - 5.3
     - mV
     - none
   * - entry settling to 5 mV
     - 10 MHz, 22 cycles
     - 2.51
     - 2.54
     - 2.61
     - us
     - 3
   * - exit to below 20 mV
     - from drowsy_req
     - 5.9
     - 7.3
     - 9.8
     - ns
     - 50
   * - bias current
     - settled drowsy, clock stopped, vcc and vccd
     - 25.7
     - 29.8
     - 36.3
     - uA
     - 40 at tt
   * - bias current
     - active mode, footer on, clock stopped, vcc and vccd, read by hand
     - 45.1
     - 52.2
     - 63.3
     - uA
     - 40 at tt, fails
   * - temperature coefficient
     - box method, -20 to 85 C
     -
     - 10.1
     -
     - ppm/C
     - 60
   * - reference start-up to 1 %
     - after a 10 us ramp
     - 2.2
     - 5.1
     - 6.8
     - us
     - 30
   * - shunt loop phase margin
     - 2 to 150 uA sink
     - 56.3
     - 63.1
     - 89.5
     - deg
     - 50
   * - bandgap loop phase margin
     -
     - 70.7
     - 75.9
     - 80.4
     - deg
     - 50
   * - load regulation
     - 2 to 150 uA sink
     - 13.3
     - 19.5
     - 27.8
     - mV
     - 8 (project), missed
   * - supply rejection at 1 MHz
     - settled drowsy
     - 5.0
     - 5.0
     - 6.1
     - dB
     - 30 (stretch), missed
   * - array current ratio, idle over drowsy
     - 16 x 16 cells, tt, 85 C, device bypass on (3.75 with it off)
     -
     - 4.84
     -
     -
     - 3
   * - bit errors after 2 us in drowsy
     - -20 and 85 C, every corner
     -
     - 0
     -
     -
     - 0
   * - footer on-resistance
     - 1 mA, active
     - 1.30
     - 1.46
     - 1.95
     - Ohm
     - 2 (project)
   * - footer peak current at exit
     - from 342 mV
     - 6.9
     - 8.6
     - 8.7
     - mA
     - 10 (project)

The bias current in settled drowsy is the macro bench's figure, the mean
current of the vcc and vccd pins over the last microsecond before the first
exit, with the clock stopped; signoff judges it at tt alone. In that window the
current still rises by about 0.6 uA/us while the loop recovers from the boost:
at the end of the second hold the same tables read 30.1 uA at tt and 36.5 uA at
ff_hot (read by hand). In active mode shunt_refill, which cannot see footer_on,
sources its 20 uA into the footer, so the bias then draws more than the
specification's 40 uA, which fails (section 8). That row was read by hand from
the tables of the same CI's macro runs with `waveforms.mean_between`, from 0.5
to 2.5 us after the first exit, where the footer is on and the clock stopped.
No signoff row judges it.

The array current ratio is the macro bench's figure at tt and 85 C with
device bypass on, as the deck runs. A hand run of the same deck with bypass
off read 3.75 (design failures, section 21), so the ratio is known to about
30 %.

The noise below is an estimate from .noise on the closed loop in settled
drowsy at the bleed current, integrated from 10 Hz to 10 MHz (shunt_loop, same
CI run). ngspice has no periodic noise analysis, and the boost and the clock are
off in that run. The poly resistors contribute their thermal noise there.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Node
     - Min
     - Typ
     - Max
     - Unit
   * - vss_mem
     - 259
     - 259
     - 387
     - uV rms
   * - vset
     - 322
     - 333
     - 344
     - uV rms

5 Typical curves
----------------

The curves below are drawn by scripts/datasheet_plots.py from `make
datasheet-plots`, which runs the benches at tt. They were drawn on the circuits
of commit 11ada32, from the schematic with the extracted bandgap core where the
bench holds it, and have not been drawn again since commit b6fd2ed changed
bandgap_amp, bandgap_startup and leakage_replica and added shunt_refill and the
wire estimates. The curves and the figures quoted beside them are of that
earlier circuit.

The whole circuit's first drowsy cycle at tt is shown in the following figure.
The boost lifts vss_mem past the set point by about 16 mV, because the sink
then carries the 40 uA that the boost gives beyond it. The level comes back to
300 mV when the boost ends, and drowsy_ack rises 32.5 cycles after the request.

.. image:: vss_mem_entry_exit.png

The reference against temperature at tt is shown in the following figure.
The temperature bench applies the kit's resistor temperature coefficient,
which ngspice drops, by scaling the sheet resistance at each temperature.

.. image:: vtap_temperature.png

The shunt loop's gain and phase at tt, at the bleed current and with 20 and
148 uA added, are shown in the following figure.

.. image:: shunt_loop_gain.png

The set point of 40 mismatch samples at tt, before trim, is shown in the
following figure.

.. image:: setpoint_spread.png

The drawn bandgap core is shown in the following figure. Q2's eight units
surround Q1 in a common-centroid array with a dummy ring, and the resistor
units are interdigitated with end dummies.

.. image:: bandgap_core_layout.png

6 Behavioural model
-------------------

model/housewren.va is a Verilog-A model of the bias, compiled by OpenVAF into
build/model/housewren.osdi by `make build`. Its ports are those of the bias at
vss_mem (vcc, vss, vss_mem, footer_on, boost_n, trim3 to trim0, ref_ok), and
the load is outside it. It holds the following equations, with continuous-time
constructs only.

- vtap is a quadratic in temperature about the corner temperature, with a
  supply slope.
- vset steps linearly with the trim code from its level at code 8.
- The shunt OTA is a gain and an offset with smooth limits at both rails and
  one output pole.
- The sink follows an interpolation from exponential to square law of its
  gate drive. The bleed and the boost are currents from vcc, and the footer is
  a conductance with a first-order lag.

The model bench fits every parameter at each corner from short block runs of
the same netlists that sign-off simulates. They are operating points of the
reference and tap at the corner temperature, 10 C either side and a second
supply, transfer ramps of the OTA and the sink, one AC run of the OTA output
and the footer's turn-on. It then runs the entry of shunt_entry on the
transistors and on the model, with the same replica and capacitor as load. The
start-up terms (the supply at which the reference runs, its lag and the ref_ok
drive) are design values and are not fitted. The following table gives the
model's settled vss_mem against the transistors' at code 8 (CI of commit
2db7716, section 4, schematic with the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Model
     - Transistors
     - Difference
     - Limit
   * - tt
     - 301.15 mV
     - 301.34 mV
     - 0.19 mV
     - 3 mV
   * - ss_cold
     - 304.53 mV
     - 304.45 mV
     - 0.08 mV
     - 3 mV
   * - ff_hot
     - 297.64 mV
     - 298.28 mV
     - 0.64 mV
     - 3 mV
   * - sf_cold
     - 301.25 mV
     - 301.35 mV
     - 0.10 mV
     - 3 mV
   * - fs_hot
     - 300.29 mV
     - 300.73 mV
     - 0.44 mV
     - 3 mV

The model is fitted to settled levels. It rises at the boost's fitted current
and leaves out the kick that the boost switch gives pbias at each edge, so the
transistors' entry is faster and undershoots when the boost ends, which the
model does not show. In the records below its exit takes 3.1 to 5.2 ns, against
5.9 to 9.8 ns on the transistors in the CI of 2db7716, and its supply rejection
at 1 MHz (3.9 to 4.9 dB) is below theirs (5.0 to 6.1 dB), because it has no
supply path beyond the reference's slope and the OTA's upper limit.

`make model-records` runs the records that are too long for CI on the model at
every corner and writes them with their failures under build/model/records/.
The following table gives the records of its run on commit 11ada32 (model,
fitted at each corner to the circuits of that commit). They have not been run
again on the circuits of commit b6fd2ed and later.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 16 16 22

   * - Corner
     - Codes 0 to 15
     - Step
     - Entry settling, worst of 20
     - Exit, worst of 20
     - Supply rejection at 1 kHz, 100 kHz, 1 MHz, 100 MHz
   * - tt
     - 252.97 to 343.42 mV
     - 6.030 mV
     - 2.26 us
     - 3.5 ns
     - 58.3, 19.0, 3.9, 2.3 dB
   * - ss_cold
     - 256.54 to 347.10 mV
     - 6.038 mV
     - 2.22 us
     - 5.2 ns
     - 58.0, 21.3, 4.9, 2.5 dB
   * - ff_hot
     - 250.14 to 339.04 mV
     - 5.92 to 5.94 mV
     - 2.29 us
     - 3.1 ns
     - 53.1, 21.8, 4.9, 2.0 dB
   * - sf_cold
     - 253.48 to 343.88 mV
     - 6.027 mV
     - 2.24 us
     - 4.6 ns
     - 60.5, 20.6, 4.8, 2.8 dB
   * - fs_hot
     - 252.55 to 342.20 mV
     - 5.98 mV
     - 2.26 us
     - 4.9 ns
     - 46.8, 21.2, 4.3, 1.6 dB

7 Sequencer
-----------

rtl/sequencer.sv is mapped onto sky130_fd_sc_hd by Yosys, and its gate netlist
runs as transistors in the whole-circuit deck. Three benches check it. The
Icarus testbench (sequencer_bench) reads every output after reset and counts
failed checks. The transistor deck (sequencer_cycles) counts the boost and the
acknowledge at every corner and at -20, 27 and 85 C. The d_cosim bench
(sequencer_model) runs the RTL in Icarus inside ngspice against the model
fitted at tt, with the replica and capacitor as load, and makes 58 checks over
a power-up with the request high, five entries, an exit with the clock
stopped, a request that drops during the boost, a request glitch shorter than a
clock period and a reset in drowsy.

flow/run_flow.sh takes the RTL through the kit's OpenROAD flow on sky130hd at
25 MHz, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
and a 5 % derate. The asynchronous inputs are bounded to 5 ns in place of a
recovery check. The figures are listed in the following table (CI of commit
2db7716, section 4, routed layout with extracted parasitics).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Limit
   * - setup slack
     - 2.463 ns
     - 4.140 ns
     - 0 ns
   * - hold slack
     - 0.579 ns
     - 0.106 ns
     - 0 ns
   * - routing violations
     - 0
     -
     - 0

8 Open items
------------

The following are not met, and each stands in signoff/pending with its reason.
The figures are from the CI of commit 2db7716 (schematic), unless an item
names another run.

- Load regulation from 2 to 150 uA reads 13.3 to 27.8 mV against the project's
  8 mV. A cascoded loop met it but missed the entry settling limit in the whole
  circuit.
- Supply rejection at 1 MHz reads 5.0 to 6.1 dB against the 30 dB stretch goal.
  The cells' own coupling from vcc_mem (92.5 of the 150 pF) reaches vss_mem
  almost whole above the loop's crossing.
- At the crossing of ff, -20 C and 1.98 V with low resistors, the footer's
  exit peak reads 10.28 mA against the project's 10 mA (crossing runs,
  section 2, on the circuits of commit 413fa62).
- vset moves by 29.4 to 42.9 mV in a full-range supply step with 100 ns edges,
  against 15 mV, and vss_mem by up to 134.5 mV with 1 us edges against the
  30 mV stretch goal (section 3.6).
- ref_ok does not fall within 5 us of a dip to 1.1 V at ff_hot (14.5 us) and
  fs_hot (not at all), and vset returns from it 17.5 % off its level at fs_hot
  with ref_ok high, against 1 %. ref_ok does not see the amplifier's second
  operating point either (section 3.5).
- The refill source cannot see footer_on, so in active mode it sources its
  20 uA into the footer. The bias then draws 52.2 uA at tt, 27 C, and 45.1 to
  63.3 uA at the five corners (section 4), against the specification's 40 uA
  for the bias current, which fails.

The 256 kbit array itself would put about 1.4 nF on vss_mem (3.33 fF from
vcc_mem and 2.07 fF to ground per cell in hold, from `make bitcell-cap` on the
schematic of bitcell.sp), while the specification and every bench here use
150 pF. An entry into that load would take about ten times as long with the
40 uA boost.

In settled drowsy the bias draws 25.7 to 36.3 uA at the five corners and
29.8 uA at tt, 27 C (section 4). That is more than the leakage it can save in
the 256 kbit array at every corner run. The whole array's idle leakage, the
16 x 16 array's idle current in the macro runs of the same CI times 1,024,
read by hand with `waveforms.steady_current`, is 0.16 uA at tt, 27 C, and at
most 9.3 uA, at ff_hot, 85 C; the saving is less than that.
