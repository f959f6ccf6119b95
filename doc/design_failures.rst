Design failures
===============

Each entry records what failed during design, the cause and the fix. Figures come from schematic simulations at the corner named.

ota1
----

xschem returned 10 and make stopped
   The symbol pin directions did not match the schematic pin types (an ``out`` pin against an ``iopin``), and ``opin.sym`` alone also returns 10. Outputs now use ``iopin`` with ``dir=inout`` in the symbols.

Own symbols reported missing
   With ``PDK=sky130A`` in the shell the kit's xschemrc stops while sourcing the other kit's DRC script and never adds ``cells/`` to the library path, so sub-cells are dropped with only a comment in the netlist. The Makefile sets ``PDK=ihp-sg13g2``.

Undriven cmfb1 bias pin
   The cmfb1 instance's bias pin was wired to a net that did not exist. It is wired to ``ibias``.

Singular matrix at a floating substrate node
   An rppd with ``body=sub!`` inside a subcircuit makes a local floating node. The body is ``vss``.

booster_p lost control (typ)
   A single-finger 30 um PMOS models about 0.12 V more \|VGS\| than the same width in 10 um fingers, so the booster_p pair went into triode and the cascode source sat 26 mV off target. Every PMOS finger is at most 10 um wide.

Gain of 75 dB on the first cut (typ)
   The NMOS side set the output resistance, because the lv NMOS reaches a gm/gds of only 30 to 55 even at 8 to 16 um. The booster_n pair went from L = 0.13 to 1 um, its load from 2 to 4 um and the NMOS cascode from 1 to 2 um, which gave 87 dB.

Gain read as 63 dB
   Averaging the input error over a whole clock period includes the refresh charge of the switched-capacitor CMFB, which acts like about 26 MOhm on each output. The gain bench samples the settled end of phase 2.

Output common mode at 0.51 V
   The folding sinks carried 6.84 uA instead of 5.9 uA because their finger geometry differed from the bias diode's. The fingers now match and the CMFB controls 1.5 of the 2.5 uA top current. A residual error of 16 to 37 mV remains at fast_hot.

Headroom at one end of the corners only
   At fast_hot and the settled -0.3 V level the NMOS cascode M5 had 149 mV across it against a saturation voltage of 143 mV, and the booster_p pair (0.15/0.13 um) kept 25 mV of margin against a sigma VT of 28 mV. A first resize reached 24 mV at slow_hot (M8) and 44.5 mV at fast_hot (M5), because one output common mode has to serve the NMOS stack at fast_hot and the PMOS stack at slow_hot, and purely PTAT references cannot give 55 mV at both 0 C and 70 C. Both mirror families are now 1.5 times wider (lower in inversion at the same current), and part of each booster reference is rhigh, whose negative tempco leaves vrn at 0.17 V at slow_cold and 0.20 V at fast_hot.

Common mode raised by the wider mirrors
   The wider mirror families raised the output common mode by 30 to 40 mV and M8 fell to -1.5 mV of margin. M10 and M12 were resized; at L = 3 um like MB1 they did not narrow the spread over corners (still 53 mV), so they stay at 4.5 um.

Common mode pushed up by the 17-finger trim DAC
   With the larger trim current the output common mode reached 0.623 V at slow_cold, because M10 was almost off there, and M8 fell to 43.5 mV. M9 and M11 now carry a fixed 0.5 uA and cmfb1 steers the rest through M10 and M12, which holds the common mode within 0.535 to 0.555 V at every corner.

Unequal finger widths in an NMOS mirror
   MB3 in one 15 um finger against M3 in 10 um fingers gave 4.87 uA instead of 6 uA, which halved the folding-branch current and flattered both the margins and the SNDR. It was found by reading the branch currents. Every NMOS mirror now uses 15 um fingers.

Saturation probes saved into an empty circuit
   Sourcing the generated list of device vectors made a circuit of its own, so the saves went there and came back empty. The list is passed in a variable, and remcirc returns to the bench's circuit before the saves.

bias, ota2 and trimdac
----------------------

