Trim step spread at slow
========================

The free-running frequency at trim codes 0, 1 and 2 was simulated at the slow corner
(ss, high resistance and capacitance, -40 C, 1.62 V) with injection off, once for each
of 16 mismatch samples with the seeds shown, on the extracted core, trim bank
and injector.
Each code is held on its pins from the start in a run of its own, started by one kick across
the tank, and read 40 to 45 ns after en, where it passes the trim bench's settling checks.
The steps are given as a share of the lower code's frequency. The run was made by ``python3 -m brudiv.trimspread --samples 16 --jobs 3`` on 2026-12-21 at
commit 65db732, and this file is written by it.

.. list-table::
   :header-rows: 1

   * - Sample
     - Seed
     - Step 0 to 1 (%)
     - Step 1 to 2 (%)
   * - 1
     - 1
     - 0.7116
     - 0.7067
   * - 2
     - 2
     - 0.7138
     - 0.7033
   * - 3
     - 3
     - 0.7126
     - 0.7054
   * - 4
     - 4
     - 0.7155
     - 0.7051
   * - 5
     - 5
     - 0.7135
     - 0.7064
   * - 6
     - 6
     - 0.7140
     - 0.7053
   * - 7
     - 7
     - 0.7133
     - 0.7056
   * - 8
     - 8
     - 0.7144
     - 0.7024
   * - 9
     - 9
     - 0.7142
     - 0.7047
   * - 10
     - 10
     - 0.7137
     - 0.7035
   * - 11
     - 11
     - 0.7126
     - 0.7051
   * - 12
     - 12
     - 0.7141
     - 0.7073
   * - 13
     - 13
     - 0.7140
     - 0.7036
   * - 14
     - 14
     - 0.7128
     - 0.7066
   * - 15
     - 15
     - 0.7137
     - 0.7070
   * - 16
     - 16
     - 0.7142
     - 0.7057

.. list-table::
   :header-rows: 1

   * - Statistic
     - Step 0 to 1 (%)
     - Step 1 to 2 (%)
   * - Mean
     - 0.7136
     - 0.7052
   * - Sigma
     - 0.0009
     - 0.0014
   * - Min
     - 0.7116
     - 0.7024
   * - Max
     - 0.7155
     - 0.7073
   * - Samples above 0.7 %
     - 16
     - 16
