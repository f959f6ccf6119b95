DC sweep of the whole circuit
=============================

The modulator bench runs the whole circuit on transistors for 400 cycles after reset at each DC input and corner, against the ideal loop over the same cycles, with the extracted ota1 and every other block on its schematic. Made by ``make dc_sweep`` (tools/sweep.py), one run a case with the command ``signoff sim signoff/modulator.toml modulator --corner CORNER -D pins=INPUT``, unless the result names another run of the same bench and deck (a file source.txt in the case's folder). A run that stopped gives the last line its bench printed. Reruns counts the runs that the bench made again after a numerical stop.

Every case was run on the circuit of revision b4587d2, whose cells, ota1 layout and bench step control are unchanged through 1d1746f, which recorded the last four cases. That is the circuit before ota1 was resized for noise (49aafbf and 827060a), so this record does not describe the present circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - input (of full scale)
     - density
     - ideal
     - error
     - power (uW)
     - CPU (s)
     - iterations a cycle
     - reruns
     - result
   * - typ
     - -0.45
     - 0.275
     - 0.275
     - 0
     - 31.08
     - 2573
     - 2965
     - 0
     - within 0.01
   * - typ
     - -0.20
     - 0.4
     - 0.4
     - 0
     - 31.09
     - 2612
     - 2981
     - 0
     - within 0.01
   * - typ
     - +0.10
     - 0.5475
     - 0.55
     - 0.0025
     - 31.09
     - 2611
     - 2973
     - 0
     - within 0.01
   * - typ
     - +0.30
     - 0.6475
     - 0.65
     - 0.0025
     - 31.08
     - 2777
     - 2980
     - 0
     - within 0.01; the function-row run of this corner in the clean-clone CI run of b4587d2 (signoff run, the same bench and deck)
   * - typ
     - +0.45
     - 0.7225
     - 0.725
     - 0.0025
     - 31.08
     - 2544
     - 2968
     - 0
     - within 0.01
   * - slow_cold
     - -0.45
     - 0.275
     - 0.275
     - 0
     - 22.1
     - 2940
     - 3085
     - 0
     - within 0.01
   * - slow_cold
     - -0.20
     - 0.4
     - 0.4
     - 0
     - 22.11
     - 2718
     - 3101
     - 0
     - within 0.01
   * - slow_cold
     - +0.10
     - 0.5475
     - 0.55
     - 0.0025
     - 22.11
     - 2369
     - 3098
     - 0
     - within 0.01
   * - slow_cold
     - +0.30
     - 0.6475
     - 0.65
     - 0.0025
     - 22.11
     - 2960
     - 3103
     - 0
     - within 0.01; the function-row run of this corner in the clean-clone CI run of b4587d2 (signoff run, the same bench and deck)
   * - slow_cold
     - +0.45
     - 0.7225
     - 0.725
     - 0.0025
     - 22.1
     - 2938
     - 3091
     - 0
     - within 0.01
   * - slow_hot
     - -0.45
     - 0.275
     - 0.275
     - 0
     - 27.95
     - 2544
     - 2958
     - 0
     - within 0.01
   * - slow_hot
     - -0.20
     - 0.4
     - 0.4
     - 0
     - 27.96
     - 4359
     - 3139
     - 1
     - within 0.01
   * - slow_hot
     - +0.10
     - 0.55
     - 0.55
     - 0
     - 27.96
     - 2253
     - 2981
     - 0
     - within 0.01
   * - slow_hot
     - +0.30
     - 0.6475
     - 0.65
     - 0.0025
     - 27.96
     - 2762
     - 2961
     - 0
     - within 0.01; the function-row run of this corner in the clean-clone CI run of b4587d2 (signoff run, the same bench and deck)
   * - slow_hot
     - +0.45
     - 0.7225
     - 0.725
     - 0.0025
     - 27.95
     - 2537
     - 2952
     - 0
     - within 0.01
   * - fast_hot
     - -0.45
     - 0.275
     - 0.275
     - 0
     - 45.19
     - 2840
     - 3058
     - 0
     - within 0.01
   * - fast_hot
     - -0.20
     - 0.4
     - 0.4
     - 0
     - 45.2
     - 2643
     - 3057
     - 0
     - within 0.01
   * - fast_hot
     - +0.10
     - 0.5475
     - 0.55
     - 0.0025
     - 45.2
     - 2315
     - 3055
     - 0
     - within 0.01
   * - fast_hot
     - +0.30
     - 0.6475
     - 0.65
     - 0.0025
     - 45.2
     - 2836
     - 3053
     - 0
     - within 0.01; the function-row run of this corner in the clean-clone CI run of b4587d2 (signoff run, the same bench and deck)
   * - fast_hot
     - +0.45
     - 0.7225
     - 0.725
     - 0.0025
     - 45.19
     - 2857
     - 3049
     - 0
     - within 0.01