bias outputs 39 % high (typ)
   In weak inversion the kit NMOS gains 33 % of current from 0.2 to 0.6 V of drain voltage at L = 2 um. The output sinks are cascoded from a branch that copies the unit's drain voltage.

bias current moved 3.7 % with vdd
   The drain of the K-times device followed vdd through the PMOS diode. A cascode holds it, which gives 0.8 %.

bias start-up left partly on
   The start-up sense node sat at 0.23 V, so its pull-down stayed partly on. A wider sense device brings it to 3 mV, and four 50 um pull-ups cut the start-up leg from 144 nA to about 30 nA.

ota2 PMOS cascode in triode (slow_cold)
   Stacked bias diodes left the PMOS cascode 0.10 V. Single narrow diodes replace them.

switches, comparator and clkgen
-------------------------------

Comparator hysteresis (slow_cold)
   With the StrongARM outputs on the NAND latch directly, decisions followed the stored state for inputs up to 1 to 3 mV, because a NAND input's capacitance depends on the stored state. An inverter pair on each side gives an equal load every cycle, and the resolution is now better than 10 uV.

Resolution read wrong at reltol 1e-4 (fast_hot)
   Decisions at 0.1 mV came out a cycle late because the numerical tolerance (about 130 uV) exceeded the input. The resolution check runs at reltol 1e-6.

Non-overlap gap of 1.04 ns (fast_hot)
   The delay line was sized from a cell delay measured with a 5 ns input edge, but with sharp edges the cell is 0.3 ns. The line has 12 cells.

clkgen with 194 transistors
   Twelve delay cells and a flip-flop made clkgen 194 of the circuit's 453 transistors, which set the cost of every Newton iteration of the whole-circuit run. Each phase is now one cross-coupled stage whose nand2 discharges a 0.87 pF cap_cmim through two series NMOS, which sets the gap (2.9 ns at fast_hot), while the two parallel PMOS recharge it fast for the early-phase lead. rstc is a latch of two nand2 cells. The cell has 72 transistors. Plain inverters as the delay stage would give 68, but need twice the capacitance and switch last about 20 ns after the clock edge at the slow corners.

clkgen gap read from a coarse step (fast_hot)
   The first clkgen deck capped the step at 10 ns and read the old delay line's gap as -0.06 ns, because ngspice crossed the whole transition of the line in one step. The deck now uses the same pacers as the other benches.

clkgen early-phase lead of 0.32 ns (typ)
   short rose at a clock edge in the first clkgen deck, so p1i fell with short instead of with p1. short now rises in the middle of phase 2.

rstc 37 ps ahead of p2 (typ)
   The latch clears rstc from p2b, which switches while p2 is still rising, so a row requiring rstc to fall after p2 failed. The hazard that matters is a decision taken while p1 is high, so the row measures rstc's distance from the p1 edges on either side.

Whole circuit
-------------

Timestep too small during the supply ramp (typ)
   refp, refn and the inputs were at their full levels while vdd ramped, which forward-biases the n-wells of the transmission gates. The bench ramps references and inputs with the supply, as a front end powered from the same supply does.

Comparator metastable after reset (typ)
   rst leaves the second integrator exactly balanced, so the first decision after rst was made on zero input and the simulation stalled in the metastable StrongARM. clkgen now holds the comparator in reset (rstc) until the next phase 2 with a kit flip-flop, so the first decision sees one integration step.

Comparator nodes floating in reset (typ)
   Reset opened a second tail device (M2, gated by rstb) in series with the clocked tail switch, while the precharge devices still followed the clock. Whenever the clock was high during reset both paths were off, so the internal nodes floated and the first decision after reset started from an undefined state. M2 is removed, and a kit and2 cell gives ``clke`` = clk AND rstb to both the tail switch and the precharge devices, so reset holds the comparator in precharge.

Timestep too small at clock edges (typ)
   The whole circuit stopped at a clock edge with every node NaN. A copy of the kit's PSP model compiled with a NaN trace, used only for diagnosis, showed that Newton diverged in the clkgen cells across a step of about 0.5 to 1.5 ns and that every shorter retry started from the diverged guess. The OSDI MOS model has no iteration limiting, so no tolerance or integration option cured it. The benches now drive the clock as a PWL with 5 ns edges and a corner every 0.25 ns for 25 ns after each edge, which holds the step short exactly while the logic switches.

