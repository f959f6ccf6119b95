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

Every block exists on transistors, and ota1 with its boosters and cmfb1 is drawn in Magic (layout/ota1.tcl, picture in doc/ota1_layout.png), so every bench simulates its capacitance-only extraction. The kit's Magic rules give n-wells no capacitance, so tools/nwell.py lists every n-well of the drawn ota1 with its net and the kit's junction capacitance, and every bench adds the wells on inner nets (tail and vrp) from build/layout/ota1_wells.spice. The other blocks are simulated from their schematics. A Python model of the loop (model/) takes its parameters from block simulations at each corner and gives the SNDR, and rtl/trim_search.sv searches the trim code at power-up, checked in Icarus against the same search in Python and taken through the stock OpenROAD flow on sg13g2_stdcell. doc/datasheet.rst is the reference manual. signoff/pending lists what is still not met.

## Results

Figures come from ngspice 45 with the kit's PSP models, junction areas from the kit's own formula, the capacitance-only extraction of ota1 (its boosters and cmfb1 included) with its n-well capacitance added, and the schematics of every other block. Unless a row says otherwise they were printed by the clean-clone CI run of commit fe7d58c (`bash .ci/run` with an empty HOME, `signoff run` on both configurations). The view column says where a figure comes from: extracted (the extracted ota1 with the other blocks on their schematics, which signoff's own report calls schematic), model (the Python model with parameters from block simulations of that view at the same corner) or logic. The corners are typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 70 C) and fast_hot (ff, 1.32 V, 70 C).

| row | bench | view | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|---|
| ota1_gain (modulator configuration) | ota1_gain | extracted | at least 80 dB | 86.7 dB | 87.9 dB | 84.2 dB | 84.5 dB |
| ota1_gain_extracted (signoff/ota1.toml) | ota1_gain | extracted | at least 80 dB | 86.7 dB | 87.9 dB | 84.2 dB | 84.5 dB |
| ota1_headroom (project row) | ota1_gain | extracted | at least 50 mV | 64.9 mV | 62.0 mV | 58.9 mV | 61.6 mV |
| int1_settle | int1_settle | extracted | at most 1500 ns | 939 ns | 1161 ns | 1109 ns | 775 ns |
| pm_int1 | stb | extracted | at least 55 deg | 84.9 | 85.8 | 85.6 | 84.3 |
| pm_int2 | stb | extracted | at least 55 deg | 79.7 | 85.5 | 82.2 | 78.4 |
| pm_boost_n1, n2 | stb | extracted | at least 45 deg | 67.2, 67.2 | 67.0, 67.0 | 67.6, 67.6 | 67.4, 67.4 |
| pm_boost_p1, p2 | stb | extracted | at least 45 deg | 80.9, 80.9 | 78.5, 78.5 | 80.4, 80.3 | 82.4, 82.4 |
| pm_cmfb1 | stb | extracted | at least 45 deg | 87.4 | 86.9 | 87.4 | 87.5 |
| pm_cmfb2 | stb | extracted | at least 45 deg | 79.7 | 77.0 | 79.6 | 79.8 |
| startup | startup | extracted | at most 50 us | 12.3 us | 16.0 us | 14.8 us | 11.9 us |
| vg1_after_reset, vg2_after_reset | startup | extracted | 0.25 to 0.35 V | 0.300, 0.294 V | 0.300, 0.293 V | 0.300, 0.296 V | 0.301, 0.298 V |
| offset_before_trim, mean ±3 sigma of 20 seeds | offset | extracted | within ±23 mV | -3.10 to 1.19 mV | -3.32 to 1.44 mV | -3.89 to 1.17 mV | -3.24 to 1.02 mV |
| offset_after_trim, 20 seeds | offset | extracted and model search | within ±3 mV | -0.84 to 0.96 mV | -0.72 to 0.86 mV | -0.88 to 0.96 mV | -0.94 to 1.15 mV |
| trim_range (project row), 20 seeds | offset | extracted | at least 23 mV | 27.5 to 31.7 mV | 24.3 to 28.6 mV | 31.6 to 35.8 mV | 32.6 to 36.7 mV |
| trim step, mean of the five bits | offset | extracted | | 1.77 to 2.04 mV | 1.56 to 1.84 mV | 2.03 to 2.30 mV | 2.10 to 2.37 mV |
| carry step 01111 to 10000 | offset | extracted | | 0.86 to 1.05 LSB | 0.87 to 1.07 LSB | 0.89 to 1.05 LSB | 0.88 to 1.04 LSB |
| held scale of the offset bench | offset | extracted | 0.95 to 1.10 | 1.011 to 1.016 | 0.995 to 1.009 | 1.006 to 1.020 | 1.019 to 1.022 |
| sndr, -6 dBFS, 0.5 Hz to 1 kHz, noise averaged over seeds 1 to 4 | model_sndr | model | at least 78 dB | 79.41 dB | 79.85 dB | 78.98 dB | 78.70 dB |
| lowest single seed (printed, gates nothing) | model_sndr | model | | 79.16 dB | 79.59 dB | 78.62 dB | 78.51 dB |
| sndr_stretch (printed, gates nothing) | model_sndr | model | at least 86 dB at typ | 79.41 dB | | | |
| clkgen_gap, clkgen_select_gap | clkgen | schematic | at least 2 ns | 4.33, 4.44 ns | 8.03, 8.32 ns | 7.83, 8.08 ns | 2.92, 2.97 ns |
| clkgen_lead | clkgen | schematic | at least 0.5 ns | 1.78 ns | 3.22 ns | 3.14 ns | 1.09 ns |
| clkgen_dac_overlap | clkgen | schematic | at most 0.1 V | 0.005 V | 0.004 V | 0.003 V | 0.006 V |
| clkgen_rstc | clkgen | schematic | at least 1 ns | 4.9 ns | 9.2 ns | 8.9 ns | 3.2 ns |
| clkgen_logic | clkgen | schematic | 0 | 0 | 0 | 0 | 0 |
| function_typ, function (density error, 400 cycles at 0.3 of full scale) | modulator | extracted | at most 0.01 | 0.0025 | 0.0025 | 0.0025 | 0.0025 |
| agreement (model against transistors, same 400 cycles) | modulator | model and extracted | at most 0.01 | 0 | 0 | 0.0025 | 0.0025 |
| power | modulator | extracted | at most 50 uW at typ | 32.8 uW | 23.3 uW | 29.5 uW | 47.7 uW |
| vg1_level, vg2_level | modulator | extracted | 0.25 to 0.35 V | 0.300, 0.294 V | 0.299, 0.293 V | 0.300, 0.296 V | 0.300, 0.298 V |
| short_vg1_level | short_mode | extracted | 0.25 to 0.35 V | 0.300 V | 0.299 V | 0.300 V | 0.300 V |

| row | bench | view | limit | figure |
|---|---|---|---|---|
| trim_bench | trim_bench | logic, Icarus with the Python loop model | 0 failures | 0 failures in 34 searches |
| trim_reset | trim_bench | logic | 0 unknown outputs | 0 |
| trim_setup_slack | trim_flow | routed, slow and fast corners, 5 % derate | at least 0 ns | 1952.06 ns |
| trim_hold_slack | trim_flow | routed | at least 0 ns | 0.179 ns (fast corner) |
| trim_route | trim_flow | routed | 0 violations | 0 (routing, antenna and the kit's DRC deck without density) |

Every phase margin is the lower of the phase 1 and phase 2 results. signoff/ota1.toml passes with zero DRC errors in the kit's deck, an LVS match of 68 devices, 32,188 um² and 1,476 fF of wiring, and tools/kit_rules.py finds the farthest N+ point 15.6 um from a substrate tie and no wide line beside a neighbour within its rule. All four planted faults are caught: the copied clkgen capacitor (clkgen_gap), the missing n-tap of the cmfb1 PMOS switch row in the ota1 layout (drc), the halved sampling capacitor (sndr, through the model's own block simulation) and the trim search threshold (trim_bench).

ota1 was redrawn in this revision. M7 and M8, the booster_p cascodes, now have their bodies on vrp, the level to which booster_p holds their sources, and share one well there, so no well sits on sp or sn. The wells on inner nets are tail (1,148 um², 187 fF) and vrp (301 um², 62 fF), with the zero-bias values of the kit's NWell-to-substrate diode (70.1 aF/um², 0.471 fF/um and 5.6 fF a well, from diodes.lib), so the added capacitance is an upper bound for wells under reverse bias. The halves of every differential pair run on neighbouring mirrored tracks. tools/symmetry.py reads the extracted netlist in CI: the largest difference between the halves of a pair is 0.34 % (inp against inn, 28 % before the redraw) and the largest one-sided coupling of a bias or control net 0.59 fF (nbias to inp, ctrl 9.1 fF before), against the aims of 5 % and 1 fF. The price is coupling between the halves (foldp to foldn about 23 fF). The sinks and the PMOS sources are common centroids at finger level, and every matched row ends in dummies, except the booster mirror loads and the bias mirrors.

ota1 was also resized for headroom at every corner (doc/design_failures.rst). ota1_gain prints the smallest saturation margin (V_DS less the PSP model's own vdsat) over the 33 cascodes, sources and booster devices at the two ends of the ±0.3 V swing, and names the device in its log. The booster loops gained margin (pm_boost_p from 48.6 to 78.5 deg at worst, pm_boost_n from 53.4 to 67.0 deg), while the gain fell by about 1 dB to 84.2 dB at slow_hot.

The SNDR is the SNDR of the in-band noise power averaged over seeds 1 to 4, and its thermal and flicker lines are estimates from .noise; doc/datasheet.rst gives the noise budget as simulated. It is met with 0.7 dB to spare at fast_hot. The stretch row is printed and gates nothing. The trim DAC's diode now has 17 unit fingers, so the range reaches 23 mV each way at every corner with every seed, and the offset bench's calibration cycle follows a change cycle, which fixed the held scales of 0.87 to 0.92 that some samples read before. In the first full-scale cycle of the offset bench some samples read an offset up to 2.75 mV away from that of the start cycles (slow_hot), against at most 0.1 mV before the resize. A run with the two full-scale cycles swapped moved the same values to the other cycle, so the cycle still settles from the release of rst and the pins play no part; no row bounds it and signoff/pending records it.

The records outside CI describe earlier circuits: doc/dc_sweep.rst that of b4587d2, doc/crossings.rst that of 827060a. `make sndr_sweep` on 2fbcfc4 stopped at the bench's 10-minute limit, since four seeds at 33 levels take longer (doc/sndr_sweep.rst), so the SNDR-against-level plot of the datasheet is still that of 827060a.

### Measurement tests

Each of these mutations of the measurement code was applied to a copy of the tree, and the whole test suite was run there. Each makes the listed tests fail, and the unmutated tree passes all of them.

| mutation | tests that fail |
|---|---|
| benches/ota1_gain.sp takes vecmax of the step gains instead of vecmin | tests/test_saturation.py::test_gain_is_the_lowest_step_wherever_it_lies (3 cases) |
| benches/settle_band.spice uses a band of 0.1 % instead of 0.05 % | tests/test_int1_settle.py::test_rc_step_settles_in_tau_ln_2000 (2 cases) |
| benches/trim_flow.py takes the best slack of the two corners | tests/test_trim_flow.py, 5 cases |
| model/modulator.py gives kT/C as 8kT/C instead of 4kT/C | tests/test_model.py::test_ktc_variance_is_4kt_over_c, test_ktc_in_band_is_4kt_over_c_osr |
| model/modulator.py takes a noise bandwidth of 1/(8 tau) | tests/test_model.py::test_thermal_noise_bandwidth_is_one_over_four_tau, test_thermal_in_band_at_the_typical_corner |

## Simulation time

Every transistor-level bench drives clk from a pulse source with 5 ns edges. The kit's MOS model is compiled Verilog-A without Newton limiting, and ngspice starts every retry of a failed step from the last, diverged Newton iterate (its OSDI load evaluates the devices at that iterate, and no predictor brings back the last accepted point), so one diverged step ends a run with "timestep too small". The benches therefore hold the step short where the logic switches. The whole-circuit bench (benches/modulator.py) places breakpoints for 25 ns after each clock edge, 0.25 ns apart after a rising edge and 0.5 ns apart after a falling one, and 5 ns apart through the supply ramp; ngspice restarts its step at a tenth of the gap after each. A pacer on nodes of its own (benches/pacer.spice) runs a sine while the comparator regenerates, shut through the supply ramp, and the run ends 1 ns into the clock edge after its last cycle. Every stop seen with this kind of control came 7.5 to 21 ns after a rising edge, where the comparator has fired and clkgen's new phase arrives, and a run with other steps went through the same place. So a run that stops with "timestep too small" is run once more from the start with every edge breakpoint half a spacing later, and prints reruns = 1. The other transistor benches use sine pacers after each edge. doc/design_failures.rst records the nine attempts on the step control.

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
| four corners, 410 cycles, clean-clone CI of 827060a (ota1 resized for noise) | attempt 9 | 2,304 to 2,389 | 2,924 to 3,073 |
| four corners, 410 cycles, clean-clone CI of fe7d58c (ota1 redrawn and resized) | attempt 9 | 2,878 to 3,049 | 2,898 to 2,981 |
| four corners, 410 cycles, clean-clone CI of 862a0e7 (same circuit, slower machine) | attempt 9 | 5,416 to 5,579 | 2,898 to 2,981 |

Iterations a cycle count the supply ramp and the ten reset cycles with the cycles after reset. The redrawn ota1 extracts as 178 device instances against 124 (its dummies and the fingers of its common centroids), 310 in the whole circuit against 256, and an iteration of the whole circuit took 2.5 ms in the run of fe7d58c against 1.9 ms in that of 827060a.

CPU of each bench in the clean-clone CI run of 862a0e7 (one ngspice thread a run, 8 cores, nothing else started beside it). Command benches print their own CPU; a deck's figure is the wall time of its single-threaded run, and the faults' figure is the wall time of signoff's faults check. The circuit, the benches and the Newton iterations a cycle are those of fe7d58c, but each bench took 1.6 to 2.2 times its CPU in all of that run (short_mode 895 to 959 s a run against 481 to 506 s), so this machine was slower; the cause was not looked into.

| bench | runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| modulator (transistors and model) | 4 | 5,495 to 5,649 | 370.0 |
| offset | 80 | 103 to 114 | 145.1 |
| short_mode (51 cycles, no model) | 4 | 895 to 959 | 61.8 |
| startup | 4 | 436 to 446 | 29.5 |
| int1_settle | 4 | 357 to 372 | 24.3 |
| ota1_gain, both configurations | 8 | 161 to 181 | 22.8 |
| stb | 4 | 263 to 303 | 19.2 |
| model_sndr | 4 | 184 to 237 | 13.5 |
| trim_flow, trim_bench | 1, 1 | 523, 79 | 10.0 |
| clkgen | 4 | 24 to 26 | 1.6 |
| planted faults (model_sndr, clkgen and trim_bench reruns, the layout fault) | 10 | | 313 s and 29 s of wall time; CPU not split out |
| ota1 DRC, LVS, extraction, tests, layout and netlists | | | not split out |

The whole of CI took 697 minutes of user CPU and 130 minutes on 8 cores (exit 0), against the 220 CPU-minutes that the specification's work now allows (signoff/pending, ci_cpu). The modulator bench at fast_hot ran for 5,689 s (95 minutes, from its files' first and last write times) against the 100 minutes that signoff/modulator.toml gives it. The run of fe7d58c, on the same circuit, took 372 CPU-minutes and 71 minutes (modulator 204.5, offset 68.2, short_mode 32.9 CPU-minutes), and that of 827060a 297 CPU-minutes and 54 minutes.

## Use

Set-up on a fresh machine needs ngspice 45 with OSDI, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with pytest, NumPy, the klayout module and cocotb, Icarus Verilog, Yosys and OpenROAD-flow-scripts in $FLOW_HOME, and signoff. matplotlib is needed only for `make datasheet`. signoff is the project's sign-off tool and is required: only a run whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | builds the netlists and the ota1 layout and runs the whole circuit at typical, printing its ones density and power |
| `make layout` | draws ota1 in Magic, writes build/layout/ota1.gds and lists its n-wells in build/layout/ota1_wells.spice (tools/nwell.py) |
| `make test` | what CI runs: builds every netlist and the layout, runs the tests in tests/, measures LU.b and the wide-line spaces on the ota1 GDS (tools/kit_rules.py), lists the n-wells, prints the symmetry of the extracted ota1 (tools/symmetry.py), then runs `signoff run` on each configuration in signoff/ side by side, prints each report whole, signoff/modulator.toml first, and prints signoff/pending at the end |
| `make dc_sweep` | the whole circuit at five DC inputs from -0.45 to +0.45 of full scale at every corner, recorded in doc/dc_sweep.rst (about 16 CPU-hours) |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (crossings/crossings.toml), recorded in doc/crossings.rst |
| `make sndr_sweep` | SNDR against input level on the model at typ and fast_hot, recorded in doc/sndr_sweep.rst |
| `make datasheet RUN=...` | the plots of doc/datasheet.rst from the spec folder of a signoff run and the SNDR sweep |

`.ci/run` installs what CI needs and calls `make test`. Each configuration's report ends in its own verdict line. In the clean-clone CI run of fe7d58c (exit 0) they were `SIGNOFF PASS modulator` and then `SIGNOFF PASS ota1`, the last signoff line, followed by the list of signoff/pending. signoff/pending keeps the project's own open rows (the CPU of the whole-circuit bench and of CI, the risk of a second numerical stop in one run, the offset shift with the pins at full scale), which no signoff check judges, and one row whose reason starts with 'tool:' for the n-well capacitance that signoff's extraction lacks.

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
| tools/ | the own checks of two kit rules, of the n-wells and of the extracted symmetry, the sweeps outside CI and the datasheet plots |
| tests/ | tests of the measurement code, cases and the planted faults |
| doc/ | the datasheet and its plots, the design review, the design failures, the DC sweep, the SNDR sweep and the crossings |
