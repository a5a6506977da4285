.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ----------------------------------------------------------------------------
.. Written by design/crossings.py (make crossings); do not edit by hand.

==================
yamgmc crossings
==================

The table below was written on 2026-12-24 by ``make crossings``, which runs
``signoff sim design/crossings.toml tcell_gm headroom biasloop vcloop capbank ac --corner CORNER`` at each
crossing corner, outside CI, with the drawn core extracted and the other blocks on
their schematics. The ac bench also runs with iref 10% low and high there. A value
marked MISSED is outside its row's
limit, and one marked NOT MEASURED gave no figure; both are kept as they came.

.. list-table::
   :header-rows: 1

   * - row
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_cold_highrc
     - ff_hot_highrc
     - sf_low_hot
     - sf_high_cold
     - fs_low_hot
     - fs_high_cold
     - ff_hot_low
     - ss_cold_high
   * - bank_step
     - 1.653 % (MISSED)
     - 1.687 % (MISSED)
     - 2.303 % (MISSED)
     - 2.305 % (MISSED)
     - 2.3 % (MISSED)
     - 1.616 % (MISSED)
     - 2.303 % (MISSED)
     - 1.694 % (MISSED)
     - 1.698 % (MISSED)
     - 2.266 % (MISSED)
   * - bank_step_spread
     - 4.117 %
     - 3.24 %
     - 2.44 %
     - 2.692 %
     - 1.948 %
     - 6.17 % (MISSED)
     - 2.77 %
     - 3.332 %
     - 3.124 %
     - 2.51 %
   * - edge
     - 4.998 MHz
     - 5.011 MHz
     - 4.994 MHz
     - 5.002 MHz
     - 5.003 MHz
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 4.994 MHz
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 5.011 MHz
     - 5.007 MHz
   * - gm_series
     - 1.044
     - 1.054
     - 1.027
     - 1.036
     - 1.032
     - 1.026
     - 1.067
     - 1.039
     - 1.038
     - 1.036
   * - pm_bias
     - 75.12 deg
     - 76.88 deg
     - 74.25 deg
     - 76.34 deg
     - 77.02 deg
     - 73.61 deg
     - 77.66 deg
     - 74.35 deg
     - 75.76 deg
     - 75.07 deg
   * - pm_vc
     - 85.89 deg
     - 84.84 deg
     - 96.48 deg
     - 94.29 deg
     - 92.12 deg
     - 87.63 deg
     - 92.17 deg
     - 88.02 deg
     - 85.79 deg
     - 94.75 deg
   * - ripple
     - 0.7185 dB (MISSED)
     - 0.4453 dB
     - 0.4614 dB
     - 0.6047 dB (MISSED)
     - 0.5408 dB (MISSED)
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.4643 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.3325 dB
     - 0.3306 dB
   * - ripple_incm_high
     - 0.7231 dB (MISSED)
     - 0.4494 dB
     - 0.4608 dB
     - 0.6023 dB (MISSED)
     - 0.5389 dB (MISSED)
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.4645 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.3363 dB
     - 0.3291 dB
   * - ripple_incm_low
     - 0.7405 dB (MISSED)
     - 0.4489 dB
     - 0.4573 dB
     - 0.6058 dB (MISSED)
     - 0.5422 dB (MISSED)
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.453 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.3277 dB
     - 0.3311 dB
   * - ripple_iref
     - 0.7163 dB (MISSED)
     - 0.4215 dB
     - 0.4812 dB
     - 0.6424 dB (MISSED)
     - 0.5819 dB (MISSED)
     - 2 of 2 runs gave no value: at sf_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 0.5322 dB (MISSED)
     - 2 of 2 runs gave no value: at fs_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 0.3108 dB
     - 0.3462 dB
   * - stopband
     - 39.99 dB
     - 39.94 dB
     - 38.93 dB
     - 38.7 dB
     - 38.79 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 38.6 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 39.97 dB
     - 39 dB
   * - switch_corner
     - 1019 MHz
     - 1189 MHz
     - 2411 MHz
     - 1813 MHz
     - 1557 MHz
     - 2964 MHz
     - 1224 MHz
     - 2013 MHz
     - 1794 MHz
     - 1794 MHz
   * - tuning
     - 0.7902 V
     - 0.7136 V
     - 0.7527 V
     - 0.6511 V
     - 0.6417 V
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.6636 V
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.7027 V
     - 0.7605 V
   * - tuning_iref
     - 0.8027 V
     - 0.7339 V
     - 0.7667 V
     - 0.6745 V
     - 0.6652 V
     - 2 of 2 runs gave no value: at sf_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 0.687 V
     - 2 of 2 runs gave no value: at fs_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 0.7214 V
     - 0.7761 V
   * - vc_dc_follow
     - 0.0311 mV
     - 0.05537 mV
     - 0.02981 mV
     - 0.05319 mV
     - 0.0611 mV
     - 0.03806 mV
     - 0.04658 mV
     - 0.02192 mV
     - 0.06198 mV
     - 0.02362 mV
   * - x_margin
     - 0.06044 V
     - 0.02755 V
     - 0.09705 V
     - 0.06066 V
     - 0.06377 V
     - 0.1029 V
     - 0.02284 V
     - 0.05888 V
     - 0.05842 V
     - 0.06412 V
   * - z_margin
     - 0.1073 V
     - 0.3335 V
     - 0.456 V
     - 0.6834 V
     - 0.2944 V
     - 0.2363 V
     - 0.5524 V
     - 0.5019 V
     - 0.5116 V
     - 0.2785 V
