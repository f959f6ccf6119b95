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

Figures come from ngspice 45 with the kit's PSP models, junction areas from the kit's own formula, the capacitance-only extraction of ota1 (its boosters and cmfb1 included) and the schematics of every other block. Unless a row says otherwise they were printed by the clean-clone CI run of commit 15ded2b (`bash .ci/run`, `signoff run` on both configurations), whose decks are those of the present benches. The corners are typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 70 C) and fast_hot (ff, 1.32 V, 70 C).

| row | bench | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| ota1_gain (modulator configuration) | ota1_gain | at least 80 dB | 87.1 dB | 88.2 dB (1) | 84.6 dB | 84.6 dB (1) |
| ota1_gain_extracted (signoff/ota1.toml) | ota1_gain | at least 80 dB | 87.1 dB (1) | 88.2 dB (1) | 84.6 dB | 84.6 dB (4) |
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
| function_typ, function (density error, 400 cycles at 0.3 of full scale) | modulator | at most 0.01 | 0.0025 (2) | 0.0025 | 0.0025 | 0.0025 (3) |
| power | modulator | at most 50 uW at typ | 31.1 uW (2) | 22.1 uW | 28.0 uW | 45.2 uW (3) |
| vg1_level, vg2_level | modulator | 0.25 to 0.35 V | 0.300, 0.299 V (2) | 0.299, 0.300 V | 0.300, 0.306 V | 0.301, 0.308 V (3) |
| short_vg1_level | short_mode | 0.25 to 0.35 V | 0.299 V (5) | 0.299 V (5) | 0.300 V (5) | 0.300 V (5) |

(1) The CI run of 15ded2b printed no gain at slow_cold in the modulator configuration, because the bench's operating point failed on the extracted ota1. The bench now ramps its supply from zero. The clean-clone CI run of c1bf518 printed 87.1, 88.2, 84.6 and 84.6 dB in the modulator configuration, and the same stb, int1_settle, startup and offset figures as the run of 15ded2b. The other figures marked (1) come from `signoff sim signoff/modulator.toml ota1_gain --corner slow_cold,fast_hot` and `signoff sim signoff/ota1.toml ota1_gain --corner slow_cold,typ` on commit c1bf518 (fast_hot read 84.6 dB there).

(4) `signoff sim signoff/ota1.toml ota1_gain --corner fast_hot` before the supply ramp was added to the bench.

(5) The clean-clone CI run of c1bf518, with the present step control over 70 cycles (3,802 to 4,390 iterations a cycle, 576 to 663 s).

(2) From the modulator bench on the schematic of ota1 with the sine pacers of step-control attempt 2 (doc/design_failures.rst), `signoff sim signoff/modulator.toml modulator --corner typ`. The CI run of 15ded2b was ended before its typ run finished.

(3) From the modulator bench on the schematic of ota1 with attempt 3, `signoff sim signoff/modulator.toml modulator --corner fast_hot`. In the CI run of 15ded2b (attempt 5) the fast_hot run stopped in cycle 288 with "timestep too small". The slow_cold and slow_hot figures are that CI run's.

The whole-circuit figures were therefore made with earlier step controls than the present one (attempt 7, breakpoints after both clock edges), which no 400-cycle run had finished when this was written; the clean-clone CI run of the present commit gives them. Every phase margin is the lower of the phase 1 and phase 2 results. The booster margins on the schematic before drawing were 53.7 to 54.9 deg (booster_n) and 56.6 to 57.8 deg (booster_p) at the four corners; the drawn ota1 lowers booster_p's by about 5 deg. signoff/ota1.toml passes with zero DRC errors in the kit's deck, an LVS match, 24,616 um² and 918 fF of wiring. tools/kit_rules.py finds the farthest N+ point 10.6 um from a substrate tie and no wide line beside a neighbour within its rule. The offset before trim has a systematic part of about -1.2 mV at every corner.

