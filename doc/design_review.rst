Design review
=============

The plan was reviewed before design work by reading it against the specification and working estimates from its figures, with a few lines of Python stepping the ideal loop. No circuit was simulated in that review. A second pass over the plan and the specification added cases S1 to S3. A review of the first whole-circuit landing added L1 to L6, a review of the plan for corners, mismatch, layout, model and logic added P1 to P3, and a review of the second landing added D1 to D4 and V1 to V7. Each finding is listed with the fix taken in the design and the run or test that covers it.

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
   * - D1
     - serious
     - The kit's Magic rules extract no n-well capacitance, and the booster_p cascodes M7 and M8 sat in their own wells on sp and sn, the nodes that booster_p holds. About 18 fF missing on each node took pm_boost_p2 at fast_hot from 48.6 to 44.3 deg against 45.
     - The bodies of M7 and M8 go to vrp, the level to which booster_p holds sp and sn, and both sit in one well on vrp. tools/nwell.py lists every n-well of the GDS with its net and the kit's zero-bias junction capacitance (tail and vrp carry the only wells on inner nets), and every bench that simulates ota1 adds those capacitors from build/layout/ota1_wells.spice. signoff's own extraction still lacks them, which signoff/pending records.
     - stb on the extracted ota1 with the listed wells at every corner; tests/test_nwell.py (a drawn well on a known net read back, a garbled file that fails)
   * - D2
     - moderate
     - Headroom at fast_hot was thin: the NMOS cascode M5 had 6 mV over its saturation voltage at the settled -0.3 V level, and the booster_p pair 25 mV against a sigma VT of 28 mV. The budget covered slow_cold alone.
     - Both mirror families are 1.5 times wider, part of each booster reference is rhigh so vrn and vrp are less PTAT, the booster_p pair is 0.5/0.13 um (sigma VT about 15 mV) with twice its tail current, M5 and M6 are 40/1 um, and M9 and M11 carry a fixed 0.5 uA so cmfb1 holds the common mode at every corner.
     - ota1_gain prints margin_min_mv, the smallest V_DS less the PSP model's vdsat of every cascode, source and booster device at both ends of the swing, and the project row ota1_headroom holds it to 50 mV at every corner; tests/test_saturation.py
   * - D3
     - moderate
     - The extracted ota1 was not symmetric: foldp 58.6 against foldn 68.5 fF, outp 31.4 against 41.6 fF, sp 36.3 against 44.9 fF, and ctrl coupled 9.11 fF to foldn alone.
     - The two halves of every pair run on neighbouring tracks and swap places where they cross the middle, every other track and every riser is mirrored about the middle.
     - tools/symmetry.py on the extracted netlist in make test (largest pair difference and one-sided coupling of a bias or control net, aims 5 % and 1 fF); tests/test_symmetry.py
   * - D4
     - moderate
     - The PMOS sources were mirror images across the tail with centroids 66 and 104 um apart, the sinks ABABAB, and M5 to M8 and the booster pairs had no dummies.
     - The sinks M3 and M4 and the sources M9 with M11 and M10 with M12 are common centroids at finger level, and every matched row ends in dummies. The booster mirror loads and the bias mirrors have none.
     - the offset bench's before-trim spread on the extracted ota1, 20 seeds at every corner; LVS in signoff/ota1.toml
   * - V1
     - serious
     - The offset bench never bounded the held scale, and a CI run read 0.867 at slow_hot sample 6 against 1.01 to 1.04 elsewhere.
     - The calibration cycle at 11111 was the first cycle after rst fell, which still settles from the release. It now follows a change cycle, which brings every sample to 0.995 to 1.022 in the clean-clone CI run of fe7d58c (20 samples at every corner), and a sample whose held scale lies outside 0.95 to 1.10 or whose bit steps lie outside 0.6 to 1.5 times the planned step fails.
     - tests/test_offset.py (a garbled calibration, steps far from plan, the bound's temperature); the offset bench at every corner
   * - V2
     - serious
     - The smallest trim range in a CI run was 22.37 mV at slow_cold against the 23 mV of the specification, and nothing listed it as unmet.
     - The trim DAC's diode has 17 unit fingers instead of 19, which scales every step by 1.12.
     - the project row trim_range on the offset bench's range_mv, 20 samples at every corner
   * - V3
     - serious
     - The tests passed with the measurement code broken: vecmin changed to vecmax in ota1_gain.sp, the settling band doubled, the best slack taken, kT/C doubled and the noise bandwidth halved.
     - Known-answer tests: an RC step with a known time constant through the settling measurement (benches/settle_band.spice), a gain staircase with its worst level first, in the middle and last through the gain measurement, slack with either corner the worse, and kT/C and the noise bandwidth against typed numbers.
     - tests/test_int1_settle.py, tests/test_saturation.py, tests/test_trim_flow.py, tests/test_model.py; each of the five mutations was applied to a copy and fails a test (README)
   * - V4
     - moderate
     - The model's SNDR was one noise seed and moved by half a decibel with the seed.
     - sndr is the SNDR of the in-band noise power averaged over seeds 1 to 4, the lowest seed is printed beside it, and the noise budget comes from the same average.
     - model_sndr at every corner; tests/test_model_sndr.py
   * - V5
     - moderate
     - The modulator bench started the ideal loop and the model from the transistors' first bit, and the cocotb cases put zero correction halfway between 01111 and 10000.
     - Both start from the latch's forced 0 and a run whose first bit differs fails. The cocotb cases take the offset at 10000 as the model does.
     - tests/test_modulator.py, tests/test_trim_logic.py
   * - V6
     - low
     - The datasheet said the noise lines include the second integrator, three records named no revision, ota1_gain converged through the transient fallback, the README said the layout fault drops a substrate tie, and this document described the plan's review as a person's work.
     - Each corrected. ota1_gain ramps its drive with the supply and starts from the zero state (uic), so no operating point is needed.
     - reading; the ota1_gain run logs
   * - V7
     - low
     - make, the README's first command, stopped for lack of the ota1 GDS, and CI's output did not show the project's own pending rows.
     - make builds the layout before the main job, and make test prints signoff/pending at its end.
     - tests/test_make.py reads make -n on a clean copy of the tree
