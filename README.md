# Tolvan

Tolvan is a tunable universal biquad (low-pass, high-pass, band-pass, notch and all-pass) for the receive front end of a power-line modem, in SKY130 at 1.62 to 1.98 V and -40 to 85 C. It is a Fleischer-Tow filter of three OTRAs whose resistors are MOS-C pairs of nfet_01v8_lvt devices in triode. The pair gates are driven from resistor-string DACs, so f0 is tuned from 0.49 to 2.20 MHz at typical by a 5-bit code and Q by a 4-bit code, nominally 0.5 to 5; the fitted Q falls short of the nominal value at the high codes (datasheet section 4). Every block is a hand-written SPICE netlist of kit devices, the control logic is synthesised onto sky130_fd_sc_hd, and the filter core (three OTRAs, the pairs and the capacitors) is drawn by layout/core.py, so the whole-circuit benches simulate its Magic extraction. The datasheet is doc/datasheet.rst.

```
                 +------------------------------------------------+
  IN  ---------->| tolvan_core: OTRA1 (lossy integrator, C1)      |----> OUT
  (50 Ohm, VCM)  |             OTRA2 (middle amplifier, Cp)       |
                 |             OTRA3 (integrator, C2), 9 pairs    |
                 +------------------------------------------------+
                      ^ VAF VAQ VB            ^ GA/GB of R4A R4B R5 R6
                      |                       |
    tolvan_dac_f0 --> 3 x tolvan_buffer --> tolvan_modesw <-- ON*
    tolvan_dac_q  -->                           ^
          ^ IDAC, VBREF                         |
    tolvan_bias --> VCG VBN VBP           tolvan_ctrl <-- EN MODE[2:0] F0[4:0] Q[3:0]
          |
    tolvan_vcm ----------------------------------------------------------> VCM
```

## Results

Every figure below was made by `signoff run signoff/tolvan.toml` in the CI run on a clean clone of commit 08d5777 on 2026-12-25 (`.ci/run`, 32 minutes on eight cores) at the five corners (tt_1v80_27, ss_1v62_m40, ss_1v62_85, ff_1v98_m40, ff_1v98_85). That run ended SIGNOFF FAIL on row ringdown_q_max alone, which now stands in signoff/pending (see below), and the CI run on a clean clone of 1a75784, the same circuit, gave SIGNOFF OPEN for signoff/tolvan.toml with only rows listed in signoff/pending open and SIGNOFF PASS for signoff/tolvan_core.toml (43 minutes, while other runs shared the machine, exit 0). The whole-circuit benches simulate the Magic extraction of the drawn core, with the other blocks as schematics with estimated wire loads. signoff's table says "met on the schematic" for these rows because seven blocks in each deck (tolvan_ctrl, tolvan_bias, tolvan_vcm, both DACs, the buffers and the mode switches) have no layout, and its run notes name them; by `signoff help spec` a row is held on the schematic until every layout exists, so the label is right and no tool row is listed. The loops bench probes the core's schematic, because its probes sit on OTRA instances that the flat extraction does not have. Row model_f0 compares the Verilog-A model with the circuit, and the logic rows judge the RTL, the Yosys netlist and the routed block. f0 and Q are the poles of a second-order fit with a numerator of its own (doc/design_notes.rst section 2.9). The worst corner is named, and rows from ringdown_q_min down are the project's own.

