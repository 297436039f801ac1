Model sweeps
============

The Adler model's lock range and window margin over input amplitude, temperature
and the crossed corners, with its parameters from block runs of the extracted core,
trim and injector at each point and the code of the production procedure at 27 C and 1.8 V.
This file is written by ``python3 -m brudiv.modelsweep`` (``make model-sweeps``),
run on 2026-12-21 at commit 4a0dc4a. The figures are the model's, not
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
     - 1.81
     - 3.42
     - 4.75
     - 5.80
     - 6.67
     - 7.39
     - 7.98
     - 8.48
   * - slow
     - 1.86
     - 3.48
     - 4.77
     - 5.74
     - 6.50
     - 7.10
     - 7.61
     - 8.05
   * - fast
     - 1.44
     - 2.76
     - 3.88
     - 4.80
     - 5.57
     - 6.22
     - 6.79
     - 7.26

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
     - 6.45
     - 6.08
     - 5.80
     - 5.27
     - 4.85
   * - slow
     - 5.74
     - 5.43
     - 5.23
     - 4.75
     - 4.41
   * - fast
     - 7.28
     - 6.79
     - 6.22
     - 5.30
     - 4.80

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
     - 1.84
     - 2.48
     - 0.62
     - 1.07
   * - slow
     - 2.03
     - 1.96
     - 0.91
     - 1.44
   * - fast
     - 2.29
     - 2.72
     - 0.59
     - 1.07
   * - slow_hot
     -
     -
     - 0.91
     -
   * - fast_hot_low_supply
     -
     -
     - 0.59
     -
   * - fast_cold_high_supply
     -
     - 2.72
     -
     -
   * - slow_low_passives
     - 1.53
     -
     -
     -
   * - fast_high_passives
     -
     -
     -
     - 1.22

