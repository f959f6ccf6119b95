DC sweep of the whole circuit
=============================

The modulator bench runs the whole circuit on transistors for 400 cycles after reset at each DC input and corner, against the ideal loop over the same cycles, with the extracted ota1 and every other block on its schematic. Made by ``make dc_sweep`` (tools/sweep.py), one run a case with the command ``signoff sim signoff/modulator.toml modulator --corner CORNER -D pins=INPUT``. A run that stopped gives the last line its bench printed.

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
     - result
   * - typ
     - -0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - typ
     - -0.20
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - typ
     - +0.10
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - typ
     - +0.30
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - typ
     - +0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_cold
     - -0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_cold
     - -0.20
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_cold
     - +0.10
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_cold
     - +0.30
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_cold
     - +0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_hot
     - -0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_hot
     - -0.20
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_hot
     - +0.10
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_hot
     - +0.30
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - slow_hot
     - +0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - fast_hot
     - -0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - fast_hot
     - -0.20
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - fast_hot
     - +0.10
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - fast_hot
     - +0.30
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
   * - fast_hot
     - +0.45
     - 
     - 
     - 
     - 
     - 
     - 
     - not run to the end