| Row | Bench | Limit | Worst figure | At | Status |
|---|---|---|---|---|---|
| main_f0_typical | lp_tran | 0.9 to 1.1 MHz | 1.031 MHz | tt_1v80_27 | met |
| main_rejection | lp_tran | 20 dB or more | 30.3 dB | ff_1v98_85 | met |
| f0_reach_low | lp_ac | 0.8 MHz or less | 0.649 MHz | ff_1v98_85 | met |
| f0_reach_high | lp_ac | 1.25 MHz or more | 1.426 MHz | ss_1v62_m40 | met |
| f0_mismatch | mismatch, 40 samples | 10% or less | 37 of 40 within 9.79%; one at 333.7% and two with no fit, all from wrong operating points | ss, 1.62 V, 27 C | missed |
| thd_1v62 | thd | -40 dBc or less | -38.9 dBc | ss_1v62_m40 at 1.62 V | missed |
| q_bp | bp_q | 0.85 to 1.15 | 1.126 (0.953 at tt) | ss_1v62_m40 | met |
| q_sweep_f0 | q_sweep | 3% or less | 0.38% | tt_1v80_27 | met |
| notch_depth | notch | 30 dB or more | 51.7 dB | tt_1v80_27 | met |
| supply_current | supply | 1.3 mA or less | 1.278 mA with no input signal | tt_1v80_27 | met |
| otra_phase_margin | loops | 45 deg or more | 51.2 deg | ss_1v62_85 | met |
| buffer_phase_margin | loops | 45 deg or more | 67.7 deg | ff_1v98_m40 | met |
| bias_start | startup | 2 uA or more | 6.80 uA | ss_1v62_m40 | met |
| thd_1v80_stretch | thd | -50 dBc or less (stretch) | -51.3 dBc | tt_1v80_27 | met |
| noise_stretch | noise | 250 uVrms or less (stretch) | 1812 uVrms | tt_1v80_27 | missed |
| model_f0 | model | 3% or less | 1.74% | ff_1v98_85 | met |
| logic_bench | ctrl_sim | 0 failures | 0 of 8192 vectors in each of three views | | met |
| logic_reset | ctrl_reset | 0 unknown outputs | 0 | | met |
| logic_routed | ctrl_flow | 0 violations | 0 | | met |
| logic_slack | ctrl_flow | 0 ns or more | 0.34 ns (hold, fast) | | met |
| ringdown_q_min | ringdown | 3.5 or more | 4.04 | ss_1v62_85 | met |
| ringdown_q_max | ringdown | 6.5 or less | 6.74 | tt_1v80_27 | missed |
| vcm_notch_ripple | vcm_notch | 5 mVpp or less | 3.00 mVpp | ss_1v62_m40 | met |
| stopband_floor | lp_ac | none (stretch) | -26.1 dB | ss_1v62_m40 | measured |
| idac_spread | idac, 40 samples | 1.2% or less | 0.79% | ss, 1.62 V, 27 C | met |
| vaf_spread | idac, 40 samples | 1.2% or less (stretch) | 1.19% | ss, 1.62 V, 27 C | met |
| idac_room | idac | 150 mV or more | 158.9 mV | ss_1v62_85 | met |
| otra_input_current_sigma | otra_dc, 40 samples | 0.2 uA or less | 2.07 uA | ss_1v62_m40 | missed |
| otra_cm_leakage_sigma | otra_dc, 40 samples | 0.2% or less | 0.94% | ss_1v62_m40 | missed |
| otra_dc_known_answer | otra_dc, 40 samples | 0.95 to 1.05 uA | 1.02 uA | ss_1v62_m40 | met |
| out_offset_spread | mismatch, 40 samples | none (stretch) | no figure (two samples with no fit); 90 mV sigma over the other 38 | ss, 1.62 V, 27 C | measured |

Against the last landed design the revision rebuilt the f0 reference (IDAC spread 0.79% against 4.5%), added the notch and all-pass correction pairs R10 and R11 (notch 51.7 dB against 18.3 dB), and redrew the core with them. The OTRA's DC input errors, the pairs' matching, the power-up order and the whole-circuit operating point are not at their targets; what was tried is in doc/design_notes.rst section 3, and each stands in signoff/pending.

The drawn core alone is judged by `signoff run signoff/tolvan_core.toml`: zero DRC errors in KLayout and Magic, an LVS match in Netgen, the planted layout fault caught by LVS, and its own row core_lp_f0 (low-pass f0 of the core with fixed gate lines, 0.40 to 2.4 MHz) at tt_1v80_27, ss_1v62_m40 and ff_1v98_m40. The three planted faults of signoff/tolvan.toml are caught: the start-up pull-up left off (bias_start), the notch decoded as band-pass in tolvan_ctrl (logic_bench), and the balance pair's gate on VAF (model_f0). Whole-circuit operating points still need ngspice's transient fallback at some corners, which the signoff run notes and signoff/pending lists.

Every missed row stands in signoff/pending with its reason, as do the parts not built yet.

## Use

Two commands serve the project. `make` runs the whole circuit at the typical corner (benches lp_tran, lp_ac and supply) and prints their figures. `make check` is what CI runs: it builds the logic netlist and the core layout, passes the pytest tests of the measurement scripts, and runs `signoff run` on each configuration in signoff/.

