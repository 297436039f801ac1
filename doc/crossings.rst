Crossed corners
===============

Each block's shortest bench was run once at the crossings of process, supply,
temperature and passives that the specification's ranges allow, beyond the three
sign-off corners, by ``make crossings`` on 2026-12-21 at commit 1476872.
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
     - failed: startup slow_hot: ngspice: error: the tank amplitude still moves by 4.93883 % over the last 8 ns and needs a longer run for its final value; see build/signoff/brudiv-crossings.sim.startup/spec/startup/slow_hot/run.log
     -
     -
   * - fast_hot_low_supply
     - 40.811
     - 474.07
     - 806.85
   * - fast_cold_high_supply
     - 19.21
     - 690.8
     - 927.83
   * - slow_low_passives
     - 20.421
     - 593.04
     - 831.2
   * - fast_high_passives
     - failed: startup fast_high_passives: ngspice: error: the tank amplitude still moves by 18.0536 % over the last 8 ns and needs a longer run for its final value; see build/signoff/brudiv-crossings.sim.startup/spec/startup/fast_high_passives/run.log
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
     - failed: bias slow_hot: t_enable=5.2222e-09, vbn_final=0.75042, vbi_final=0.37649, gi_final=0.87569, injector_a=0.0030293, t_vbn=1.0725e-08, t_vbi=1.5181e-08, t_gi=1.7771e-08, vbn_settle_ns=5.5028, injector_settle_ns=12.549, bias_settle_ns=12.549, injector_ma=3.0293, vbn_v=0.75042, vbi_v=0.37649
     -
     -
   * - fast_hot_low_supply
     - 6.6487
     - 3.9971
     - 0.71567
   * - fast_cold_high_supply
     - 7.1707
     - 4.0667
     - 0.7723
   * - slow_low_passives
     - 8.5767
     - 2.8527
     - 0.80053
   * - fast_high_passives
     - 7.8038
     - 4.0117
     - 0.72174

bias_startup (brudiv_bias)
--------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - cell_start_ua
   * - slow_hot
     - 69.121
   * - fast_hot_low_supply
     - 99.784
   * - fast_cold_high_supply
     - 70.468
   * - slow_low_passives
     - 66.52
   * - fast_high_passives
     - 70.418

blocks (brudiv_inj, brudiv_bias)
--------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - zvg_ohm
     - ieff_ma
   * - slow_hot
     - 12.165
     - 0.17835
   * - fast_hot_low_supply
     - 16.657
     - 0.2105
   * - fast_cold_high_supply
     - 16.653
     - 0.1965
   * - slow_low_passives
     - 16.608
     - 0.16697
   * - fast_high_passives
     - 12.182
     - 0.23315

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
     - 47.16
     - 15
     - 390.03
     - 0.01
   * - slow_hot
     - 39.31
     - 4
     - 471.18
     - 0.014
   * - fast_hot_low_supply
     - 68.62
     - 28
     - 305.52
     - 0.002

