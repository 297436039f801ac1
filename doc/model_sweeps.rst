Model sweeps
============

The Adler model's lock range and window margin over input amplitude, temperature
and the crossed corners, with its parameters from block runs of the extracted core
and trim at each point and the code of the production procedure at 27 C and 1.8 V.
This file is written by ``python3 -m brudiv.modelsweep`` (``make model-sweeps``),
run on 2026-12-20 at commit 9a0ea2d. The figures are the model's, not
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
     - 2.13
     - 3.94
     - 5.34
     - 6.44
     - 7.31
     - 7.99
     - 8.49
     - 8.86
   * - slow
     - 2.34
     - 4.25
     - 5.63
     - 6.61
     - 7.28
     - 7.73
     - 8.05
     - 8.28
   * - fast
     - 1.62
     - 3.08
     - 4.28
     - 5.24
     - 6.05
     - 6.75
     - 7.32
     - 7.78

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
     - 7.54
     - 6.68
     - 6.44
     - 5.86
     - 5.57
   * - slow
     - 6.61
     - 6.13
     - 5.88
     - 5.64
     - 5.13
   * - fast
     - 8.36
     - 7.61
     - 7.18
     - 5.67
     - 5.24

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
     - 2.13
     - 2.91
     - 0.79
     - 1.44
   * - slow
     - 2.25
     - 2.36
     - 1.22
     - 1.72
   * - fast
     - failed
     - failed
     - failed
     - failed
   * - slow_hot
     -
     -
     - 1.22
     -
   * - fast_hot_low_supply
     - failed
     - failed
     - failed
     - failed
   * - fast_cold_high_supply
     -
     - 3.35
     -
     -
   * - slow_low_passives
     - 1.87
     -
     -
     -
   * - fast_high_passives
     -
     -
     -
     - 1.27

Failed runs
-----------

A run that fails gives no figure for any point of its table row.

- margin at fast: margin fast: the command of bench margin exited with 1: margin: free running: the tank had not reached 90 % of its amplitude by 190.0 ns; see build/model_sweeps/margin_fast/spec/margin/fast/command.log
- margin at fast_hot_low_supply: margin fast_hot_low_supply: the command of bench margin exited with 1: margin: free running: the tank had not reached 90 % of its amplitude by 190.0 ns; see build/model_sweeps/margin_fast_hot_low_supply/spec/margin/fast_hot_low_supply/command.log

