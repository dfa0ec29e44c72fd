Crossing runs
=============

1 Cases
-------

The five corners of sign-off hold each extreme of process, supply, temperature
and the passives in one combination. The crossings below combine them the other
way, within the ranges of the specification (vcc_mem 1.62 to 1.98 V, -20 to
85 C). Slow and cold at low supply is the ss_cold corner itself, which CI runs.
The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 16 30

   * - Case
     - Process
     - vcc_mem
     - Temperature
     - Resistors and capacitors
     - Made by
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low
     - corner of crossings/crossings.toml
   * - ff_hot_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - corner of crossings/crossings.toml
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
     - ff_hot with vdd = 1.62
   * - fs_cold
     - fs
     - 1.62 V
     - -20 C
     - typical
     - fs_hot with temp = -20
   * - sf_hot
     - sf
     - 1.62 V
     - 85 C
     - typical
     - sf_cold with temp = 85
   * - ff_cold
     - ff
     - 1.98 V
     - -20 C
     - low
     - ff_hot with temp = -20

The resistor and capacitor corners can't be set by `signoff sim --at`, so the
two passive cases are corners of their own in a configuration outside signoff/,
which CI does not run.

2 Results
---------

Every figure below is from the schematic, with the drawn bandgap core
extracted, from one run of crossings/run.sh on the circuits of commit 413fa62
on 2026-12-23, with the bench list that commit ee029e0 holds.
Each bench runs once at each case. powerup_entry then ran on a 10 MHz clock
from the end of the ramp to 32 us, where CI now runs it at 8 MHz. The figures
are listed in the following table, with the limit of each row.

