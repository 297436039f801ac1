Trim step spread at slow
========================

The free-running frequency at trim codes 0, 1 and 2 was simulated at the slow corner
(ss, high resistance and capacitance, -40 C, 1.62 V) with injection off, once for each
of 16 mismatch samples with the seeds shown, on the extracted core and trim bank.
Code 0 is held for 60 ns after en and every later code for 30 ns, and each slot passes the
trim bench's settling checks before its frequency is read. The steps are given as a share
of the lower code's frequency. The run was made by ``python3 -m brudiv.trimspread --samples 16 --jobs 2`` on 2026-12-21 at
commit 1476872, and this file is written by it.

.. list-table::
   :header-rows: 1

   * - Sample
     - Seed
     - Step 0 to 1 (%)
     - Step 1 to 2 (%)
   * - 1
     - 1
     - 0.6972
     - 0.6998
   * - 2
     - 2
     - 0.6990
     - 0.6963
   * - 3
     - 3
     - 0.6979
     - 0.6982
   * - 4
     - 4
     - 0.7011
     - 0.6980
   * - 5
     - 5
     - 0.6987
     - 0.6992
   * - 6
     - 6
     - 0.6998
     - 0.6985
   * - 7
     - 7
     - 0.6989
     - 0.6986
   * - 8
     - 8
     - 0.7004
     - 0.6956
   * - 9
     - 9
     - 0.6995
     - 0.6976
   * - 10
     - 10
     - 0.6985
     - 0.6962
   * - 11
     - 11
     - 0.6974
     - 0.6980
   * - 12
     - 12
     - 0.6992
     - 0.7002
   * - 13
     - 13
     - 0.6977
     - 0.6978
   * - 14
     - 14
     - 0.6982
     - 0.6994
   * - 15
     - 15
     - 0.6990
     - 0.6998
   * - 16
     - 16
     - 0.6997
     - 0.6986

.. list-table::
   :header-rows: 1

   * - Statistic
     - Step 0 to 1 (%)
     - Step 1 to 2 (%)
   * - Mean
     - 0.6989
     - 0.6982
   * - Sigma
     - 0.0011
     - 0.0013
   * - Min
     - 0.6972
     - 0.6956
   * - Max
     - 0.7011
     - 0.7002
   * - Samples above 0.7 %
     - 2
     - 1
