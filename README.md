# ECG delta-sigma modulator on IHP SG13G2

A second-order, single-bit switched-capacitor delta-sigma modulator for the ECG channel of a wearable patch. It samples at 256 kHz, delivers one bit at OSR 128 for a band of 0.5 Hz to 1 kHz, and runs from 1.08 to 1.32 V over 0 to 70 C on sg13_lv MOS devices and cap_cmim capacitors. The first integrator is built around a gain-boosted folded-cascode OTA with PMOS inputs, in which each of the four cascodes is held by its own five-transistor booster. The second integrator uses the same folded cascode without boosters. A StrongARM latch quantizes, a beta multiplier with start-up biases every branch, and a 5-bit current DAC in the first OTA trims its offset.

```
 inp,inn ──TG──┐
 refp,refn ─TG─ Cs1 ─NMOS─ ota1 (4 boosters, cmfb1) ─ s1 ─TG─ Ca2 ─ ota2 (cmfb2) ─ s2 ─ comparator ─ bs
                              │        Cint1                Cb2        Cint2                │
                        trimdac ◄── trim[4:0]                                               │
 clk ─ clkgen (kit cells) ─ phases, early phases, DAC selects ◄──────── decision ───────────┘
 bias (beta multiplier) ─ every branch
```

Every block exists on transistors, and ota1 with its boosters and cmfb1 is drawn in Magic (layout/ota1.tcl, picture in doc/ota1_layout.png), so every bench simulates its capacitance-only extraction. The other blocks are simulated from their schematics. A Python model of the loop (model/) takes its parameters from block simulations at each corner and gives the SNDR, and rtl/trim_search.sv searches the trim code at power-up, checked in Icarus against the same search in Python and taken through the stock OpenROAD flow on sg13g2_stdcell. doc/datasheet.rst is the reference manual. signoff/pending lists what is still not met.

## Results