.. list-table::
   :header-rows: 1
   :widths: 26 13 10 10 10 10 10 11

   * - Figure (row, limit)
     - ss_cold_passives_low
     - ff_hot_passives_high
     - ff_hot_low_supply
     - fs_cold
     - sf_hot
     - ff_cold
   * - macro.vss_mv (function_corners, 270 to 330)
     - 304.8
     - 297.2
     - 295.9
     - 303.1
     - 295.8
     - 298.9
   * - macro.settle_us (entry_settle, 3)
     - 2.48
     - 2.72
     - 2.62
     - 2.51
     - 2.63
     - 2.56
   * - macro.exit_ns (exit, 50)
     - 7.7
     - 7.3
     - 8.3
     - 7.9
     - 9.0
     - 5.0
   * - macro.bit_errors (retention, 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - powerup_entry.settle_us (powerup_entry, 3)
     - 2.47
     - 3.28, missed
     - 2.62
     - 2.50
     - 2.64
     - 2.60
   * - startup.settle_us (startup, 30)
     - 9.74
     - 7.29
     - 3.73
     - 10.61
     - 2.97
     - 3.37
   * - startup.refok_us (none)
     - 9.20
     - 2.95
     - 2.51
     - 10.91
     - 3.43
     - 2.40
   * - startup_offset.settle_us at -5 and +5 mV (startup_offset, 30)
     - 9.53 to 9.95
     - 6.95 to 7.67
     - 3.51 to 3.97
     - 10.57 to 10.99
     - 2.92 to 3.15
     - 3.20 to 3.55
   * - bandgap_tc.tc_ppm (tc, 60, judged at tt alone)
     - 10.0
     - 11.8
     - 11.9
     - 22.0
     - 12.9
     - 11.3
   * - bandgap_loop.pm_deg (bandgap_phase_margin, 50)
     - 79.9
     - 80.7
     - 75.8
     - 83.3
     - 78.4
     - 79.9
   * - shunt_loop.pm_deg at 0, 20 and 148 uA (phase_margin, 50)
     - 55.0 to 85.3
     - 70.6 to 89.8
     - 69.8 to 89.6
     - 63.3 to 87.8
     - 61.0 to 88.9
     - 69.7 to 89.4
   * - shunt_entry.settle_us at 0 and 148 uA (regulator_entry, 3)
     - 0.24 to 2.21
     - 0.33 to 2.32
     - 0.62 to 2.27
     - 0.27 to 2.22
     - 0.28 to 2.25
     - 0.25 to 2.25
   * - shunt_load.regulation_mv (load_regulation, 8)
     - 12.5, missed
     - 28.9, missed
     - 29.2, missed
     - 17.7, missed
     - 22.2, missed
     - 21.7, missed
   * - footer_exit.peak_ma (footer_peak, 10)
     - 8.30
     - 9.26
     - 7.42
     - 7.96
     - 6.93
     - 10.28, missed
   * - footer_exit.exit_ns (footer_exit_time, 10)
     - 7.87
     - 7.34
     - 8.29
     - 8.16
     - 9.01
     - 5.14
   * - footer_exit.footer_ohm (footer_resistance, 2)
     - 1.54
     - 1.78
     - 1.99
     - 1.40
     - 1.81
     - 0.94
   * - sequencer_cycles boost and ack (22, 32.5 from the RTL)
     - 22, 32.50
     - 22, 32.49
     - 22, 32.50
     - 22, 32.50
     - 22, 32.50
     - 22, 32.49

The quiescent and leakage-ratio rows are specified at tt alone and are not
judged here. macro.iq_ua read 25.0 to 34.4 uA at the crossings.

3 Findings
----------

Three rows miss at a crossing, and each stands in the pending list.
Load regulation misses at every corner already (design failures, section 12).
The footer's peak current at ff_cold is the case of the design failures,
section 8. powerup_entry misses at ff_hot_passives_high, where ref_ok rises
2.95 us after the ramp while the reference comes within 1 % of its level only
at 7.29 us, so the timer of the start-up is short for that case. Every other
block keeps working and meets its rows at every crossing. The footer's
on-resistance was mended before these runs, because hot is its worst case
(design failures, section 8).

4 Supply steps and the reference
--------------------------------

The bandgap amplifier, the start-up, the replica and the refill changed after
the runs of section 2, and wire estimates were added to every net between
leaves. crossings/run.sh was therefore run again for the benches that these
changes reach, on the circuits of the commit that adds this section, on
2026-12-23: startup, brownout, bandgap_loop, shunt_loop, shunt_entry,
powerup_entry and line_step. macro, startup_offset, bandgap_tc, shunt_load,
footer_exit and sequencer_cycles were not run again, and their figures in
section 2 belong to the earlier circuits. Every figure is from the schematic,
with the drawn bandgap core extracted. The figures are listed in the
following table, with the limit of each row.

.. list-table::
   :header-rows: 1
   :widths: 26 13 10 10 10 10 10 11

   * - Figure (row, limit)
     - ss_cold_passives_low
     - ff_hot_passives_high
     - ff_hot_low_supply
     - fs_cold
     - sf_hot
     - ff_cold
   * - startup.settle_us (startup, 30)
     - 5.42
     - 5.98
     - 3.95
     - 5.68
     - 6.88
     - 2.41
   * - bandgap_loop.pm_deg (bandgap_phase_margin, 50)
     - 73.8
     - 78.0
     - 72.3
     - 76.6
     - 76.3
     - 71.0
   * - shunt_loop.pm_deg, least of 0, 20 and 148 uA (phase_margin, 50)
     - 57.5
     - 70.5
     - 70.8
     - 65.1
     - 61.7
     - 71.2
   * - shunt_entry.settle_us, worst of 0 and 148 uA (regulator_entry, 3)
     - 2.20
     - 2.30
     - 2.29
     - 2.22
     - 2.25
     - 2.27
   * - powerup_entry.settle_us (powerup_entry, 3)
     - 2.61
     - 2.85
     - 2.66
     - 2.61
     - 2.73
     - 2.67
   * - line_step.cell_min_v, both speeds (1.28 V)
     - 1.303
     - 1.292
     - see below
     - 1.299
     - 1.301
     - 1.299
   * - line_step.vset_dev_mv_slow (15)
     - 12.7
     - 10.5
     - see below
     - 11.6
     - 10.8
     - 11.3
   * - line_step.vset_dev_mv_fast (15)
     - 34.7, missed
     - 39.6, missed
     - see below
     - 37.7, missed
     - 37.2, missed
     - 32.8, missed
   * - line_step.recover_us, both speeds (10)
     - 1.91
     - 1.93
     - see below
     - 1.51
     - 2.59
     - 1.28
   * - brownout.drop_us (brownout_ref_ok_drop, 5)
     - 0.84
     - 14.9, missed
     - 14.5, missed
     - 0.86
     - 0.61
     - 0.72
   * - brownout.error_pct (brownout_ref_ok_return, 1)
     - 0.64
     - 0.13
     - 0.53
     - 0.91
     - 0.40
     - 0.36

signoff refuses line_step at ff_hot_low_supply, because that case only
changes vdd and the deck sets its own supply range from 1.62 to 1.98 V, so
the case is the ff_hot corner itself (cell voltage 1.294 V, vset 9.7 and
29.4 mV, recovery within 1.81 us in the runs of the datasheet, section 3.6).
ref_ok stayed high through every step at every crossing that ran.

The powerup_entry row, which missed at ff_hot_passives_high with the first
amplifier (section 3), is met there now. vset through the 100 ns edges and
the brownout rows miss at the crossings as at the corners, and stand in the
pending list.
