ECG delta-sigma modulator, IHP SG13G2
=====================================

Design
------

The modulator is a second-order, single-bit switched-capacitor delta-sigma loop for the ECG channel of a wearable patch. It samples at 256 kHz and delivers one bit at OSR 128 for a band of 0.5 Hz to 1 kHz. It runs from one supply of 1.08 to 1.32 V over 0 to 70 C on sg13_lv MOS devices and cap_cmim capacitors.

Both integrators delay by one sample. The state update is s1 += a1 (x - v) and s2 += a2 s1 - b2 v with v = sign(s2), a1 = b1 = 0.2, a2 = 0.5 and b2 = 0.2, which gives the noise transfer function (1 - z^-1)^2. The first integrator is built around a fully differential folded-cascode OTA with PMOS inputs, in which each of the four cascodes is held by its own five-transistor booster. The second integrator uses the same folded cascode without boosters at lower current. A switched-capacitor CMFB holds each integrator output at 0.55 V. A StrongARM latch with a NAND SR latch quantizes, and a beta multiplier with start-up biases every branch. A 5-bit offset-binary current DAC steering into the folding nodes of the first OTA trims its offset, and a small synchronous block (rtl/trim_search.sv) searches the trim code at power-up.

.. list-table:: Capacitors (cap_cmim, values a side)
   :header-rows: 1

   * - Capacitor
     - Value
     - Role
   * - Cs1
     - 2 x 0.75 pF
     - samples the input in phase 1, takes refp or refn by the decision in phase 2
   * - Cint1
     - 7.5 pF
     - first integrator feedback
   * - Ca2
     - 2 x 0.25 pF
     - samples the first integrator output
   * - Cb2
     - 2 x 0.1 pF
     - second DAC
   * - Cint2
     - 1.0 pF
     - second integrator feedback
   * - Cl1
     - 2 pF
     - load on each first-integrator output, narrows the band of the sampled OTA noise

.. image:: ota1_layout.png

Layout of ota1 with its four boosters and cmfb1 (layout/ota1.tcl).

The virtual grounds sit at 0.30 V and are switched by NMOS devices. Every switch that passes the input, a reference or the first integrator output is a transmission gate. clkgen makes the two non-overlapping phases, their early copies for the virtual-ground switches, the complements and the two DAC selects from kit standard cells.

Ports
-----

.. list-table:: Modulator
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - common mode 0.55 V, full scale ±0.5 V peak differential
   * - refp, refn
     - input
     - 0.80 V and 0.30 V
   * - clk
     - input
     - 256 kHz, 50% duty, rail to rail
   * - rst
     - input
     - 1 clears both integrators and the latch
   * - trim[4:0]
     - input
     - offset-binary code, a higher code subtracts more positive offset, 10000 at mid range
   * - short
     - input
     - 1 opens the input gates and sets a differential input of exactly zero
   * - bs
     - output
     - bitstream, 1 for a positive input

.. list-table:: Trim search (rtl/trim_search.sv)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the modulator clock
   * - rst_n
     - input
     - 0 clears the search
   * - bs
     - input
     - the modulator bitstream
   * - trim[4:0]
     - output
     - trim code to the modulator
   * - short
     - output
     - held high until the search ends
   * - done
     - output
     - high once the code is final

Operation
---------

In phase 1 Cs1 samples the input, the first OTA holds its output and Ca2 samples it, and the comparator fires at the start of the phase. Its SR latch holds the decision for one period. In phase 2 Cs1 takes refp or refn by the decision and its charge moves into Cint1, Ca2 and Cb2 move their charge into Cint2, and the first integrator settles within 1.5 us to 0.05%. The DAC selects come from the latch output and an inverter on it, so both selects are never high together.

rst is held high by the system's power-on reset through the supply ramp. It ties every virtual ground to refn and shorts each output pair while the CMFB charges the integrating capacitors to their common mode, and it forces the latch to 0.

Start-up and trim sequence
--------------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Duration
     - Condition
   * - supply ramp with rst high
     - 10 us
     - every branch within 5 % of its current by 16.0 us at slow_cold, the slowest corner (startup bench)
   * - rst released
     - 
     - both virtual grounds at 0.30 V (startup bench)
   * - trim search with short high
     - 6 x (16 + 4096) cycles = 24,672 cycles, 96.4 ms
     - five trial bits from the top, then one count at the code above the result
   * - done high, short low
     - 
     - conversion with the trim code held

For each bit the search sets the trial bit, waits 16 cycles for the loop to settle and counts ones over 4096 cycles. It keeps the bit while the count stays above 2048. A last count at the code above the result follows, and the code whose count lies nearer 2048 is kept. One trim step moves the count by 6 to 10 (the trim step row of the performance table), so the residual offset stays within about one step.