Whole circuit stopped in cycle 278 at fast_hot
   With the short-step clock the run at typ, slow_cold and slow_hot completes 400 cycles, but at fast_hot it stops 7 ns after a rising clock edge in cycle 278 after reset. The same diagnostic build of the PSP model showed Newton iterates of up to 3 V inside the StrongARM comparator as it fired, at steps of 10 to 100 ps, so the short-step window does not cover this event. A restart from the node voltages saved 8 ns before that edge ran through it without failing, which suggests that the divergence depends on the step history rather than on the circuit state. Attempt 1 was the short-step clock itself. Attempt 2 ran the same fast_hot deck with trapezoidal integration in place of gear, and it stopped earlier, in cycle 32 (164 us). Attempt 3 tightened the truncation-error bound (trtol=1 against the default of 7), which shortens the step as the latch starts to regenerate. That deck ran all 410 cycles at fast_hot with a density error of 0.0025 for 3575 s of CPU time, 14 % more than typ took before, and the modulator bench now sets trtol=1.

Whole circuit stopped in the falling edge of rst (slow_cold, +0.45 of full scale)
   The run stopped with "timestep too small" at 40.042 us, 3 ns into the 5 ns falling edge of rst that starts at 40.039 us (the failure time had been read as 40.004 us). No short-step window covered that edge, so steps of about 1 ns crossed the switching of rstb, rsti and the rstc latch and Newton diverged, which happened at this corner and input by chance of the state. Every bench now places a pacer window after the release of rst as well as after each clock edge, and the same case runs to the end.

