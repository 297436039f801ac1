Crossed corners
===============

Each block's shortest bench was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, beyond the three
sign-off corners, by ``make crossings`` on 2026-12-21 at commit 01443c5.
The drawn core, trim bank and injector are simulated as extracted, the other blocks as schematics.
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
     - failed: startup slow_hot: ngspice: error: the tank amplitude still moves by 55.0463 % over its last 8 ns and needs a longer run for its final value; see build/signoff/brudiv-crossings.sim.startup/spec/startup/slow_hot/run.log
     -
     -
   * - fast_hot_low_supply
     - 39.858
     - 472.57
     - 639.06
   * - fast_cold_high_supply
     - 18.629
     - 691.91
     - 706.15
   * - slow_low_passives
     - 19.669
     - 593.79
     - 639.63
   * - fast_high_passives
     - failed: startup fast_high_passives: ngspice: error: the tank amplitude still moves by 49.7949 % over its last 8 ns and needs a longer run for its final value; see build/signoff/brudiv-crossings.sim.startup/spec/startup/fast_high_passives/run.log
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
     - 8.4896
     - 3.1118
     - 0.74987
   * - fast_hot_low_supply
     - 5.6195
     - 3.842
     - 0.71559
   * - fast_cold_high_supply
     - 4.3584
     - 4.0278
     - 0.77221
   * - slow_low_passives
     - 5.6566
     - 2.7907
     - 0.8004
   * - fast_high_passives
     - 4.7806
     - 3.9626
     - 0.72162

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
     - 12.166
     - 0.16737
   * - fast_hot_low_supply
     - 16.659
     - 0.19324
   * - fast_cold_high_supply
     - 16.656
     - 0.18708
   * - slow_low_passives
     - 16.612
     - 0.15773
   * - fast_high_passives
     - 12.183
     - 0.21813

trimmed_startup (brudiv_core, brudiv_trim, brudiv_buf)
------------------------------------------------------

Free-running start-up from en at 125 C and 1.62 V, injection off and no input, at the
code that the production procedure picks for the process at 27 C and 1.8 V. t90_ns is
the time from en to 90 % of the final differential peak (amplitude_mv), taken as the
largest one in the last 8 ns of a 200 ns run. A run whose peak moves by more than 1 %
against the 8 ns before (final_drift_pct) is shown as not settled, with what it reached.

.. list-table::
   :header-rows: 1

   * - Crossing
     - t90_ns
     - code
     - amplitude_mv
     - final_drift_pct
   * - tt_hot_low_supply
     - 46.56
     - 15
     - 389.48
     - 0.139
   * - slow_hot
     - 38.5
     - 4
     - 471.45
     - 0.018
   * - fast_hot_low_supply
     - 69.09
     - 28
     - 303.69
     - 0.004

