SNDR against input level
========================

The model of the modulator was run with its parameters from the block simulations of model_sndr (extracted ota1, the other blocks from their schematics) for a coherent sine near 370 Hz of 524,288 points, Hann window, band 0.5 Hz to 1 kHz. Thermal and flicker noise are estimates from ngspice .noise, because ngspice has no periodic noise analysis. The overload point is the first level above the best SNDR at which SNDR lies 6 dB or more below the best.

The record was made by ``make sndr_sweep`` on revision 2fbcfc4.

Failed runs
-----------

The run at typ gave no sweep ([Errno 2] No such file or directory: 'build/sndr_sweep/typ/spec/model_sndr/typ/sndr_levels.txt'). The end of its log reads:

::

   model_sndr typ: the command of bench model_sndr had not finished after 10 minutes (patience = 3 triples every time-out); see build/sndr_sweep/typ/spec/model_sndr/typ/command.log
   row sndr, not measured: 1 of 1 runs gave no value: at typ, the command of bench model_sndr had not finished after 10 minutes (patience = 3 triples every time-out); see build/sndr_sweep/typ/spec/model_sndr/typ/command.log
   row sndr_stretch, not measured: 1 of 1 runs gave no value: at typ, the command of bench model_sndr had not finished after 10 minutes (patience = 3 triples every time-out); see build/sndr_sweep/typ/spec/model_sndr/typ/command.log
   Not a sign-off. Schematic of bias, ota2, trimdac, switch_tg, switch_n; runs in build/sndr_sweep/typ/spec

The run at fast_hot gave no sweep ([Errno 2] No such file or directory: 'build/sndr_sweep/fast_hot/spec/model_sndr/fast_hot/sndr_levels.txt'). The end of its log reads:

::

   model_sndr fast_hot: the command of bench model_sndr had not finished after 10 minutes (patience = 3 triples every time-out); see build/sndr_sweep/fast_hot/spec/model_sndr/fast_hot/command.log
   row sndr, not measured: 1 of 1 runs gave no value: at fast_hot, the command of bench model_sndr had not finished after 10 minutes (patience = 3 triples every time-out); see build/sndr_sweep/fast_hot/spec/model_sndr/fast_hot/command.log
   row sndr_stretch, not measured: 1 of 1 runs gave no value: at fast_hot, the command of bench model_sndr had not finished after 10 minutes (patience = 3 triples every time-out); see build/sndr_sweep/fast_hot/spec/model_sndr/fast_hot/command.log
   Not a sign-off. Schematic of bias, ota2, trimdac, switch_tg, switch_n; runs in build/sndr_sweep/fast_hot/spec