Whole circuit took 3,865 to 4,312 Newton iterations a cycle
   The clock's corners 0.25 ns apart for 25 ns after each edge set 200 breakpoints a cycle, and ngspice restarts its step at a tenth of the gap after each one, which gave about 1,000 of the 1,385 time points of a cycle at typ, while ``.tran 10n`` capped the step everywhere else. The clock is now a plain pulse source and separate pacers hold the step short (benches/pacer.spice). Attempts, each on the first-cut or the rebuilt clkgen over 3 to 410 cycles:

   1. Breakpoints 0.5 ns apart for 15 ns after each edge: 1,387 iterations a cycle at typ, but the run stopped at slow_cold 15.8 ns after a clock edge, where the rebuilt clkgen still switches (its latency is 16.8 ns there).
   2. A pacer whose sine on a capacitor limits the step by truncation error, which costs about two time points where a breakpoint costs five, for 25 ns after each edge: typ ran 410 cycles (1,854 iterations a cycle, 1,287 s), but slow_cold, slow_hot and fast_hot stopped 7 to 18 ns after a rising edge, each time as the StrongARM latch regenerated, whose time constant is tens of picoseconds.
   3. A second pacer that runs a faster sine from the rise of the latch's clock until its outputs are 80 % of the supply apart: slow_hot and fast_hot ran 410 cycles (2,134 and 2,319 iterations a cycle, 1,338 and 1,433 s), but typ stopped in cycle 344, 7.5 ns after a rising edge, and slow_cold in cycle 59, 15.8 ns after one.
   4. The fixed windows replaced by a pacer that follows clkgen, from clk leaving a rail until the last complement of the new phase arrives. With the default truncation-error factor of 7 and steps scaled to match it took 1,077 to 1,950 iterations a cycle, but the 410-cycle runs at typ and slow_cold stopped 128 to 137 ns into phase 2, where the integrators slew, and a run without a pacer through the supply ramp stopped at 4.7 us at slow_cold. With trtol=1 the runs at typ, slow_hot and fast_hot stopped 7 to 11 ns after a rising edge, where the comparator's SR latch flips after both pacers had closed.
   5. Attempt 3 with a limit of four Newton iterations a time point instead of ten, so that a retry starts from a less diverged guess: slow_cold ran past cycle 59, but the clean-clone CI run stopped at fast_hot in cycle 288, 7.5 ns after a rising edge, and the iterations doubled to about 4,700 a cycle.
   6. Breakpoints 0.25 ns apart for 25 ns after each rising edge and 5 ns apart through the supply ramp, with the sine pacers after the falling edges and in the latch (about 3,150 iterations a cycle at typ): the clean-clone CI run stopped at slow_hot 15 ns into the first phase 2 after rst, where the DAC switches and int1 takes its largest step.
   7. Breakpoints 0.25 ns apart for 25 ns after both clock edges, as the first cut had, and 5 ns apart through the supply ramp, with the sine pacers after each edge and in the latch: about 4,400 iterations a cycle at typ and 45 to 50 minutes of CPU a corner. The landing CI run of that commit failed after 4,482 s with the modulator configuration's spec check failed; the part of its log that was kept does not name the row. Its 400-cycle runs start about 15 minutes into CI and the bench's time-out was 60 minutes, so a time-out is the likely cause, but this was not confirmed.
   8. Breakpoints 0.5 ns apart for 25 ns after both clock edges and no sine pacer there, with the latch pacer and the ramp breakpoints: 818 time points a cycle at typ against 1,351, and 2,395 to 2,531 iterations a cycle over 410 cycles (typ 2,137 s, slow_cold 2,182 s, slow_hot 2,014 s of CPU, on a machine loaded with about 20 other runs). Density error (0.0025), power (31.08, 22.11, 27.96 uW) and the virtual-ground levels are those of attempts 2, 3 and 7 to the printed digits. The fast_hot run stopped 7.5 ns after the rising edge that follows its last cycle, inside the 20 ns tail of the run, on a breakpoint, with every shorter retry failing. The run was then made to end 1 ns into that edge, before clkgen or the comparator respond, and a run that stops with "timestep too small" is run once more from the start with every edge breakpoint half a spacing later, which the bench prints as reruns = 1 (tests/test_modulator.py). With that, the clean-clone CI run of 13053ec ran the four corners without a stop (2,393 to 2,568 iterations a cycle, 2,180 to 2,307 s) and short_mode likewise, but runs of the DC sweep at typ stopped 9.5 ns into the 97th cycle after reset at -0.2 of full scale and 10 ns into the 171st at -0.45, after the rising edge, again on breakpoints, where the comparator has fired and clkgen's new phase arrives. Their reruns ran past those points before they were ended to free the machine for CI. Three stops in about 4,400 cycles put the chance of a stop near one in four a 400-cycle run, and every stop of this control came after a rising edge.
   9. Attempt 8 with breakpoints 0.25 ns apart after each rising edge, as attempt 7 and the first cut had there, and 0.5 ns apart after each falling edge: 945 time points a cycle at typ. The two typ cases that had stopped under attempt 8 ran past their stops (110 and 185 cycles, 3,045 and 2,992 iterations a cycle with the ramp). In the clean-clone CI run of b4587d2 the four modulator corners ran 410 cycles without a stop (2,961 to 3,103 iterations a cycle, 2,762 to 2,960 s), but short_mode at typ stopped 9.75 ns after the rising edge that starts its 44th cycle after reset, again on a breakpoint, and its rerun ran to the end. One stop in about 3,800 cycles of this control against three in about 4,400 of attempt 8 is too few to tell the two apart with confidence; attempt 9 costs about 25 % more CPU. This is the bench's step control, and the stop that remains possible is recorded in signoff/pending.

   A looser reltol of 1e-3 halved the iterations at typ but stopped at slow_cold and moved the fast_hot power from 45.2 to 55.0 uW, and 3e-4 stopped at fast_hot, so reltol stays at 1e-4. KLU gave no gain, because 89 % of the time is the evaluation of the PSP devices. A 13-cycle run at typ on an otherwise idle machine (``rusage all``) spent 111 of its 130 s loading the matrix, 2.0 ms an iteration for the 333 transistors, so 15 minutes of CPU a corner would allow about 1,100 iterations a cycle, fewer than any step control tried here that ran 400 cycles.

booster_n phase margin of 44 deg (fast_hot)
   Once the estimated wire loads came off the schematic, the booster_n loops crossed at 17.7 MHz with 44.3 deg, because the folding node and the booster's own mirror set poles close to that crossover. A 40 fF load gave 60.8 deg at 11.3 MHz, and a shorter booster mirror (L = 2 um) gave 50.6 deg but cost 1.9 dB of gain. A gate capacitor of 1.2 x 1.2 um on each booster_n output holds the crossover at 12 to 14 MHz, about 3.5 times the integrator's, with 53.7 to 54.9 deg.

