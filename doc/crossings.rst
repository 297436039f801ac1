Crossed corners
===============

Each block's shortest bench was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, beyond the three
sign-off corners, by ``make crossings`` on 2026-12-20 at commit 06d7341.
The drawn core and trim bank are simulated as extracted, the other blocks as schematics.
This file is written by ``python3 -m brudiv.crossings``.

startup (brudiv_core, brudiv_trim, brudiv_buf)
----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - t90_ns
     - amplitude_mv
     - swing_mvpp
   * - slow_hot
     - 74.512
     - 279.31
     - 810.63
   * - fast_hot_low_supply
     - 37.196
     - 479.74
     - 809.43
   * - fast_cold_high_supply
     - 17.945
     - 688.61
     - 925.14
   * - slow_low_passives
     - 19.126
     - 592.39
     - 831.26
   * - fast_high_passives
     - failed: startup fast_high_passives: ngspice: error: the tank amplitude still moves by 8.47161 % over the last 8 ns and needs a longer run for its final value; see build/signoff/brudiv-crossings.sim.startup/spec/startup/fast_high_passives/run.log
     -
     -

bank (brudiv_trim)
------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - min_step_ff
     - code0_ff
     - code31_ff
   * - slow_hot
     - 11.305
     - 90.043
     - 456.21
   * - fast_hot_low_supply
     - 8.0232
     - 81.06
     - 339.08
   * - fast_cold_high_supply
     - 8.0772
     - 79.783
     - 339.28
   * - slow_low_passives
     - 7.8483
     - 85.121
     - 339.19
   * - fast_high_passives
     - 11.598
     - 83.861
     - 456.79

bias (brudiv_bias, brudiv_inj)
------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias_settle_ns
     - injector_ma
     - vbn_v
   * - slow_hot
     - 9.4242
     - 5.7165
     - 0.74978
   * - fast_hot_low_supply
     - 6.9504
     - 6.2296
     - 0.71559
   * - fast_cold_high_supply
     - 6.7586
     - 7.0955
     - 0.77211
   * - slow_low_passives
     - 7.5375
     - 5.6324
     - 0.80021
   * - fast_high_passives
     - 8.8422
     - 6.7903
     - 0.72161

blocks (brudiv_inj, brudiv_bias)
--------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - zvg_ohm
     - ieff_ma
   * - slow_hot
     - 12.145
     - 0.15943
   * - fast_hot_low_supply
     - 16.603
     - 0.19606
   * - fast_cold_high_supply
     - 16.597
     - 0.20091
   * - slow_low_passives
     - 16.553
     - 0.14427
   * - fast_high_passives
     - 12.156
     - 0.22413