Performance
-----------

Every figure below was printed by the clean-clone CI run of fe7d58c (signoff run on signoff/modulator.toml and signoff/ota1.toml). Extracted means the capacitance-only extraction of ota1, with the n-well capacitance that tools/nwell.py lists added, and every other block on its schematic. Model means the Python model with its parameters from block simulations of that view at the same corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - View
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - SNDR, -6 dBFS, 0.5 Hz to 1 kHz, noise averaged over four seeds
     - at least 78 dB
     - model
     - 79.41 dB
     - 79.85 dB
     - 78.98 dB
     - 78.70 dB
   * - ones density against the ideal loop, 0.3 of full scale, 400 cycles
     - within 0.01
     - extracted
     - 0.0025
     - 0.0025
     - 0.0025
     - 0.0025
   * - ones density, model against transistors, same 400 cycles
     - within 0.01
     - model and extracted
     - 0
     - 0
     - 0.0025
     - 0.0025
   * - supply power (vdd and reference pins)
     - at most 50 uW at typ
     - extracted
     - 32.8 uW
     - 23.3 uW
     - 29.5 uW
     - 47.7 uW
   * - first OTA DC gain, lowest over ±0.3 V differential output
     - at least 80 dB
     - extracted
     - 86.7 dB
     - 87.9 dB
     - 84.2 dB
     - 84.5 dB
   * - smallest saturation margin in the first OTA at ±0.3 V output
     - at least 50 mV (project)
     - extracted
     - 64.9 mV
     - 62.0 mV
     - 58.9 mV
     - 61.6 mV
   * - first integrator settling to 0.05 %, doublet tail included
     - at most 1500 ns
     - extracted
     - 939 ns
     - 1161 ns
     - 1109 ns
     - 775 ns
   * - integrator phase margin, first and second
     - at least 55 deg
     - extracted
     - 84.9, 79.7
     - 85.8, 85.5
     - 85.6, 82.2
     - 84.3, 78.4
   * - booster loop phase margin, lowest of four
     - at least 45 deg
     - extracted
     - 67.2
     - 67.0
     - 67.6
     - 67.4
   * - common-mode loop phase margin, first and second
     - at least 45 deg
     - extracted
     - 87.4, 79.7
     - 86.9, 77.0
     - 87.4, 79.6
     - 87.5, 79.8
   * - every branch within 5 % of its current after a 10 us supply ramp
     - at most 50 us
     - extracted
     - 12.3 us
     - 16.0 us
     - 14.8 us
     - 11.9 us
   * - input-referred offset before trim, mean ±3 sigma of 20 seeds
     - reported, within ±23 mV
     - extracted
     - -3.10 to 1.19 mV
     - -3.32 to 1.44 mV
     - -3.89 to 1.17 mV
     - -3.24 to 1.02 mV
   * - input-referred offset after trim, 20 seeds
     - within ±3 mV
     - extracted and model search
     - -0.84 to 0.96 mV
     - -0.72 to 0.86 mV
     - -0.88 to 0.96 mV
     - -0.94 to 1.15 mV
   * - trim step, mean of the five bits
     - 
     - extracted
     - 1.77 to 2.04 mV
     - 1.56 to 1.84 mV
     - 2.03 to 2.30 mV
     - 2.10 to 2.37 mV
   * - trim range, each way
     - at least 23 mV (project)
     - extracted
     - 27.5 to 31.7 mV
     - 24.3 to 28.6 mV
     - 31.6 to 35.8 mV
     - 32.6 to 36.7 mV

The stretch figure of 86 dB at typ is not reached (79.41 dB, see Known limits). The trim search logic meets its rows in Icarus and after routing: no failed check in 34 searches and no unknown output after a reset in the middle of a search, 1952.06 ns of setup slack and 0.179 ns of hold slack at the slow and fast corners with a 5 % derate, and no routing, antenna or design-rule violation.

.. image:: ota1_gain.png

DC gain of the first OTA against differential output at the four corners (clean-clone CI run of fe7d58c, ota1_gain bench, extracted ota1).

.. image:: int1_settle.png

Error of the first integrator after a 0.375 V reversing step on Cs1, from the start of phase 2 (clean-clone CI run of fe7d58c, int1_settle bench, extracted ota1). The dashed line is 0.05 % of the step.

.. image:: offset.png

Offset before and after the power-up search over the 20 mismatch seeds at each corner (clean-clone CI run of fe7d58c, offset bench, extracted ota1, search on the loop model).

Trim search logic
-----------------

