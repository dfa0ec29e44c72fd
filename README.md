# Housewren-bias

Housewren-bias is the standby retention bias of a 256 kbit SRAM macro on SKY130. In active mode a wide NMOS footer ties the array's virtual ground, vss_mem, to ground. In drowsy mode the footer is off and a shunt regulator holds vss_mem at a trimmed 300 mV, so every array NMOS sees a reverse body bias. The set point comes from a Banba current-mode bandgap through a 4-bit resistor tap (6 mV steps from 252 to 342 mV). A sequencer on sky130_fd_sc_hd times a 40 uA entry boost from the system clock and turns the footer on at exit through gates alone. The PMOS n-well reverse bias is not used, because the chip has no rail above vcc_mem and a charge pump beside the radio's LNA is not acceptable.

```
 vcc_mem ──┬──────────────┬───────────────────┬──────────────────────┐
       ┌───┴─────┐   ┌────┴─────┐ vset  ┌─────┴─────┐  bleed, boost   │
       │ bandgap ├──▶│ trim_tap ├──────▶│ shunt_ota ├─▶ shunt_sink ───┤ vss_mem
       └───┬─────┘   └──────────┘       └───────────┘                 │
           │ pbias, ref_ok                                  16x16 array, replica, 150 pF
  clk, rst_n, drowsy_req ─▶ sequencer ─ footer_on ─▶ footer ───────────┘
```

## 1 Results

The figures below are from `bash .ci/run` on a clean clone of commit 2db7716 on 2026-12-24, with an empty HOME (`signoff run` on signoff/bandgap_core.toml and signoff/housewren.toml, 1,855 s or 30.9 minutes wall on 8 cores, over the 30-minute limit of CI). signoff/bandgap_core.toml ends SIGNOFF PASS and signoff/housewren.toml SIGNOFF OPEN, on rows of signoff/pending alone. Every figure is from the schematic, with the drawn bandgap core extracted (capacitance only) wherever a bench holds it, except the model rows, which compare the Verilog-A model with those netlists, and the flow rows, which come from the routed sequencer. doc/datasheet.rst gives the same figures by corner.

