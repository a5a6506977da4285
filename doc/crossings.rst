.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ----------------------------------------------------------------------------
.. Written by design/crossings.py (make crossings); do not edit by hand.

==================
yamgmc crossings
==================

The table below was written on 2026-12-23 by ``make crossings``, which runs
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
     - 4.983 MHz
     - 5.007 MHz
     - 5.011 MHz
     - 5.006 MHz
     - 5.006 MHz
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 4.99 MHz
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 5.001 MHz
     - 4.992 MHz
   * - gm_series
     - 1.046
     - 1.054
     - 1.026
     - 1.036
     - 1.032
     - 1.025
     - 1.068
     - 1.04
     - 1.038
     - 1.037
   * - pm_bias
     - 74.95 deg
     - 76.69 deg
     - 73.07 deg
     - 75.42 deg
     - 76.27 deg
     - 73.36 deg
     - 76.76 deg
     - 74.18 deg
     - 75.56 deg
     - 74 deg
   * - pm_vc
     - 86.2 deg
     - 84.8 deg
     - 96.35 deg
     - 93.99 deg
     - 92.09 deg
     - 87.64 deg
     - 91.86 deg
     - 87.54 deg
     - 85.65 deg
     - 94.85 deg
   * - ripple
     - 0.8526 dB (MISSED)
     - 0.5867 dB (MISSED)
     - 0.2984 dB
     - 0.3942 dB
     - 0.3608 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.276 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.4885 dB
     - 0.2833 dB
   * - ripple_incm_high
     - 0.8686 dB (MISSED)
     - 0.5928 dB (MISSED)
     - 0.2973 dB
     - 0.3925 dB
     - 0.3594 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.2774 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.4953 dB
     - 0.2965 dB
   * - ripple_incm_low
     - 0.8664 dB (MISSED)
     - 0.5883 dB (MISSED)
     - 0.2947 dB
     - 0.3918 dB
     - 0.3614 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.2654 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.4812 dB
     - 0.2708 dB
   * - stopband
     - 39.33 dB
     - 40.43 dB
     - 39.49 dB
     - 39.29 dB
     - 39.36 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 39.18 dB
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 40.46 dB
     - 39.56 dB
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
     - 0.7933 V
     - 0.712 V
     - 0.748 V
     - 0.6402 V
     - 0.637 V
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.6589 V
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.698 V
     - 0.7605 V
   * - tuning_iref
     - 0.8058 V
     - 0.7323 V
     - 0.7636 V
     - 0.6652 V
     - 0.662 V
     - 2 of 2 runs gave no value: at sf_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 1 of 2 runs gave no value: at fs_low_hot iref_scale=0.9, ngs (NOT MEASURED)
     - 2 of 2 runs gave no value: at fs_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 0.7167 V
     - 0.7761 V
   * - vc_dc_follow
     - 0.03059 mV
     - 0.05515 mV
     - 0.02992 mV
     - 0.05382 mV
     - 0.06107 mV
     - 0.03797 mV
     - 0.04671 mV
     - 0.02195 mV
     - 0.06228 mV
     - 0.02345 mV
   * - x_margin
     - 0.05965 V
     - 0.02729 V
     - 0.09764 V
     - 0.06068 V
     - 0.06476 V
     - 0.1044 V
     - 0.02215 V
     - 0.05767 V
     - 0.05878 V
     - 0.06335 V
   * - z_margin
     - 0.09933 V
     - 0.3312 V
     - 0.458 V
     - 0.692 V
     - 0.2939 V
     - 0.2345 V
     - 0.5538 V
     - 0.5022 V
     - 0.515 V
     - 0.2759 V
