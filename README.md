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

Every block exists on transistors, and ota1 with its boosters and cmfb1 is drawn in Magic (layout/ota1.tcl, picture in layout/ota1.png), so every bench simulates its capacitance-only extraction. The other blocks are simulated from their schematics. The Python model with its SNDR and agreement rows, the SystemVerilog trim search with its flow, and the planted faults that go with them are not built yet. signoff/pending lists each of them and every row that is not met.

## Results

Figures come from ngspice 45 with the kit's PSP models, junction areas from the kit's own formula, the capacitance-only extraction of ota1 (its boosters and cmfb1 included) and the schematics of every other block. Unless a row says otherwise they were printed by the clean-clone CI run of commit b4587d2 (`bash .ci/run` with an empty HOME, `signoff run` on both configurations), whose benches are the present ones. The corners are typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 70 C) and fast_hot (ff, 1.32 V, 70 C).

| row | bench | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| ota1_gain (modulator configuration) | ota1_gain | at least 80 dB | 87.1 dB | 88.2 dB | 84.6 dB | 84.6 dB |
| ota1_gain_extracted (signoff/ota1.toml) | ota1_gain | at least 80 dB | 87.1 dB | 88.2 dB | 84.6 dB | 84.6 dB |
| int1_settle | int1_settle | at most 1500 ns | 562 ns | 711 ns | 655 ns | 450 ns |
| pm_int1 | stb | at least 55 deg | 79.8 | 83.3 | 81.7 | 78.5 |
| pm_int2 | stb | at least 55 deg | 79.7 | 85.4 | 82.1 | 78.3 |
| pm_boost_n1, n2 | stb | at least 45 deg | 53.0, 52.3 | 53.0, 52.3 | 53.5, 52.8 | 52.5, 51.9 |
| pm_boost_p1, p2 | stb | at least 45 deg | 54.2, 52.0 | 54.6, 52.2 | 53.9, 51.5 | 53.4, 51.0 |
| pm_cmfb1 | stb | at least 45 deg | 86.3 | 84.7 | 85.1 | 86.2 |
| pm_cmfb2 | stb | at least 45 deg | 79.6 | 76.8 | 79.4 | 79.7 |
| startup | startup | at most 50 us | 11.9 us | 12.9 us | 11.9 us | 11.9 us |
| vg1_after_reset, vg2_after_reset | startup | 0.25 to 0.35 V | 0.299, 0.303 V | 0.299, 0.300 V | 0.299, 0.306 V | 0.300, 0.309 V |
| offset_before_trim, 3 sigma of 20 seeds | offset | within ±23 mV | -2.94 to 0.61 mV | -2.81 to 0.70 mV | -2.99 to 0.43 mV | -3.13 to 0.46 mV |
| offset_after_trim, 20 seeds | offset | within ±3 mV | -0.82 to 0.91 mV | -0.71 to 0.85 mV | -1.07 to 1.04 mV | -1.01 to 1.07 mV |
| trim step, mean of the five bits | offset | | 1.71 to 1.96 mV | 1.52 to 1.77 mV | 1.96 to 2.21 mV | 2.04 to 2.28 mV |
| carry step 01111 to 10000 | offset | | 0.90 to 1.08 LSB | 0.89 to 1.10 LSB | 0.90 to 1.07 LSB | 0.91 to 1.07 LSB |
| trim range | offset | | ±26.5 to ±30.4 mV | ±23.6 to ±27.5 mV | ±30.4 to ±34.3 mV | ±31.7 to ±35.5 mV |
| clkgen_gap, clkgen_select_gap | clkgen | at least 2 ns | 4.33, 4.44 ns | 8.03, 8.32 ns | 7.83, 8.08 ns | 2.92, 2.97 ns |
| clkgen_lead | clkgen | at least 0.5 ns | 1.78 ns | 3.22 ns | 3.14 ns | 1.09 ns |
| clkgen_dac_overlap | clkgen | at most 0.1 V | 0.005 V | 0.004 V | 0.003 V | 0.006 V |
| clkgen_rstc | clkgen | at least 1 ns | 4.9 ns | 9.2 ns | 8.9 ns | 3.2 ns |
| clkgen_logic | clkgen | 0 | 0 | 0 | 0 | 0 |
| function_typ, function (density error, 400 cycles at 0.3 of full scale) | modulator | at most 0.01 | 0.0025 | 0.0025 | 0.0025 | 0.0025 |
| power | modulator | at most 50 uW at typ | 31.1 uW | 22.1 uW | 28.0 uW | 45.2 uW |
| vg1_level, vg2_level | modulator | 0.25 to 0.35 V | 0.300, 0.303 V | 0.299, 0.300 V | 0.300, 0.306 V | 0.300, 0.309 V |
| short_vg1_level | short_mode | 0.25 to 0.35 V | 0.300 V (1) | 0.299 V | 0.300 V | 0.300 V |

(1) short_mode at typ stopped with "timestep too small" 9.75 ns after the rising clock edge that starts its 44th cycle after reset, and its rerun with the edge breakpoints shifted by half their spacing ran to the end (reruns = 1). No other run of this CI run stopped.

The clean-clone CI run of 13053ec (step-control attempt 8, breakpoints 0.5 ns apart after both edges) printed the same figures in every row to the digits shown, except a fast_hot density of 0.6500 against an ideal 0.6500 (error 0), where the present control reads 0.6475, and a short_vg1_level of 0.299 V at typ. Its modulator runs took 2,180 to 2,307 s (2,393 to 2,568 iterations a cycle).