rtl/trim_search.sv is a synchronous block of one 13-bit cycle counter, one 13-bit ones counter, the stored count and the trim and trial registers, with an asynchronous active-low reset. It holds short high from reset until done rises, samples bs on each rising clock edge after the 16 settling cycles of each trial, and leaves trim at its final code afterwards. rst_n and bs must change between 2 ns and 100 ns after a rising clock edge, the window that the constraint file of the flow (flow/trim_search/constraint.sdc) gives both, since rst_n is not synchronised inside the block. The outputs settle within half a clock period.

The self-checking testbench (benches/trim_testbench.py, cocotb in Icarus) closes the loop through the Python loop model, compares the code and the order of trial codes with model/trim_search.py for offsets across and beyond the trim range, at code boundaries, at ties and with noise, and drives rst_n low in the middle of a search to count unknown outputs. The block goes through the stock OpenROAD flow on sg13g2_stdcell (benches/trim_flow.py) with the slow and fast corners and a 5 % derate.

Noise budget as simulated
-------------------------

model_sndr simulates each integrator's OTA held in phase 2 with its capacitors (ngspice .noise, operating point from a servo on the held circuit), the first integrator's phase-2 step (settling and slewing) and each OTA's gain over its output swing, all on the extracted ota1 and the schematics of the other blocks, and then runs the loop model for 524,288 cycles of a -6 dBFS sine near 370 Hz. kT/C follows each corner's sampling capacitance and temperature. ngspice has no periodic noise analysis and its devices are silent in transient, so the thermal and flicker lines are estimates from .noise: flicker is the sum of the devices' flicker generators, and the thermal line is the white level over a noise bandwidth of 1/(4 tau) with tau the fitted time constant of phase 2. Both lines are the first integrator's alone. The model also adds the second integrator's thermal and flicker noise inside the loop, where the first integrator's gain shapes it, so the total includes it but no line reports it. Figures are input-referred and differential, in band (0.5 Hz to 1 kHz), in units of 1e-10 V², averaged over noise seeds 1 to 4, from the clean-clone CI run of fe7d58c.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - kT/C
     - 1.10
     - 0.85
     - 0.71
     - 0.89
     - 1.08
   * - OTA thermal noise sampled in phase 2 (estimate)
     - 0.37
     - 0.58
     - 0.46
     - 0.60
     - 0.76
   * - flicker (estimate)
     - 0.80
     - 1.21
     - 1.09
     - 1.51
     - 1.44
   * - quantization
     - 1.11
     - 0.91
     - 0.91
     - 0.91
     - 0.91
   * - distortion from gain and settling
     - 0.30
     - 0.004
     - 0.004
     - 0.003
     - 0.005
   * - total
     - 3.78
     - 3.60
     - 3.25
     - 3.98
     - 4.24
   * - SNDR at -6 dBFS (dB)
     - 79.2
     - 79.41
     - 79.85
     - 78.98
     - 78.70

78 dB allows 4.95e-10 V². Flicker is the largest line at every corner and up to twice its plan share. In the run of 827060a, before the headroom resize, the PMOS output-branch sources carried about a third of it at fast_hot, the NMOS folding sinks and the input pair about a fifth each, and the booster_n input pairs most of the rest (flicker generators of the held deck at 1 kHz); that split was not read again after the resize. The fitted time constant of phase 2 is 80 ns at fast_hot and 95 to 116 ns at the other corners, because each first-integrator output carries 2 pF to narrow the band of the sampled OTA noise.

.. image:: spectrum.png

Output spectrum of the model at fast_hot for a -6 dBFS sine, noise seed 1 (clean-clone CI run of fe7d58c, model_sndr, extracted ota1).

.. image:: sndr_level.png

SNDR against input level on the model at typ and fast_hot (make sndr_sweep on revision 827060a with uncommitted changes, one noise seed, before the redraw and the headroom resize; the sweep on 2fbcfc4 stopped at the bench's time limit, doc/sndr_sweep.rst).

Known limits
------------

The stretch figure of 86 dB SNDR at typical is out of reach for this loop. The model gives 79.41 dB at typ, and its quantization noise alone limits a second-order single-bit loop at OSR 128 to about 85 dB for a -6 dBFS sine. A third-order loop with larger sampling capacitors is the route to it, and chopping of the first OTA would remove most of the flicker line.

The SNDR margin at fast_hot is about 0.7 dB on the noise averaged over four seeds (0.5 dB on the lowest seed), and the thermal and flicker lines are estimates from .noise rather than a periodic noise analysis.

The offset bench reads the offset of its first full-scale cycle up to 2.75 mV away from that of its start cycles in some mismatch samples (slow_hot). Swapping the two full-scale cycles moves the same values to the other cycle, so that cycle still settles from the release of rst and the pins play no part. The offsets before trim in the table above may carry part of that settling.

rst_n of the trim search is not synchronised inside the block, so the power-on reset must release it between 2 ns and 100 ns after a rising clock edge.