The trim steps are 1.52 to 1.77 mV at 0 C, where the plan asks for 1.5 mV, and grow with temperature as planned. The crossings of doc/crossings.rst meet every row except one numerical stop, and the DC sweep of doc/dc_sweep.rst has not been run to the end (both in signoff/pending).

## Simulation time

Every transistor-level bench drives clk from a pulse source with 5 ns edges. The kit's MOS model is compiled Verilog-A without Newton limiting, so a time step of half a nanosecond or more across a logic edge can diverge, and ngspice then retries every shorter step from the diverged guess. Pacers on nodes of their own hold the step short where the logic switches (benches/pacer.spice): a sine on a capacitor limits the step through its truncation error for 25 ns after each clock edge (about 0.2 ns) and while the comparator regenerates (about 0.08 ns). The whole-circuit bench also places breakpoints 0.25 ns apart for 25 ns after each clock edge and 5 ns apart through the supply ramp, because the sine pacers alone let Newton diverge about once in 300 cycles where the logic and the comparator switch. doc/design_failures.rst records the seven attempts.

clkgen now has 72 transistors (194 before), and the whole circuit 333. 89 % of the CPU time is the evaluation of the PSP devices, about 1.3 ms an iteration.

| run | step control | CPU seconds | Newton iterations a cycle |
|---|---|---|---|
| first cut, typ, 13 cycles | typed clock corners 0.25 ns apart for 25 ns | about 120 | 3,470 |
| typ, 13 cycles | attempt 1, breakpoints 0.5 ns apart for 15 ns | 31 | 1,388 |
| typ, 410 cycles, schematic ota1 | attempt 2, sine pacers | 1,287 | 1,854 |
| slow_hot, 410 cycles, schematic ota1 | attempt 3, sine and latch pacers | 1,338 | 2,134 |
| fast_hot, 410 cycles, schematic ota1 | attempt 3 | 1,433 | 2,319 |
| slow_cold, 410 cycles, clean-clone CI | attempt 5 | 2,019 | 2,232 |
| slow_hot, 410 cycles, clean-clone CI | attempt 5 | 1,969 | 2,133 |
| typ, 11 cycles | attempt 7, the present one | 102 | 4,424 |

Each run is one ngspice thread on a machine loaded with 6 to 12 other runs, which inflates the CPU time. The present step control costs about 4,400 iterations a cycle, so the modulator bench takes about 45 minutes of CPU a corner, against the targets of 2,000 iterations and 15 minutes (signoff/pending). In the clean-clone CI run of c1bf518 short_mode took 576 to 663 s a corner with the present step control, and in the run of 15ded2b each offset sample 32 to 46 s (mean 34 to 41 s at the four corners; 36 to 55 s in the run of c1bf518, with the whole-circuit runs beside it). Single runs with `signoff sim` at typ took 71 s for stb, 15 s for clkgen at fast_hot, 36 s for ota1_gain at fast_hot, and 348 s for int1_settle, startup and ota1_gain together. The whole of CI therefore needs about 300 CPU-minutes, above the 200 planned, and about an hour on 8 cores.

## Use

Set-up on a fresh machine needs ngspice 45 with OSDI, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with pytest, NumPy and the klayout module, and signoff. signoff is the project's sign-off tool and is required: only a run whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the whole circuit at typical, printing its ones density and power |
| `make layout` | draws ota1 in Magic and writes build/layout/ota1.gds |
| `make test` | what CI runs: builds every netlist and the layout, runs the tests in tests/, measures LU.b and the wide-line spaces on the ota1 GDS (tools/kit_rules.py), then runs `signoff run` on each configuration in signoff/ side by side and prints each report whole, signoff/modulator.toml first |
| `make dc_sweep` | the whole circuit at five DC inputs from -0.45 to +0.45 of full scale at every corner, recorded in doc/dc_sweep.rst (about 15 CPU-hours) |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (crossings/crossings.toml), recorded in doc/crossings.rst |

`.ci/run` installs what CI needs and calls `make test`. Each configuration's report ends in its own verdict line.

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