Every phase margin is the lower of the phase 1 and phase 2 results. The booster margins on the schematic before drawing were 53.7 to 54.9 deg (booster_n) and 56.6 to 57.8 deg (booster_p) at the four corners; the drawn ota1 lowers booster_p's by about 5 deg. signoff/ota1.toml passes with zero DRC errors in the kit's deck, an LVS match, 24,616 um² and 918 fF of wiring. tools/kit_rules.py finds the farthest N+ point 10.6 um from a substrate tie and no wide line beside a neighbour within its rule. The offset before trim has a systematic part of about -1.2 mV at every corner.

The trim steps are 1.52 to 1.77 mV at 0 C, where the plan asks for 1.5 mV, and grow with temperature as planned. The crossings of doc/crossings.rst meet every row. The DC sweep of doc/dc_sweep.rst has run 16 of its 20 cases with the present bench, all five inputs at typ among them: every density is within 0.0025 of the ideal loop's, power moves by under 0.02 uW with the input, and no run stopped. The four cases not yet run are in signoff/pending.

## Simulation time

Every transistor-level bench drives clk from a pulse source with 5 ns edges. The kit's MOS model is compiled Verilog-A without Newton limiting, and ngspice starts every retry of a failed step from the last, diverged Newton iterate (its OSDI load evaluates the devices at that iterate, and no predictor brings back the last accepted point), so one diverged step ends a run with "timestep too small". The benches therefore hold the step short where the logic switches. The whole-circuit bench (benches/modulator.py) places breakpoints for 25 ns after each clock edge, 0.25 ns apart after a rising edge and 0.5 ns apart after a falling one, and 5 ns apart through the supply ramp; ngspice restarts its step at a tenth of the gap after each. A pacer on nodes of its own (benches/pacer.spice) runs a sine while the comparator regenerates, and the run ends 1 ns into the clock edge after its last cycle. Every stop seen with this kind of control came 7.5 to 10 ns after a rising edge, on a breakpoint, where the comparator has fired and clkgen's new phase arrives, and a run with other steps went through the same place. So a run that stops with "timestep too small" is run once more from the start with every edge breakpoint half a spacing later, and prints reruns = 1. The other transistor benches use sine pacers after each edge. doc/design_failures.rst records the nine attempts.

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

Iterations a cycle count the supply ramp and the ten reset cycles with the cycles after reset, so short runs read higher. The present control costs about 3,000 iterations a cycle and 46 to 49 minutes of CPU a corner, against the targets of 2,000 iterations and 15 minutes (signoff/pending); at 2.0 ms an iteration, 15 minutes would allow about 1,100 iterations a cycle.

In the clean-clone CI run of b4587d2 (one ngspice thread a run, four runs of the DC sweep beside it) the benches took: modulator 2,762 to 2,960 s a corner, short_mode 561 to 932 s, offset 33.5 to 50.2 s a sample (mean 38.0 to 42.3 s at the four corners, 3,157 s for the 80), int1_settle 424 to 444 s, startup 252 to 397 s, stb 184 to 361 s, ota1_gain 93 to 103 s and clkgen 15 to 22 s a corner (wall time of each run for the decks). In the run of 13053ec, without other runs beside it, an offset sample took 30.5 to 42.1 s (mean 33.6 to 39.0 s). The whole of CI took 20,514 s of CPU (342 minutes) and 73 minutes on 8 cores, against the 200 CPU-minutes planned; the run of 13053ec took 16,335 s (272 minutes) and 53 minutes.

## Use

Set-up on a fresh machine needs ngspice 45 with OSDI, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with pytest, NumPy and the klayout module, and signoff. signoff is the project's sign-off tool and is required: only a run whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the whole circuit at typical, printing its ones density and power |
| `make layout` | draws ota1 in Magic and writes build/layout/ota1.gds |
| `make test` | what CI runs: builds every netlist and the layout, runs the tests in tests/, measures LU.b and the wide-line spaces on the ota1 GDS (tools/kit_rules.py), then runs `signoff run` on each configuration in signoff/ side by side and prints each report whole, signoff/modulator.toml first |
| `make dc_sweep` | the whole circuit at five DC inputs from -0.45 to +0.45 of full scale at every corner, recorded in doc/dc_sweep.rst (about 16 CPU-hours) |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (crossings/crossings.toml), recorded in doc/crossings.rst |

`.ci/run` installs what CI needs and calls `make test`. Each configuration's report ends in its own verdict line. In the clean-clone CI run of b4587d2 (exit 0) they were `SIGNOFF OPEN modulator (not signed off)`, with only the rows of signoff/pending open, and then, as the last line, `SIGNOFF PASS ota1`. The modulator configuration is therefore not signed off until the pending rows are built and met.

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of every leaf cell, and cells/trimdac.py, which types out the regular DAC array beside its sheet |
| spice/ | hand-written integrators and the top cell `modulator` |
| layout/ | the Magic script of ota1, its make rules and the picture script |
| benches/ | ngspice decks, the pacer subcircuits, and the command benches with their measurement code |
| model/ | the ideal second-order loop and the power-up trim search |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
| tools/ | the own check of two kit rules and the sweeps outside CI |
| tests/ | tests of the measurement code, cases and the planted faults |
| doc/ | the design review, the design failures, the DC sweep and the crossings |