ota1 gain read low at the negative end of the swing
   The first level of the gain staircase started 5 us after rst fell, while the switched-capacitor CMFB was still moving the output common mode (0.513 V against 0.534 V at the later levels). The lowest step therefore read 83.7 dB at fast_hot where the settled gain is 85.1 dB. Wider and longer booster_p pairs (0.3/0.26 um) and a longer booster_p load (L = 2 um) did not move it (83.50 and 83.67 dB), which pointed at the bench. The staircase now starts 55 us after rst falls, and every level is checked for drift of the input error.

ota1 layout
-----------

Metal too close at the generator's gate vias
   With vias on gate, source and drain, the kit's MOS generator put Metal2 about 0.15 um apart, and Metal1 and Via1 too close on 0.15 um devices. Devices are generated without gate vias, each gate drops 0.6 um on Metal1 to its own via, and narrow devices get extra Metal1 for the minimum area.

Bent rppd with a broken contact
   The generator's bent rppd draws a broken last contact, which failed five DRC rules. R1 and R2 are each built from 14 straight 27.5 um segments in series, joined on Metal2, and LVS merges the series resistors.

rppd without EXTBlock
   Magic writes rppd without EXTBlock, so LVS saw no resistor. layout/extblock.py adds the layer over each resistor's pSD after Magic writes the GDS.

Devices silently missing
   Magic refuses a second copy of a cell at the same place, so devices of identical sizes placed at one spot vanished, and measuring a cell by loading it lost the edit cell. Each new device is parked at its own spot and measured in place.

Unequal wire loads on the folding nodes
   Riser columns at the block edges gave foldp 98 fF against foldn 61 fF, with 12.7 fF between them. Risers now sit in the free column nearest their pins, n-side nets try the mirror of their partner first, and partner tracks never run side by side, which gives 54 and 62 fF with no direct coupling.

Unequal wire loads from the order of the tracks
   The script ordered each channel's tracks as p nets, middle nets, n nets, so the extracted wiring was foldp 58.6 against foldn 68.5 fF, outp 31.4 against outn 41.6 fF and sp 36.3 against sn 44.9 fF, and ctrl coupled 9.11 fF to foldn against 0.02 fF to foldp. The two halves of every pair now take neighbouring tracks and swap places where they cross the middle, every other track is mirrored about the middle, and risers are placed in mirror pairs. tools/symmetry.py reads 0.46 % at worst (inp against inn) and 0.57 fF of one-sided coupling at worst (nbias). The price is coupling between the halves of a pair (foldp to foldn 23 fF, sp to sn 13 fF).

Metal2 under its minimum area at track crossings
   The stacked via where a pair's halves swap tracks left 0.09 um² of Metal2 against 0.144 um² (M2.d). The Metal2 pad is 0.3 by 0.5 um.

Pairs split far from the middle
   Pairs that never cross the middle were still split between two tracks, so their crossing points lay up to 33 um off the middle and gnp_b differed from gnn_b by 28.8 %. Such a pair now shares one track.

n-side riser beside another net
   Where the mirror column of a p-side riser was taken, its n-side partner landed 1.6 um from another net's riser over 45 um, a one-sided coupling of 4.8 fF. Both risers of a pair are now placed together, in a pair of columns that are both free.

Flipped devices with drains at both ends
   Flipping every n-side device put M8's drains at the ends of a 4-finger device where M7 had its sources there, and outp differed from outn by 5.4 %. Only devices with an odd number of fingers are flipped.

One sink centroid with an extra strip
   One common-centroid array for M3 and M4 left foldp with one drain strip more than foldn (2 to 3 %). The sinks are two centroids that end on opposite halves, so each net has four drain strips.

Planted layout fault no longer built
   Once ``make layout`` also ran tools/nwell.py, the planted fault's floating well made the build fail, which signoff counts as a fault not caught. The fault builds the GDS alone (``make build/layout/ota1.gds``), and DRC catches it (LU.a).

