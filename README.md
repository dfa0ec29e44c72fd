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

The figures below are from `bash .ci/run` on a clean clone of commit 11ada32 on 2026-12-23, with an empty HOME (`signoff run` on signoff/bandgap_core.toml and signoff/housewren.toml, 26.9 minutes wall on 8 cores). signoff/bandgap_core.toml ends SIGNOFF PASS and signoff/housewren.toml SIGNOFF OPEN, on rows of signoff/pending alone. Every figure is from the schematic, with the drawn bandgap core extracted (capacitance only) wherever a bench holds it, except the model rows, which compare the Verilog-A model with those netlists, and the flow rows, which come from the routed sequencer. doc/datasheet.rst gives the same figures by corner.

| Row | Limit | Figure | Runs |
|---|---|---|---|
| tc (bandgap_tc) | at most 60 ppm/C | 10.6 ppm/C | tt |
| setpoint_spread (setpoint) | -30 to 30 mV | -13.1 to +18.6 mV at 3 sigma | tt, 40 samples |
| trim_residual (trim, stretch) | none | -5.6 to +4.3 mV at 3 sigma | tt, 40 samples |
| startup (startup) | at most 30 us | 3.4 to 15.2 us | five corners |
| bandgap_phase_margin (bandgap_loop) | at least 50 deg | 75.7 to 86.2 deg | five corners |
| phase_margin (shunt_loop) | at least 50 deg | 56.2 to 89.6 deg | five corners, three iload points |
| psrr (supply_rejection, stretch) | at least 30 dB | 5.7 to 11.4 dB, missed | five corners |
| function_typical (macro) | 290 to 310 mV | 299.6 mV | tt |
| function_corners (macro) | 270 to 330 mV | 297.3 to 304.0 mV | five corners |
| entry_settle (macro) | at most 3 us | 2.49 to 2.62 us | five corners |
| exit (macro) | at most 50 ns | 6.0 to 9.2 ns | five corners |
| retention (macro) | 0 bit errors | 0 at every run | five corners at -20 and 85 C |
| leakage_ratio (macro) | at least 3 | 6.42, known to about a factor of two | tt, 85 C |
| quiescent (macro, vcc_bias and vccd pins) | at most 40 uA | 28.2 uA | tt |
| sequencer_bench, sequencer_reset | 0 and 0 | 0 and 0 | Icarus |
| sequencer_setup, sequencer_hold (sequencer_flow) | at least 0 ns | 2.463 ns, 0.106 ns | routed, slow and fast Liberty, 5 % derate |
| sequencer_route (sequencer_flow) | 0 violations | 0 | routed |
| model_agreement (model) | at most 3 mV | 0.07 to 0.45 mV | five corners, model fitted at each |
| model_setpoint (project row) | 270 to 330 mV | 297.5 to 304.8 mV | five corners, model |
| sequencer_model (project row) | 0 failed checks | 0 of 58 | RTL in Icarus against the model fitted at tt |
| core_balance (bandgap_core.toml, extracted core alone) | -10 to 10 mV | 1.65 to 6.52 mV | five corners |
| sequencer_transistor_boost, _ack (project rows) | 21.9 to 22.1, 32 to 33 cycles | 22.000, 32.50 cycles | five corners at -20, 27 and 85 C |
| startup_offset (project row) | at most 30 us | 3.2 to 15.7 us | five corners, -5 and +5 mV offsets |
| powerup_entry (project row) | at most 3 us | 2.56 to 2.81 us | five corners |
| vss_load (project row) | 145 to 155 pF | 149.8 pF | tt |
| regulator_entry (project row) | at most 3 us | 0.27 to 2.26 us | five corners, 0 and 148 uA |
| load_regulation (project row) | at most 8 mV | 13.4 to 27.8 mV, missed | five corners |
| footer_peak, footer_exit_time (project rows) | at most 10 mA, 10 ns | 6.9 to 8.6 mA, 6.1 to 9.4 ns | five corners |
| footer_driver_leak (project row) | at most 0.2 uA | 1.3 nA at most | five corners |
| footer_resistance (project row) | at most 2 Ohm | 1.30 to 1.95 Ohm | five corners |

All four planted faults are caught. The footer driver with a stage skipped fails footer_exit_time, the layout with Q1's emitter contact moved fails LVS, the tap string with one bottom unit missing moves the model's level to about 258 mV and fails model_setpoint, and the boost counter that loads one cycle short fails sequencer_bench. Load regulation stands in the pending list after three attempts (design failures, section 12). The crossings of the ranges are in doc/crossings.rst, where two more cases stand in the pending list: the footer's peak current at ff, -20 C, 1.98 V and powerup_entry at ff, 85 C with high resistors.

The whole-circuit deck, benches/macro.sp, holds the bias, the 16 x 16 array with its periphery, the leakage replica and the sequencer as kit gates. It starts at full supply from initial conditions, writes a checkerboard, waits for the reference, enters drowsy, holds 5 us, exits and reads back, then repeats with the inverse, in 33.7 us. Its clock runs at 10 MHz with 0.5 ns edges from shortly before each request until one cycle after drowsy_ack, and the deck fails a drowsy_ack that is high at a request or does not rise once before the exit (ack_us, 3.275 us at every run). In the CI of 11ada32 the fifteen runs took 7,530 seconds of ngspice analysis together, the longest 540 s (sf_cold at -20 C), eight at a time on 8 cores.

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
