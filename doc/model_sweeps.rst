Model sweeps
============

The Adler model's lock range and window margin over input amplitude, temperature
and the crossed corners, with its parameters from block runs of the extracted core
and trim at each point and the code of the production procedure at 27 C and 1.8 V.
This file is written by ``python3 -m brudiv.modelsweep`` (``make model-sweeps``),
run on 2026-12-20 at commit d750236. The figures are the model's, not
transistor lock ranges.

Lock range against input amplitude (%)
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 mVpp
     - 200 mVpp
     - 300 mVpp
     - 400 mVpp
     - 500 mVpp
     - 600 mVpp
     - 700 mVpp
     - 800 mVpp
   * - tt
     - 1.74
     - 3.29
     - 4.55
     - 5.56
     - 6.42
     - 7.16
     - 7.83
     - 8.42
   * - slow
     - 2.26
     - 4.21
     - 5.73
     - 6.96
     - 8.01
     - 8.91
     - 9.66
     - 10.23
   * - fast
     - 1.15
     - 2.22
     - 3.14
     - 3.90
     - 4.52
     - 5.05
     - 5.51
     - 5.91

Lock range against temperature at 400 mVpp (%)
----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 85 C
     - 125 C
   * - tt
     - 6.38
     - 5.96
     - 5.56
     - 5.04
     - 4.76
   * - slow
     - 6.96
     - 6.33
     - 6.05
     - 5.52
     - 5.15
   * - fast
     - 6.16
     - 5.85
     - 5.22
     - 4.30
     - 3.90

Window margin, the nearer of the two edges (% of the edge)
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 125 C, 1.62 V
     - 125 C, 1.98 V
   * - tt
     - 1.98
     - 2.41
     - 0.73
     - 1.16
   * - slow
     - 2.31
     - 2.62
     - 1.18
     - 1.60
   * - fast
     - 1.77
     - 2.18
     - 0.41
     - 0.74
   * - slow_hot
     -
     -
     - 1.18
     -
   * - fast_hot_low_supply
     -
     -
     - 0.41
     -
   * - fast_cold_high_supply
     -
     - 2.18
     -
     -
   * - slow_low_passives
     - 1.37
     -
     -
     -
   * - fast_high_passives
     -
     -
     -
     - 1.05