| Row | Limit | Figure | Runs |
|---|---|---|---|
| tc (bandgap_tc) | at most 60 ppm/C | 10.1 ppm/C | tt |
| setpoint_spread (setpoint) | -30 to 30 mV | -19.0 to +21.4 mV at 3 sigma (sigma 6.7 mV) | tt, 40 samples |
| trim_residual (trim, stretch) | none | -4.9 to +5.3 mV at 3 sigma | tt, 40 samples |
| startup (startup) | at most 30 us | 2.2 to 6.8 us | five corners |
| bandgap_phase_margin (bandgap_loop) | at least 50 deg | 70.7 to 80.4 deg | five corners |
| phase_margin (shunt_loop) | at least 50 deg | 56.3 to 89.5 deg | five corners, three iload points |
| psrr (supply_rejection, stretch) | at least 30 dB | 5.0 to 6.1 dB, missed | five corners |
| function_typical (macro) | 290 to 310 mV | 299.8 mV | tt |
| function_corners (macro) | 270 to 330 mV | 298.0 to 302.9 mV | five corners |
| entry_settle (macro) | at most 3 us | 2.51 to 2.61 us | five corners |
| exit (macro) | at most 50 ns | 5.9 to 9.8 ns | five corners |
| retention (macro) | 0 bit errors | 0 at every run | five corners at -20 and 85 C |
| leakage_ratio (macro) | at least 3 | 4.84 with device bypass on, as CI runs the deck; 3.75 with it off (hand run of the same deck, design failures, section 21) | tt, 85 C |
| quiescent (macro, vcc_bias and vccd pins) | at most 40 uA | 29.8 uA in settled drowsy, clock stopped | tt |
| quiescent in active mode (not a row of signoff; read from the macro run's table) | at most 40 uA | 52.2 uA with the footer on, clock stopped: fails | tt |
| sequencer_bench, sequencer_reset | 0 and 0 | 0 and 0 | Icarus |
| sequencer_setup, sequencer_hold (sequencer_flow) | at least 0 ns | 2.463 ns, 0.106 ns | routed, slow and fast Liberty, 5 % derate |
| sequencer_route (sequencer_flow) | 0 violations | 0 | routed |
| model_agreement (model) | at most 3 mV | 0.08 to 0.64 mV | five corners, model fitted at each |
| model_setpoint (project row) | 270 to 330 mV | 297.6 to 304.5 mV | five corners, model |
| sequencer_model (project row) | 0 failed checks | 0 of 58 | RTL in Icarus against the model fitted at tt |
| core_balance (bandgap_core.toml, extracted core alone) | -10 to 10 mV | 1.65 to 6.52 mV | five corners |
| sequencer_transistor_boost, _ack (project rows) | 21.9 to 22.1, 32 to 33 cycles | 22.000 to 22.001, 32.495 to 32.499 cycles | five corners at -20, 27 and 85 C |
| startup_offset (project row) | at most 30 us | 2.1 to 6.8 us | five corners, -5 and +5 mV offsets |
| powerup_entry (project row) | at most 3 us | 2.38 to 2.71 us | five corners |
| vss_load (project row) | 145 to 155 pF | 150.0 pF | tt |
| regulator_entry (project row) | at most 3 us | 0.27 to 2.27 us | five corners, 0 and 148 uA |
| load_regulation (project row) | at most 8 mV | 13.3 to 27.8 mV, missed | five corners |
| footer_peak, footer_exit_time (project rows) | at most 10 mA, 10 ns | 6.9 to 8.7 mA, 6.2 to 9.4 ns | five corners |
| footer_driver_leak (project row) | at most 0.2 uA | 1.3 nA at most | five corners |
| footer_resistance (project row) | at most 2 Ohm | 1.30 to 1.95 Ohm | five corners |
| line_step_cell_slow, _fast (project rows) | at least 1.28 V | 1.294 V, 1.294 V | five corners, 0 and 148 uA |
| line_step_vset_slow, _fast (project rows) | at most 15 mV | 9.7 to 13.6 mV; 29.4 to 42.9 mV, missed | five corners, 0 and 148 uA |
| line_step_recovery_slow, _fast (project rows) | at most 10 us | 0.88 to 2.18 us, 1.34 to 2.59 us | five corners, 0 and 148 uA |
| line_step_ref_ok_slow, _fast (project rows) | 0 us | 0, 0 | five corners, 0 and 148 uA |
| line_step_vss_slow (project row, stretch) | at most 30 mV | 11.3 to 134.5 mV, missed | five corners, 0 and 148 uA |
| brownout_ref_ok_drop (project row) | at most 5 us | 1.02 to 14.5 us, and no drop at fs_hot: missed | five corners |
| brownout_ref_ok_return (project row) | at most 1 % | 0.30 to 17.5 %, missed | five corners |

The quiescent row of signoff is taken in settled drowsy with the clock stopped, the last microsecond before the first exit, where the current still rises by about 0.6 uA/us after the boost; at the end of the second hold the same table reads 30.1 uA. The bias stays on in active mode, and there shunt_refill, which cannot see footer_on, sources its 20 uA into the footer. The active-mode figure is the mean current of the vcc_bias and vccd pins from 0.5 to 2.5 us after the first exit (footer on, clock stopped), read by hand from the tables of the macro runs of the same CI with `waveforms.mean_between`. It is 52.2 uA at tt, 27 C, and 45.1 to 63.3 uA at the five corners, against the specification's 40 uA, so the specification's quiescent limit fails in active mode. It stands in signoff/pending as "refill in active mode".

All four planted faults are caught. The footer driver with a stage skipped fails footer_exit_time, the layout with Q1's emitter contact moved fails LVS, the tap string with one bottom unit missing moves the model's level to 255 to 262 mV and fails model_setpoint, and the boost counter that loads one cycle short fails sequencer_bench. Load regulation (design failures, section 12), line_step_vset_fast and the two brownout rows (section 17) stand in the pending list. The crossings of the ranges are in doc/crossings.rst, where one more case stands in the pending list: the footer's peak current at ff, -20 C, 1.98 V. powerup_entry at ff, 85 C with high resistors missed there with the first amplifier and is met with the shipped one (crossing runs, section 4).

The whole-circuit deck, benches/macro.sp, holds the bias, the 16 x 16 array with its periphery, the leakage replica and the sequencer as kit gates. It starts at full supply from initial conditions, writes a checkerboard, waits for the reference, enters drowsy, holds 5 us, exits and reads back, then repeats with the inverse, in 33.7 us. Its clock runs at 10 MHz with 0.5 ns edges from shortly before each request until one cycle after drowsy_ack, and the deck fails a drowsy_ack that is high at a request or does not rise once before the exit (ack_us, 3.275 us at every run). In the CI of 2db7716 the fifteen runs took 9,411 seconds of ngspice analysis together, the longest 709 s (tt at -20 C), eight at a time on 8 cores.

## 2 Use

`signoff` is a tool that the project needs. It is installed on the machine image and is not part of the project. Only a last line of SIGNOFF PASS from it is signed off. While signoff/pending holds rows, `signoff run` ends SIGNOFF OPEN.

The commands are listed in the following table.

| Command | Effect |
|---|---|
| `make` | builds the gm/ID tables, the sequencer netlist, the stimuli and the core's GDS, then runs the whole-circuit deck at tt (three runs side by side, at 27, -20 and 85 C) and prints its figures, in about 9 minutes |
| `make check` | what CI runs: build, pytest, `signoff run` on signoff/bandgap_core.toml and signoff/housewren.toml, then prints signoff/pending |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges, outside CI (crossings/run.sh), in about 20 minutes on 8 cores |
| `make flow` | runs the sequencer through the OpenROAD flow on sky130hd into build/flow and prints its slack and routing figures, in about a minute on 2 cores (FLOW_MAX_CORES) |
| `make model-records` | runs the records too long for CI on the Verilog-A model at every corner (every trim code, 20 entries and exits, supply rejection from 1 kHz to 100 MHz) into build/model/records/, in about 2 minutes |
| `make datasheet-plots` | runs the plotted benches at tt and redraws the datasheet's curves in doc/ |
| `make bitcell-cap` | measures one cell's capacitance from vcc_mem and to ground in hold, and the replica's, into build/bitcell_cap/ (benches/bitcell_cap.sp) |
| `make doc/bandgap_core_layout.png` | redraws the layout picture from the GDS |
| `bash .ci/run` | installs make, patch and time if missing and the Python packages of requirements.txt, checks for the tools below and runs `make check` |

The machine image must provide ngspice with its Icarus bridge (ivlng), OpenVAF, Yosys with read_slang, Icarus Verilog, OpenROAD with its flow in $FLOW_HOME, Magic, Netgen, KLayout and signoff. The sky130A PDK is read from $PDK_ROOT.

## 3 Layout of the project

Leaf circuits are in cells/, one subcircuit a file, and their parents in cells/parents/. Benches are plain ngspice decks in benches/. layout/bandgap_core.py draws the bandgap core with gdstk into build/layout/, and layout/plot_layout.py draws its picture. The sequencer RTL is rtl/sequencer.sv with its testbenches in tb/. flow/synth.tcl maps it onto sky130_fd_sc_hd for the transistor netlist, and flow/run_flow.sh takes it through the OpenROAD flow. The Verilog-A model is model/housewren.va, fitted by scripts/model_fit.py. scripts/ holds the gm/ID table builder, the stimulus writer, the temperature bench's runner and the measurement scripts, which have pytest tests in tests/. Planted faults are patches in tests/faults/. crossings/ holds the crossing cases and their runner. The datasheet is doc/datasheet.rst. Design notes are in doc/: the review findings in design_review.rst, the design failures in failures.rst and the crossing runs in crossings.rst.

Measures written inside decks in ngspice's control language (settling in startup, shunt_entry, shunt_load, powerup_entry and footer_exit, the ref_ok and vset figures of brownout, the capacitances of bitcell_cap, the quadrature sums of supply_rejection, the box method of bandgap_tc, the loop gain of shunt_loop) have no pytest tests. The supply rejection measure was checked by hand on known signals only. The whole-circuit, line-step, trim, temperature-bench, sequencer, model-fit, flow and datasheet-plot scripts are Python with pytest tests, and tests/test_wire_loads.py checks the wire estimates of cells/parents/wire_loads.sp against their comments and the extraction rules of the PDK. The noise of shunt_loop is an estimate from .noise on the closed loop and has no test of its own. The leakage ratio's hold current is the slope of a line fitted to the charge through the cells, summed on the run's own time points, less the charge of the cells' capacitance to vss_mem, which is taken from the entry's rise. Below 85 C the cells leak picoamperes, and the figure printed there means nothing (no row judges it). At tt, 85 C the ratio read 4.84 with device bypass on, as the deck runs, and 3.75 with it off (signoff sim and a hand run of the same deck, schematic with the extracted core), so the figure is known to about 30 % (design failures, section 21).

ngspice drops the temperature coefficient of res_xhigh_po. bandgap_tc puts the kit's coefficient back by scaling the xhigh_po sheet resistance at each temperature. The other benches run without it at -20 and 85 C.