Figures come from ngspice 45 with the kit's PSP models, junction areas from the kit's own formula, the capacitance-only extraction of ota1 (its boosters and cmfb1 included) and the schematics of every other block. Unless a row says otherwise they were printed by the clean-clone CI run of commit 827060a (`bash .ci/run` with an empty HOME, `signoff run` on both configurations). The view column says where a figure comes from: extracted (the extracted ota1 with the other blocks on their schematics, which signoff's own report calls schematic), model (the Python model with parameters from block simulations of that view at the same corner) or logic. The corners are typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 70 C) and fast_hot (ff, 1.32 V, 70 C).

| row | bench | view | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|---|
| ota1_gain (modulator configuration) | ota1_gain | extracted | at least 80 dB | 87.8 dB | 88.9 dB | 85.3 dB | 85.4 dB |
| ota1_gain_extracted (signoff/ota1.toml) | ota1_gain | extracted | at least 80 dB | 87.8 dB | 88.9 dB | 85.3 dB | 85.4 dB |
| int1_settle | int1_settle | extracted | at most 1500 ns | 923 ns | 1144 ns | 1092 ns | 753 ns |
| pm_int1 | stb | extracted | at least 55 deg | 84.5 | 85.9 | 85.3 | 83.8 |
| pm_int2 | stb | extracted | at least 55 deg | 79.7 | 85.4 | 82.1 | 78.3 |
| pm_boost_n1, n2 | stb | extracted | at least 45 deg | 54.8, 53.9 | 55.0, 54.0 | 55.3, 54.4 | 54.3, 53.4 |
| pm_boost_p1, p2 | stb | extracted | at least 45 deg | 52.2, 49.6 | 52.7, 50.0 | 51.9, 49.1 | 51.2, 48.6 |
| pm_cmfb1 | stb | extracted | at least 45 deg | 87.4 | 85.9 | 87.0 | 87.4 |
| pm_cmfb2 | stb | extracted | at least 45 deg | 79.7 | 76.9 | 79.5 | 79.7 |
| startup | startup | extracted | at most 50 us | 11.9 us | 13.5 us | 11.9 us | 11.9 us |
| vg1_after_reset, vg2_after_reset | startup | extracted | 0.25 to 0.35 V | 0.299, 0.302 V | 0.299, 0.299 V | 0.300, 0.305 V | 0.300, 0.308 V |
| offset_before_trim, 3 sigma of 20 seeds | offset | extracted | within ±23 mV | -2.58 to 1.02 mV | -2.60 to 1.25 mV | -2.69 to 0.91 mV | -2.64 to 0.78 mV |
| offset_after_trim, 20 seeds | offset | extracted and model search | within ±3 mV | -0.81 to 0.89 mV | -0.60 to 0.83 mV | -0.93 to 0.96 mV | -0.98 to 1.02 mV |
| trim step, mean of the five bits | offset | extracted | | 1.59 to 1.82 mV | 1.44 to 1.68 mV | 1.69 to 2.07 mV | 1.87 to 2.10 mV |
| carry step 01111 to 10000 | offset | extracted | | 0.86 to 1.10 LSB | 0.85 to 1.12 LSB | 0.87 to 1.09 LSB | 0.88 to 1.08 LSB |
| trim range | offset | extracted | | ±24.7 to ±28.2 mV | ±22.4 to ±26.0 mV | ±26.3 to ±32.2 mV | ±29.1 to ±32.6 mV |
| sndr, -6 dBFS, 0.5 Hz to 1 kHz | model_sndr | model | at least 78 dB | 78.90 dB | 79.32 dB | 78.62 dB | 78.21 dB |
| sndr_stretch (printed, gates nothing) | model_sndr | model | at least 86 dB at typ | 78.90 dB | | | |
| clkgen_gap, clkgen_select_gap | clkgen | schematic | at least 2 ns | 4.33, 4.44 ns | 8.03, 8.32 ns | 7.83, 8.08 ns | 2.92, 2.97 ns |
| clkgen_lead | clkgen | schematic | at least 0.5 ns | 1.78 ns | 3.22 ns | 3.14 ns | 1.09 ns |
| clkgen_dac_overlap | clkgen | schematic | at most 0.1 V | 0.005 V | 0.004 V | 0.003 V | 0.006 V |
| clkgen_rstc | clkgen | schematic | at least 1 ns | 4.9 ns | 9.2 ns | 8.9 ns | 3.2 ns |
| clkgen_logic | clkgen | schematic | 0 | 0 | 0 | 0 | 0 |
| function_typ, function (density error, 400 cycles at 0.3 of full scale) | modulator | extracted | at most 0.01 | 0.0025 | 0.0025 | 0 | 0.0025 |
| agreement (model against transistors, same 400 cycles) | modulator | model and extracted | at most 0.01 | 0 | 0 | 0 | 0 |
| power | modulator | extracted | at most 50 uW at typ | 31.1 uW | 22.1 uW | 28.0 uW | 45.2 uW |
| vg1_level, vg2_level | modulator | extracted | 0.25 to 0.35 V | 0.299, 0.302 V | 0.299, 0.299 V | 0.300, 0.305 V | 0.300, 0.308 V |
| short_vg1_level | short_mode | extracted | 0.25 to 0.35 V | 0.299 V | 0.299 V | 0.300 V | 0.300 V |

| row | bench | view | limit | figure |
|---|---|---|---|---|
| trim_bench | trim_bench | logic, Icarus with the Python loop model | 0 failures | 0 failures in 34 searches (817,288 cycles) |
| trim_reset | trim_bench | logic | 0 unknown outputs | 0 |
| trim_setup_slack | trim_flow | routed, slow and fast corners, 5 % derate | at least 0 ns | 1952.06 ns |
| trim_hold_slack | trim_flow | routed | at least 0 ns | 0.179 ns (fast corner) |
| trim_route | trim_flow | routed | 0 violations | 0 (routing, antenna and the kit's DRC deck without density) |

Every phase margin is the lower of the phase 1 and phase 2 results. signoff/ota1.toml passes with zero DRC errors in the kit's deck, an LVS match, 24,616 um² and 1,027 fF of wiring, and tools/kit_rules.py finds the farthest N+ point 10.6 um from a substrate tie and no wide line beside a neighbour within its rule. All four planted faults are caught: the copied clkgen capacitor (clkgen_gap), the dropped substrate tie in the ota1 layout, the halved sampling capacitor (sndr, through the model's own block simulation) and the trim search threshold (trim_bench).

The model and the transistors give the same ones density at every corner (model_difference 0), and the transistors are within 0.0025 of the ideal loop. The SNDR row is met with about 0.2 dB to spare at fast_hot, after six attempts on ota1's noise (doc/design_failures.rst), and its thermal and flicker lines are estimates from .noise; doc/datasheet.rst gives the noise budget as simulated. The stretch row is printed and gates nothing. doc/sndr_sweep.rst gives SNDR against input level.

The input pair, now 120 um wide, raised gm1, so the trim steps at 0 C are 1.44 to 1.68 mV and the smallest trim range is ±22.4 mV, below the plan's ±23.25 mV, while the offset before trim stays within -2.60 to 1.25 mV (3 sigma). One sample at slow_hot (sample 6) read its held-phase scale as 0.87 against 1.01 to 1.04 for every other sample, so its trim steps read about 12 % low; this was not investigated further. The DC sweep of doc/dc_sweep.rst ran all 20 cases with the bench before the model was added to it: every density is within 0.0025 of the ideal loop's, and slow_hot at -0.20 stopped once and went through on its rerun. make crossings was run again with the resized ota1 (commit f244772): every row of ota1_gain, stb, int1_settle, startup and clkgen is met at all five crossings (doc/crossings.rst).

## Simulation time

Every transistor-level bench drives clk from a pulse source with 5 ns edges. The kit's MOS model is compiled Verilog-A without Newton limiting, and ngspice starts every retry of a failed step from the last, diverged Newton iterate (its OSDI load evaluates the devices at that iterate, and no predictor brings back the last accepted point), so one diverged step ends a run with "timestep too small". The benches therefore hold the step short where the logic switches. The whole-circuit bench (benches/modulator.py) places breakpoints for 25 ns after each clock edge, 0.25 ns apart after a rising edge and 0.5 ns apart after a falling one, and 5 ns apart through the supply ramp; ngspice restarts its step at a tenth of the gap after each. A pacer on nodes of its own (benches/pacer.spice) runs a sine while the comparator regenerates, and the run ends 1 ns into the clock edge after its last cycle. Every stop seen with this kind of control came 7.5 to 21 ns after a rising edge, where the comparator has fired and clkgen's new phase arrives, and a run with other steps went through the same place. So a run that stops with "timestep too small" is run once more from the start with every edge breakpoint half a spacing later, and prints reruns = 1. The other transistor benches use sine pacers after each edge. doc/design_failures.rst records the nine attempts.

clkgen has 72 transistors (194 before), and the whole circuit 333. In a 13-cycle run at typ on an otherwise idle machine 111 of 130 s went to loading the matrix, which is the evaluation of the PSP devices: 2.0 ms an iteration.

| run | step control | CPU seconds | Newton iterations a cycle |
|---|---|---|---|
| first cut, typ, 13 cycles | typed clock corners 0.25 ns apart for 25 ns | about 120 | 3,470 |
| typ, 13 cycles | attempt 1, breakpoints 0.5 ns apart for 15 ns | 31 | 1,388 |
| typ, 410 cycles, schematic ota1 | attempt 2, sine pacers | 1,287 | 1,854 |
| slow_hot, fast_hot, 410 cycles, schematic ota1 | attempt 3, sine and latch pacers | 1,338, 1,433 | 2,134, 2,319 |
| slow_cold, slow_hot, 410 cycles, clean-clone CI | attempt 5 | 2,019, 1,969 | 2,232, 2,133 |
| typ, 13 cycles, idle machine | attempt 7, breakpoints 0.25 ns apart and sine pacers | 130 | 4,312 |
| four corners, 410 cycles, clean-clone CI of 13053ec | attempt 8, breakpoints 0.5 ns apart | 2,180 to 2,307 | 2,393 to 2,568 |
| four corners, 410 cycles, clean-clone CI of b4587d2 | attempt 9, the present one | 2,762 to 2,960 | 2,961 to 3,103 |
| four corners, 70 cycles (short_mode), clean-clone CI of b4587d2 | attempt 9 | 561 to 932 (typ ran twice) | 3,120 to 3,682 |
| four corners, 410 cycles, clean-clone CI of 827060a (ota1 resized for noise) | attempt 9 | 2,304 to 2,389 | 2,924 to 3,073 |
| four corners, 70 cycles (short_mode), clean-clone CI of 827060a | attempt 9 | 404 to 496 | 3,055 to 3,632 |

Iterations a cycle count the supply ramp and the ten reset cycles with the cycles after reset, so short runs read higher. The present control costs about 3,000 iterations a cycle and 38 to 40 minutes of CPU a corner, against the targets of 2,000 iterations and 15 minutes (signoff/pending); at 2.0 ms an iteration, 15 minutes would allow about 1,100 iterations a cycle.

In the clean-clone CI run of 827060a (one ngspice thread a run, 8 cores, with a make sndr_sweep at the lowest priority beside it for its first 20 minutes) the benches took: modulator 2,304 to 2,389 s a corner for the transistors and 44 to 49 s for the model's block simulations and run, short_mode 404 to 496 s, offset 32.7 to 37.6 s a sample (2,807 s for the 80), model_sndr 56 to 59 s, trim_bench 42 s, trim_flow 247 s, and for the decks (wall time of each run) int1_settle 236 to 241 s, startup 182 to 260 s, stb 91 to 187 s, ota1_gain 61 to 66 s and clkgen 11 to 12 s a corner. The whole of CI took 17,795 s of CPU (297 minutes) and 54 minutes on 8 cores, against the 200 CPU-minutes planned (signoff/pending). A second clean-clone CI run, of c124254 (the model's wrdata reader shared with the benches), printed the same value for every row and took 17,467 s of user CPU (292 minutes) and 54 minutes, with the modulator at 2,223 to 2,371 s a corner. The run of b4587d2 took 20,514 s (342 minutes) and 73 minutes with four DC-sweep runs beside it.