Metal2 space between stubs of one net in a resized trial
   With the booster_p pair at 2/1 um two vss stubs lay 0.47 um apart (M2.b). Stubs of one net closer than the Metal2 space are joined.

Noise and the model
-------------------

SNDR of 76.7 to 78.4 dB in the model
   The first run of model_sndr (extracted ota1) gave 77.55 dB at typ, 78.42 dB at slow_cold, 77.21 dB at slow_hot and 76.73 dB at fast_hot at -6 dBFS, against 78 dB. ota1's flicker and its thermal noise sampled in phase 2 each came out about three times their shares of the plan's budget (2.41e-10 and 1.13e-10 V² at typ against 0.80e-10 and 0.37e-10). The flicker generators of the held noise deck at 1 kHz (schematic ota1, typ) put 42 % of the flicker in the PMOS output-branch sources M9 to M12 (3 um long), 22 % in the input pair, 19 % in the NMOS sinks and most of the rest in the booster_n input pairs. The sampled thermal noise is the white level over a noise bandwidth of 1/(4 tau), and tau was 46 to 59 ns, where the plan assumed 82 ns.

   1. Sources M9 to M12 at twice the length and width, sinks M3 and M4 at 120u/16u with their mirror (MB3, MB5 and the booster_p tail) scaled alike, input pair at 160u and then 120u: 78.9 dB at typ but 77.8 dB at fast_hot (first fit of the noise, see below), and pm_boost_n2 fell to 44.8 deg at fast_hot with the 160u pair. Not taken.
   2. Sources at twice the length and width and the input pair at 120u/3u, sinks as before: 78.05 dB at fast_hot and 78.80 dB at typ, but pm_boost_p2 fell to 44.95 deg at fast_hot, because the wider sources load the node that booster_p holds. Not taken.
   3. Sources at twice the length with the same width and the input pair at 120u/3u, then a cap_cmim of 1 pF or 2 pF on each output of the first integrator, which narrows the band of the sampled OTA noise: 78.02, 78.33 and 78.62 dB at fast_hot with every booster margin at least 50 deg, but the extracted ota1 then gave 71.0 dB of gain at fast_hot. M9 and M11 mirror MB1, so half their W/L halved their current, and the common-mode sources M10 and M12, also at half their W/L, took up the rest with a saturation voltage that no longer fits the 0.2 V across them at the ends of the swing. With M9 and M11 at twice the length and width the gain was still 77.4 dB at fast_hot. Not taken.
   4. Sources as before, input pair at 120u/3u and 2 pF on each output: 77.98 dB at fast_hot and 78.27 dB at slow_hot, every other row met at fast_hot.
   5. Attempt 4 with the common-mode sources M10 and M12 at 36u/6u (twice the length and width, so the same current and saturation voltage and a quarter of their flicker referred to the input): 78.38 dB at fast_hot and 78.63 dB at slow_hot, gain 85.2 dB and pm_boost_p2 46.7 deg at fast_hot. With four times the gate area on ctrl, cmfb1 no longer settles within rst, so the offset bench read trim steps down to 0.04 mV (held_scale 0.24 to 0.67) while its rows still passed. Not taken.
   6. Attempt 5 with M10 and M12 at 27u/4.5u (1.5 times the length and width), where cmfb1 settles within rst again (held_scale 1.02 at typ and slow_cold in a trial that also had larger sinks). This is the design.

Flicker read from the total noise of the held deck
   The model first fitted S_w (1 + f_c / f) to the whole input-referred noise of the held deck from 1 kHz up. The held deck leaves the virtual ground floating, so the gate tunnelling current of the input pair integrates on it as a 1/f² part (22 % of the noise at 1 kHz at typ), which the switched circuit, recharging that node every cycle, never shows, and which the fit read as flicker (2.41e-10 against 2.14e-10 V² at typ). The deck now writes every device's noise generators, flicker is the sum of the flicker generators, and the white level is what remains above 100 kHz once flicker and gate tunnelling are taken out.

