Crossed corners
===============

Each block's shortest bench was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, beyond the three
sign-off corners, by ``make crossings`` on 2026-12-20 at commit 52659dc.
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
     - failed: startup slow_hot: ngspice: error: the tank amplitude still moves by 4.00522 % over the last 8 ns and needs a longer run for its final value; see build/signoff/brudiv-crossings.sim.startup/spec/startup/slow_hot/run.log
     -
     -
   * - fast_hot_low_supply
     - 40.416
     - 473.66
     - 806.57
   * - fast_cold_high_supply
     - 18.818
     - 692.65
     - 927.76
   * - slow_low_passives
     - 20.026
     - 594.43
     - 831.17
   * - fast_high_passives
     - failed: startup fast_high_passives: ngspice: error: the tank amplitude still moves by 19.4369 % over the last 8 ns and needs a longer run for its final value; see build/signoff/brudiv-crossings.sim.startup/spec/startup/fast_high_passives/run.log
     -
     -

bank (brudiv_trim)
------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - min_step_ff
     - step_ratio
     - code0_ff
     - code31_ff
     - code0_us
   * - slow_hot
     - 11.446
     - 1.013
     - 88.689
     - 445.45
     - 9.0777
   * - fast_hot_low_supply
     - 8.14
     - 1.0136
     - 79.586
     - 333.36
     - 7.0169
   * - fast_cold_high_supply
     - 8.181
     - 1.0132
     - 78.468
     - 333.66
     - 6.392
   * - slow_low_passives
     - 7.968
     - 1.0183
     - 84.509
     - 333.52
     - 8.1838
   * - fast_high_passives
     - 11.707
     - 1.0101
     - 81.859
     - 446.35
     - 7.1428

bias (brudiv_bias, brudiv_inj)
------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias_settle_ns
     - injector_ma
     - vbn_v
   * - slow_hot
     - 6.093
     - 5.372
     - 0.75034
   * - fast_hot_low_supply
     - 4.9761
     - 6.4844
     - 0.71568
   * - fast_cold_high_supply
     - 4.5716
     - 6.7151
     - 0.77242
   * - slow_low_passives
     - 5.1069
     - 4.7929
     - 0.80037
   * - fast_high_passives
     - 4.6029
     - 6.5521
     - 0.72174

bias_startup (brudiv_bias)
--------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - cell_start_ua
   * - slow_hot
     - 69.125
   * - fast_hot_low_supply
     - 99.784
   * - fast_cold_high_supply
     - 70.468
   * - slow_low_passives
     - 66.52
   * - fast_high_passives
     - 70.42

blocks (brudiv_inj, brudiv_bias)
--------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - zvg_ohm
     - ieff_ma
   * - slow_hot
     - 12.158
     - 0.16567
   * - fast_hot_low_supply
     - 16.638
     - 0.20683
   * - fast_cold_high_supply
     - 16.621
     - 0.19253
   * - slow_low_passives
     - 16.586
     - 0.14657
   * - fast_high_passives
     - 12.173
     - 0.22722

