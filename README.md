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

FIGURES

## Simulation time

Every transistor-level bench drives clk from a pulse source with 5 ns edges. The kit's MOS model is compiled Verilog-A without Newton limiting, so a time step of half a nanosecond or more across a logic edge can diverge, and ngspice then retries every shorter step from the diverged guess. Pacers on nodes of their own hold the step short where the logic switches (benches/pacer.spice): a sine on a capacitor limits the step through its truncation error for 25 ns after each clock edge (about 0.2 ns) and while the comparator regenerates (about 0.08 ns). The whole-circuit bench also places breakpoints 0.25 ns apart for 25 ns after each clock edge and 5 ns apart through the supply ramp, because the sine pacers alone let Newton diverge about once in 300 cycles where the logic and the comparator switch. doc/design_failures.rst records the seven attempts.

clkgen now has 72 transistors (194 before), and the whole circuit 333. 89 % of the CPU time is the evaluation of the PSP devices, about 1.3 ms an iteration.

TIMETABLE

## Use

Set-up on a fresh machine needs ngspice 45 with OSDI, xschem, Magic, netgen and KLayout, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with pytest, NumPy and the klayout module, and signoff. signoff is the project's sign-off tool and is required: only a run whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the whole circuit at typical, printing its ones density and power |
| `make layout` | draws ota1 in Magic and writes build/layout/ota1.gds |
| `make test` | what CI runs: builds every netlist and the layout, runs the tests in tests/, measures LU.b and the wide-line spaces on the ota1 GDS (tools/kit_rules.py), then runs `signoff run` on each configuration in signoff/ side by side and prints each report whole, signoff/modulator.toml first |
| `make dc_sweep` | the whole circuit at five DC inputs from -0.45 to +0.45 of full scale at every corner, recorded in doc/dc_sweep.rst (about 12 CPU-hours) |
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
