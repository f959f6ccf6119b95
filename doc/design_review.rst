Design review
=============

The plan was reviewed before design work by reading it against the specification and working estimates from its figures, with a few lines of Python stepping the ideal loop. No circuit was simulated in that review. A second pass over the plan and the specification added cases S1 to S3. A review of the first whole-circuit landing added L1 to L6, and a review of the plan for corners, mismatch, layout, model and logic added P1 to P3. Each finding is listed with the fix taken in the design and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The second virtual ground has no common-mode bias when the Ca2 and Cb2 left plates are only shorted or tied to one reference, so it drifts toward 0.55 V and starves the ota2 tail at slow_cold.
     - Ca2 and Cb2 are split into halves, one taken to refp and one to refn in the phase where they carry no signal, so every left plate sees 0.55 V of common mode in both phases.
     - modulator bench, vg2_cm_v after 50 cycles at every corner; function rows
   * - R2
     - serious
     - At power-up the integrating capacitors are empty, so each virtual ground starts near the output common mode and the PMOS input pair starves at slow_cold.
     - rst, held through the supply ramp, ties every virtual ground to refn and shorts each output pair while the CMFB charges the integrating capacitors.
     - startup bench, bias_us and the virtual-ground levels during and after rst
   * - R3
     - serious
     - A long non-overlap delay chain of kit cells makes the whole circuit too slow to simulate for 400 cycles inside the CI time.
     - The non-overlap gap is about 2 ns at fast_hot and clkgen is kept small. The whole circuit was timed over 30 cycles at fast_hot (214 s) and slow_cold (218 s) before the CI plan was fixed, and takes 3143 s for 410 cycles at typ (3575 s at fast_hot with the tighter truncation-error bound that the bench now sets). The finding holds: with clkgen at 72 transistors and the present step control one corner of the modulator bench takes 46 to 49 minutes of CPU, and the clean-clone CI run of b4587d2 took 73 minutes on 8 cores, against the plan's 30 minutes. The bench's time limit is 100 minutes.
     - modulator bench, cpu_s and iterations_per_cycle at every corner, recorded in the README
   * - R4
     - moderate
     - If short routed inn to both sampling capacitors, the first virtual ground would follow the input common mode and starve the input pair during the trim search.
     - short opens the input gates. The Cs1 halves then take refp and refn (see S1), whatever the pins carry.
     - short_mode bench, vg1_cm_v with short high; offset bench with the pins at plus and minus full scale (tests/cases/offset_fullscale.toml)
   * - R5
     - moderate
     - A search that stops at the last positive residual leaves up to a whole step, and a step proportional to absolute temperature shrinks the range at 0 C.
     - The trim step is sized for 1.5 mV at 0 C, the mid-code carry is held within 0.3 LSB and the search ends with one more count at the code above.
     - offset rows with 20 seeds at every corner on the Python search; trim_bench holds rtl/trim_search.sv to the same search code for code
   * - R6
     - moderate
     - A balanced StrongARM after rst can leave both NAND latch outputs high, and DAC selects taken from both outputs would short refp to refn through Cs1.
     - The DAC selects come from q and an inverter on q inside clkgen, and rst forces q low.
     - modulator bench, power from the reference pins
   * - R7
     - moderate
     - The edge of phase 2 kicks each first-integrator output by up to 0.19 V, so the cascodes and boosters can leave saturation.
     - The headroom budget covers 0.36 to 0.74 V and the settling bench starts from the worst state. On the schematic at typ the kick reaches 0.864 V and 0.226 V and a booster_n output touches ground for a moment, which is wider than the budget, but the integrator still settles in 559 ns.
     - int1_settle, one output at 0.68 V and a 0.375 V reversing step on Cs1, at every corner
   * - R8
     - moderate
     - At fast_hot cap_cmim runs 10 % low and kT/C rises, which erodes the noise margin.
     - Cs1 is 1.5 pF and Cint1 7.5 pF, and the noise budget is taken at fast_hot. The model then found ota1's flicker and its sampled thermal noise each about three times their shares, so the input pair is 120 um wide, the common-mode sources are 1.5 times longer and wider, and each first-integrator output carries 2 pF, which leaves about 0.2 dB of margin at fast_hot (doc/design_failures.rst).
     - sndr row at every corner (model_sndr, kT/C from each corner's capacitors and temperature); the noise budget as simulated is in doc/datasheet.rst
   * - S1
     - serious
     - With short high the joined sampling plates float, so nothing sets the first virtual ground's common mode and switch leakage can drift it over the 24,672-cycle search.
     - Each Cs1 is split into two 0.75 pF halves. With short high one half of each side takes refp and the other refn in phase 1, so the common mode stays at 0.55 V and the differential input is exactly zero.
     - short_mode bench, vg1_cm_v with short high at every corner
   * - S2
     - moderate
     - Settling judged only on the schematic can pass while layout capacitance on the booster and folding nodes lengthens the doublet tail past 1.5 us.
     - int1_settle moves into the analog configuration with the extracted ota1 once it is drawn.
     - int1_settle and stb in signoff/modulator.toml, which simulate the extracted ota1 at every corner
   * - S3
     - moderate
     - A phase margin taken in phase 2 alone misses phase 1, where Ca2 and Cb2 leave the second virtual ground and the feedback factor rises.
     - Every pm figure is the lower of the phase 1 and phase 2 results, each with that phase's switches, capacitors and load.
     - stb bench
   * - L1
     - serious
     - The whole circuit at slow_cold with +0.45 of full scale stopped with "timestep too small" 3 ns into the falling edge of rst (40.042 us), and the bench failed for a run of 3 cycles because its last window ended a rounding error past the run.
     - No short-step window covered the rst edge. Every bench now paces the release of rst and the supply ramp as well as each clock edge, and the modulator bench runs 20 ns past its last window.
     - ``make dc_sweep`` (doc/dc_sweep.rst), five DC inputs from -0.45 to +0.45 of full scale at every corner; tests/test_modulator.py for 1 to 20 cycles
   * - L2
     - serious
     - clkgen held 194 of 453 transistors and the clock's typed corners forced about 1,000 time points a cycle, so one corner took 52 to 88 minutes of CPU.
     - clkgen has 72 transistors. The clock is a pulse source. Breakpoints for 25 ns after each clock edge (0.25 ns apart after a rising edge, 0.5 ns after a falling one) and a pacer on nodes of its own while the comparator regenerates (benches/pacer.spice) hold the step short where the logic and the comparator switch, and a run that stops with "timestep too small" goes once more with the breakpoints half a spacing later. The targets of 2,000 iterations a cycle and 15 minutes of CPU a corner are not met, (README, doc/design_failures.rst attempts 1 to 9, signoff/pending).
     - modulator bench, cpu_s and iterations_per_cycle at every corner, in the README
   * - L3
     - moderate
     - pm_boost_n1 and pm_boost_n2 were 46.2 to 48.2 deg against 45, and 44.3 deg at fast_hot once the estimated wire loads came off.
     - A 1.2 x 1.2 um gate capacitor on each booster_n output gives 53.7 to 54.9 deg on the schematic at every corner.
     - stb at every corner, on the extracted ota1
   * - L4
     - moderate
     - ota1_gain read 83.6 dB at fast_hot, and its operating point converged only through ngspice's transient fallback.
     - The lowest step was taken while the CMFB still moved the output common mode. The staircase now starts 55 us after rst falls and every level is checked for drift, which reads 85.1 dB on the same circuit. Larger booster_p pairs and loads did not move the gain (doc/design_failures.rst).
     - ota1_gain in both configurations, on the extracted ota1
   * - L5
     - low
     - stb.sp, int1_settle.sp and startup.sp carried hundreds of lines of typed PWL points, and two formatters and two waveform integrals did the same work.
     - The decks use a pulse clock and the pacer subcircuits, int1_settle_clock.py is gone, and benches/bitstream.py holds the one waveform integral.
     - tests/test_clock.py, tests/test_int1_settle.py, tests/test_settling.py
   * - L6
     - low
     - tools/schematics/ typed the non-regular cells through a small writing library.
     - The committed sheets are the sources. cells/trimdac.py stays beside its output for the regular DAC array.
     - tests/test_schematics.py; the Makefile builds every netlist from the sheets
   * - P1
     - serious
     - The CI budget of 240 CPU-minutes could not hold the modulator bench at 25 minutes a corner and the offset bench at 2 minutes a sample.
     - The offset bench reads all 32 trim codes in a held phase 2 and takes about 30 s a sample. The configurations run side by side.
     - the README's CPU table from the last clean-clone CI run
   * - P2
     - serious
     - A smaller clkgen alone does not cut the time points that the forced steps set.
     - Pacers whose sine limits the step by truncation error cost about two time points where a breakpoint costs five, but alone they let Newton diverge about once in 300 cycles (attempts 2 to 5). The bench now places breakpoints without the sine, 0.25 ns apart after each rising edge and 0.5 ns after each falling one: 945 time points a cycle at typ against 1,351 with breakpoints 0.25 ns apart after both edges and the sine pacers.
     - modulator bench, iterations_per_cycle at every corner
   * - P3
     - moderate
     - A model fault aimed at the agreement row would rerun the whole circuit four times.
     - The circuit fault tests/faults/clkgen_copied_capacitor.patch is aimed at the clkgen bench, and the model fault tests/faults/int1_half_sampling.patch at the sndr row, through the sampling capacitance that model_sndr measures in its own block simulation.
     - signoff/modulator.toml [[fault]] entries