## Use

Set-up on a fresh machine needs ngspice 45 with OSDI, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with pytest, NumPy, the klayout module and cocotb, Icarus Verilog, Yosys and OpenROAD-flow-scripts in $FLOW_HOME, and signoff. matplotlib is needed only for `make datasheet`. signoff is the project's sign-off tool and is required: only a run whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the whole circuit at typical, printing its ones density and power |
| `make layout` | draws ota1 in Magic and writes build/layout/ota1.gds |
| `make test` | what CI runs: builds every netlist and the layout, runs the tests in tests/, measures LU.b and the wide-line spaces on the ota1 GDS (tools/kit_rules.py), then runs `signoff run` on each configuration in signoff/ side by side and prints each report whole, signoff/modulator.toml first |
| `make dc_sweep` | the whole circuit at five DC inputs from -0.45 to +0.45 of full scale at every corner, recorded in doc/dc_sweep.rst (about 16 CPU-hours) |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (crossings/crossings.toml), recorded in doc/crossings.rst |
| `make sndr_sweep` | SNDR against input level on the model at typ and fast_hot, recorded in doc/sndr_sweep.rst |
| `make datasheet RUN=...` | the plots of doc/datasheet.rst from the spec folder of a signoff run and the SNDR sweep |

`.ci/run` installs what CI needs and calls `make test`. Each configuration's report ends in its own verdict line. In the clean-clone CI run of 827060a (exit 0) they were `SIGNOFF PASS modulator` and then, as the last line, `SIGNOFF PASS ota1`. signoff/pending keeps the project's own open rows (the CPU of the whole-circuit bench and the risk of a second numerical stop in one run), which no signoff check judges.

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of every leaf cell, and cells/trimdac.py, which types out the regular DAC array beside its sheet |
| spice/ | hand-written integrators and the top cell `modulator` |
| layout/ | the Magic script of ota1, its make rules and the picture script |
| rtl/ | the trim search in SystemVerilog |
| flow/ | the OpenROAD flow settings and constraints of the trim search |
| benches/ | ngspice decks, the pacer subcircuits, the command benches with their measurement code, the trim search testbench and the flow script |
| model/ | the ideal second-order loop, the modulator model with its block simulations and spectrum, and the power-up trim search |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
| tools/ | the own check of two kit rules, the sweeps outside CI and the datasheet plots |
| tests/ | tests of the measurement code, cases and the planted faults |
| doc/ | the datasheet and its plots, the design review, the design failures, the DC sweep, the SNDR sweep and the crossings |
