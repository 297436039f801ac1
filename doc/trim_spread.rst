Trim step spread at slow
========================

The free-running frequency at trim codes 0, 1 and 2 was simulated at the slow corner
(ss, high resistance and capacitance, -40 C, 1.62 V) with injection off, once for each
of 16 mismatch samples with the seeds shown, on the extracted core, trim bank
and injector.
Code 0 is held for 60 ns after en and every later code for 30 ns, and each slot passes the
trim bench's settling checks before its frequency is read. The steps are given as a share
of the lower code's frequency. The run was made by ``python3 -m brudiv.trimspread --samples 16 --jobs 3`` on 2026-12-21 at
commit 01443c5, and this file is written by it.

.. list-table::
   :header-rows: 1

   * - Sample
     - Seed
     - Step 0 to 1 (%)
     - Step 1 to 2 (%)
   * - 1
     - 1
     - 0.6976
     - 0.7009
   * - 2
     - 2
     - 0.6995
     - 0.6974
   * - 3
     - 3
     - 0.6977
     - 0.6995
   * - 4
     - 4
     - 0.7012
     - 0.6993
   * - 5
     - 5
     - 0.6978
     - 0.7002
   * - 6
     - 6
     - 0.7002
     - 0.6997
   * - 7
     - 7
     - 0.6982
     - 0.6995
   * - 8
     - 8
     - 0.7007
     - 0.6969
   * - 9
     - 9
     - 0.6984
     - 0.6985
   * - 10
     - 10
     - 0.6993
     - 0.6978
   * - 11
     - 11
     - 0.6973
     - 0.6991
   * - 12
     - 12
     - 0.6998
     - 0.7014
   * - 13
     - 13
     - 0.6999
     - 0.6979
   * - 14
     - 14
     - 0.6984
     - 0.7007
   * - 15
     - 15
     - 0.6984
     - 0.7008
   * - 16
     - 16
     - 0.6999
     - 0.6999

.. list-table::
   :header-rows: 1

   * - Statistic
     - Step 0 to 1 (%)
     - Step 1 to 2 (%)
   * - Mean
     - 0.6990
     - 0.6993
   * - Sigma
     - 0.0012
     - 0.0013
   * - Min
     - 0.6973
     - 0.6969
   * - Max
     - 0.7012
     - 0.7014
   * - Samples above 0.7 %
     - 3
     - 5
