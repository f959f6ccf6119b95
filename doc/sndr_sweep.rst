SNDR against input level
========================

The model of the modulator was run with its parameters from the block simulations of model_sndr (extracted ota1, the other blocks from their schematics) for a coherent sine near 370 Hz of 524,288 points, Hann window, band 0.5 Hz to 1 kHz. Thermal and flicker noise are estimates from ngspice .noise, because ngspice has no periodic noise analysis. The overload point is the first level above the best SNDR at which SNDR lies 6 dB or more below the best.

The record was made by ``make sndr_sweep`` on a tree of revision 827060a with uncommitted changes (827060a-dirty), which were not recorded.

Summary
-------

========  ====================  ==============  =========  ===============
corner    SNDR at -6 dBFS (dB)  best SNDR (dB)  at (dBFS)  overload (dBFS)
========  ====================  ==============  =========  ===============
typ       78.90                 81.69           -2.5       0
fast_hot  78.21                 80.87           -2.5       0
========  ====================  ==============  =========  ===============

Sweep at typ
------------

============  =========
input (dBFS)  SNDR (dB)
============  =========
-80           5.31
-77.5         7.87
-75           10.39
-72.5         12.59
-70           15.31
-67.5         17.70
-65           20.29
-62.5         22.77
-60           25.26
-57.5         27.73
-55           30.16
-52.5         32.47
-50           34.87
-47.5         37.17
-45           39.85
-42.5         42.82
-40           45.19
-37.5         47.86
-35           50.27
-32.5         52.82
-30           55.30
-27.5         58.04
-25           60.41
-22.5         63.00
-20           65.37
-17.5         67.97
-15           70.40
-12.5         72.81
-10           75.36
-7.5          77.61
-5            79.78
-2.5          81.69
0             52.96
============  =========

Sweep at fast_hot
-----------------

============  =========
input (dBFS)  SNDR (dB)
============  =========
-80           4.85
-77.5         7.41
-75           9.72
-72.5         12.34
-70           14.86
-67.5         17.12
-65           19.63
-62.5         22.17
-60           24.59
-57.5         27.05
-55           29.50
-52.5         31.77
-50           34.15
-47.5         36.36
-45           39.26
-42.5         42.14
-40           44.35
-37.5         47.02
-35           49.54
-32.5         52.11
-30           54.64
-27.5         57.21
-25           59.79
-22.5         62.19
-20           64.57
-17.5         67.22
-15           69.76
-12.5         72.18
-10           74.56
-7.5          76.89
-5            79.16
-2.5          80.87
0             53.09
============  =========