Settling time constant read from the booster tail (slow_hot)
   The time constant was fitted to the error between 3 % and 0.03 % of the step. In attempt 1 a slow tail of the booster loops held the error near 1 % for several hundred nanoseconds at slow_hot, and the fit read 148 ns where the main pole gives about 89 ns, which made the sampled thermal noise look smaller than it is. The fit now uses the error between 10 % and 1 %.

Offset bench
------------

Offset bench too slow as first planned
   Reading every trim code by its drift needed about 30 clocked cycles at about 5 s each. The codes are now read in a held phase 2, one microsecond each, and one clocked cycle at 11111 scales the held readings to the loop.

Held readings 1.8 % below the drift
   The parasitic capacitance on the right plate of Cs1 adds to the charge of the offset but not to that of the DAC, so the held readings ran low. The calibration cycle at 11111 removes it (scale 1.016 to 1.026).

Trim bits do not add
   The sum of the single-bit steps missed the measured code by 1.3 mV at 01111 and 11111, so the bench measures all 32 codes instead of five bits.

Decision memory in the drift reading
   A repeated decision moves int1 about 12 uV less than an alternating one, which showed as a false 0.057 mV shift between the readings with the pins at zero and at full scale. The decisions alternate in every cycle used.

Trim step 30 % above plan
   The first offset runs measured steps of 2.06 mV at typ and 2.43 mV at fast_hot against 1.65 and 1.88 mV planned, a range of about 32 mV. The trim DAC's diode went from 17 to 19 unit fingers, which scales every step by 0.89 and leaves a range above 23 mV at slow_cold with mismatch (20 fingers gave 1.46 to 1.61 mV steps there but a range down to 22.8 mV).

Offset sample stopped in the supply ramp (slow_cold)
   With the 120 um input pair, sample 5 at slow_cold stopped with "timestep too small" at 5.37 us, halfway up the supply ramp, where the ramp pacer held the step near 25 ns. The pacer now holds it near 12 ns (a sine of 0.5 us), and all 80 samples ran, at a mean of 34.2 s of CPU a sample at slow_cold against 32.5 s before.

Held scale of 0.87 to 0.92 on some offset samples (slow_hot)
   The offset bench scales its held readings by the clocked offset change from code 11111 to 10000, and the 11111 cycle was the first cycle after rst fell. That cycle still settles from the release, and the settling differs from sample to sample with mismatch, so samples 5, 6 and 12 at slow_hot read held scales of 0.94, 0.92 and 0.97 against 0.99 to 1.03 for the others (schematic, with the trim DAC of 19 fingers) and their trim steps read low by as much. The first cycle after the release is now left out like the first cycle after a code change, and the 11111 cycle follows a change cycle at the end of the clocked part. The same six samples then read 1.012 to 1.015, and a sample whose held scale lies outside 0.95 to 1.10 or whose bit steps lie outside 0.6 to 1.5 times the planned step fails.

Trim range below 23 mV at slow_cold
   The 120 um input pair raised gm1, so one unit of the trim DAC moved the offset less and the smallest range at slow_cold was 22.37 mV in the clean-clone CI run of 827060a (21.5 to 25.4 mV over 20 samples on the schematic with the corrected calibration), against the 23 mV that the specification gives. The DAC's diode went from 19 to 17 unit fingers, which scales every step by 1.12: 24.2 to 28.6 mV at slow_cold on the schematic. A project row (trim_range) now holds every sample at every corner to 23 mV.

Offset shift in the first full-scale cycle (open)
   After the headroom resize, the offset that some samples read in the first full-scale cycle lies up to 1.53 mV (slow_cold) and 2.75 mV (slow_hot) from the one of the start cycles, in the clean-clone CI run of fe7d58c, against at most 0.1 mV before. A run at slow_hot with the two full-scale cycles swapped (12 samples, extracted) moved the same values to the other cycle to four digits, so the pins play no part. The third clocked cycle after the release of rst still settles from it, and the start cycles may carry part of that settling too. No row bounds this figure, and signoff/pending keeps it open.

Benches
-------

ota1_gain with no operating point (slow_cold, extracted ota1)
   With the supply and references at their full levels from time zero, the operating point of the gain bench converged only through ngspice's transient fallback, and on the extracted ota1 at slow_cold it failed ("trouble with node xbias.pg"), so the bench printed no gain. The supply, references and rst now ramp up from zero, so the run starts from a solved all-zero state.