```
make          # whole circuit at tt_1v80_27, prints f0, Q, rejection and supply current
make check    # tests, then signoff run on signoff/tolvan.toml and signoff/tolvan_core.toml
```

The project needs `signoff`, the sign-off command installed on the build machine, besides ngspice, Yosys (with read_slang), Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Python 3 with numpy, pytest and klayout, and the SKY130 PDK under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Rows not yet met and parts not yet built stand in signoff/pending, which CI prints after every run, so a run whose only failures are listed there ends SIGNOFF OPEN.

`make layout` draws the core into build/layout/tolvan_core.gds, and doc/core_layout.png is its picture. Other targets are `make corners` (the main benches at every corner), `make dacs` (rewrites the two string DACs from scripts/dac_strings.py), `make modes` (the largest input per mode and Q code, datasheet section 3), `make ringdown-low` (band-pass at F0 = 0 and Q code 15 with 40 mismatch samples at both cold corners), `make powerup` (a 10 us supply ramp in band-pass at F0 = 0 and Q code 15, at every corner and with 40 mismatch samples at both cold corners), `make notch-record` (notch depth and all-pass gain at Q codes 0, 7 and 15 at every corner, into records/notch.toml), `make model-maps` (f0 and Q of the Verilog-A model over every code and mode, into records/model_maps.toml), `make model-thd` (a 64-period spectrum of the model at 100 kHz with the pairs' distortion from bench pair_hd2, into records/model_thd.toml), `make ctrl-sim` (the Icarus benches of tolvan_ctrl), `make ctrl-flow` (tolvan_ctrl through the stock OpenROAD flow), `make plots` (the datasheet curves) and `make clean`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level tolvan.spice that only wires them |
| rtl/ | tolvan_ctrl.sv, the combinational control |
| flow/ | design configuration, SDC and timing script of tolvan_ctrl for the stock OpenROAD flow |
| layout/ | core.py, which draws tolvan_core with klayout.db, and picture.py |
| benches/ | ngspice decks named after the benches of the rows, and the Icarus testbenches of tolvan_ctrl |
| scripts/ | f0 and Q fit, THD, ring-down, loop gain, model bench and code maps, logic benches and flow, logic netlist writer, DAC generator, plots, results table |
| tests/ | pytest tests of the scripts, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | tolvan.toml (every row, whole circuit), tolvan_core.toml (the drawn core alone), the locked limits and the pending list |
| records/ | configurations of the runs kept outside CI (make modes, make ringdown-low, make powerup, make notch-record), and the model's code maps and THD record (make model-maps, make model-thd) |
| model/ | tolvan.va, the Verilog-A model, and its tap tables written by scripts/model_taps.py |
| doc/ | datasheet, design review table, design notes |

## Bench run times

The wall time of one run of each bench in the last CI run on a clean clone, of 45c0fee (27 minutes alone on the machine's eight cores, SIGNOFF OPEN for signoff/tolvan.toml with only rows listed in signoff/pending open, SIGNOFF PASS for signoff/tolvan_core.toml, exit 0), is given in the following table, taken from the run folders' timestamps while eight runs shared the eight cores. The spec stage took 1413 s and the three faults 174 s. With the rebuilt f0 reference more operating points converge by source stepping (bench ringdown at tt_1v80_27, F0 = 0 and 16), and the whole-circuit runs are shorter than in the landed design (loops 415 and 690 s against 925 and 991 s). Most of each whole-circuit run is still the operating point, and at most corners it is still ngspice's transient fallback.

| Bench | tt_1v80_27 | ss_1v62_m40 |
|---|---|---|
| lp_ac | 95 s | 67 s |
| lp_tran | 130 s | 125 s |
| thd | 82 s | 60 s (at 1.62 V) |
| bp_q | 126 s | 125 s |
| ringdown | 251 s | 295 s |
| loops | 415 s | 690 s |
| startup | 3 s | 2 s |
| vcm_notch | 135 s | 124 s |
| model | 74 s | 96 s |
| mismatch, one sample | | 58 s (mean of 40) |
| idac and otra_dc, one sample | | 1 to 2 s |
| q_sweep | 455 s | |
| notch | 91 s | |
| supply | 28 s | |
| noise | 32 s | |
| ctrl_flow | 60 s | |

ctrl_sim and ctrl_reset take a few seconds each. CI aims at 30 minutes. The run of 08d5777 that made the results above took 32.