ota1_gain offset of the wrong sign (typ)
   A hand-made stand-in for the trim DAC sent 16 units to foldp where the integrator sends them to foldn, which flipped the sign of the offset (-1.0 mV became +0.96 mV). The bench now instantiates the trimdac cell at code 10000, wired as in int1.

Start-up fault not caught
   A first circuit fault wired the bias start-up pull-down to the NMOS diode instead of the PMOS gate. The startup bench still met its row at typ (11.9 us), because the supply ramp itself starts the beta multiplier in simulation. The planted circuit fault is a copied delay capacitor in clkgen instead, which the clkgen bench catches (gap 0.22 ns against 2 ns at fast_hot).

int1_settle deck could not have run
   The deck read ``.meas`` results inside its control block, where ngspice does not provide them, and ``.tran`` with a control ``run`` made ngspice run the transient twice. The analysis and every measurement now run inside the control block, and a failed measurement voids the run.

Startup bench stopped at the crossing of ff, 1.32 V and 70 C with wcs passives
   ``make crossings`` stopped the startup bench with "timestep too small" 8 ns after a falling clock edge (80.09 us), with the clock pacer's sine of 8 ns holding the step near 0.2 ns. The same case with a sine of 4 ns ran to the end (bias 11.91 us, virtual grounds 0.2998 and 0.309 V, ``signoff sim crossings/crossings.toml startup --corner fast_passives_slow``), and benches/startup.sp now sets it.

Latch pacer open through the supply ramp (slow_cold)
   In the middle of the supply ramp the comparator's clock floats near 0.15 V while its outputs sit together, which held the latch pacer open for about 1.5 us of 0.08 ns steps: 19,764 of the 51,948 time points of the startup bench at slow_cold. The pacer stays shut until the end of the ramp (its parameter awake), since the comparator cannot decide before rst falls. stb at slow_cold went from 65,921 to 27,220 transient iterations with the same figures.

stb without an operating point on a stale extraction
   With an ota1 layout drawn before every net was labelled, stb stopped at typ with "singular matrix" at xdut.xint1.xota.nbias and xdut.xint1.xota.vrp, because its monitor probes named nets that the extraction did not have. Every routed net now carries a label, and stb runs at every corner.

Whole-circuit bench dearer after the redraw
   The clean-clone CI run of fe7d58c took 2,878 to 3,049 s of CPU a corner for the whole circuit against 2,304 to 2,389 s for 827060a, with about the same number of Newton iterations a cycle. The redrawn ota1 extracts as 178 device instances against 124, because every dummy and every finger of the common centroids is a device of its own, so the whole circuit has 310 PSP devices against 256 and an iteration took 2.5 ms against 1.9 ms. Nothing has been changed for it since (signoff/pending, modulator_cpu and ci_cpu).

make -n test read inside make test
   The test that reads ``make -n`` on a clean copy of the tree passed alone but failed in the first clean-clone CI run, because under ``make test`` the inner make inherited the outer make's level and printed "Entering directory" with the temporary path, which holds the word pytest. The test now runs make without the outer make's level and flags and with ``--no-print-directory``, and looks for the whole command ``python3 -m pytest``.

SNDR sweep ended by the bench's time-out
   With four noise seeds at each of 33 input levels, ``make sndr_sweep`` needs about 15 minutes of loop runs a corner, past the 10 minutes that signoff/modulator.toml allows the model_sndr bench, and on revision 2fbcfc4 both corners stopped at that limit (doc/sndr_sweep.rst, run at the lowest priority beside a CI run). The sweep needs fewer levels or a longer limit of its own; it has not been run again since.

DC sweep ended by the bench's time-out
   ``make dc_sweep`` was started with 16 cases on three cores beside four other whole-circuit runs, so each ran at about a third of a core, and signoff ended every case at the bench's time-out of 60 minutes of wall time before it could finish (the record showed each as not run to the end). The sweep is run through ``make dc_sweep``, one case a core (``JOBS``, 8), with nothing else beside it.
