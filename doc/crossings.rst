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
     - 1.655 % (MISSED)
     - 1.688 % (MISSED)
     - 2.303 % (MISSED)
     - 2.305 % (MISSED)
     - 2.3 % (MISSED)
     - 1.618 % (MISSED)
     - 2.303 % (MISSED)
     - 1.69 % (MISSED)
     - 1.694 % (MISSED)
     - 2.269 % (MISSED)
   * - bank_step_spread
     - 3.968 %
     - 3.132 %
     - 2.717 %
     - 2.886 %
     - 2.381 %
     - 6.054 % (MISSED)
     - 2.961 %
     - 3.555 %
     - 3.358 %
     - 2.847 %
   * - edge
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 5.011 MHz
     - 5.004 MHz
     - 5.005 MHz
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_low_hot, ngspice: error: a  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: a  (NOT MEASURED)
     - 5.002 MHz
   * - gm_series
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 1.035
     - 1.043
     - 1.04
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 1.077
     - 1.051
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: gm (NOT MEASURED)
     - 1.048
   * - pm_bias
     - 1 of 1 runs gave no value: at ss_cold_lowrc, the measure ugf (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, the measure ugf_ (NOT MEASURED)
     - 78.53 deg
     - 77.03 deg
     - 78.05 deg
     - 1 of 1 runs gave no value: at sf_high_cold, the measure ugf_ (NOT MEASURED)
     - 79.88 deg
     - 1 of 1 runs gave no value: at fs_high_cold, the measure ugf_ (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_hot_low, the measure ugf_tr (NOT MEASURED)
     - 79.75 deg
   * - pm_vc
     - 86.19 deg
     - 85.01 deg
     - 96.73 deg
     - 94.72 deg
     - 92.28 deg
     - 87.86 deg
     - 92.23 deg
     - 87.81 deg
     - 85.94 deg
     - 95.04 deg
   * - ripple
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 0.2538 dB
     - 0.358 dB
     - 0.3174 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_low_hot, ngspice: error: a  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: a  (NOT MEASURED)
     - 0.2608 dB
   * - ripple_incm_high
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_cold_highrc, no line 'rippl (NOT MEASURED)
     - 0.3698 dB
     - 0.3293 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_low_hot, ngspice: error: a  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: a  (NOT MEASURED)
     - 0.3108 dB
   * - ripple_incm_low
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 0.3062 dB
     - 0.3473 dB
     - 0.3063 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_low_hot, ngspice: error: a  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: a  (NOT MEASURED)
     - 0.2315 dB
   * - stopband
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 39.87 dB
     - 39.66 dB
     - 39.71 dB
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_low_hot, ngspice: error: a  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: a  (NOT MEASURED)
     - 39.99 dB
   * - switch_corner
     - 985.1 MHz
     - 1145 MHz
     - 2401 MHz
     - 1806 MHz
     - 1544 MHz
     - 2936 MHz
     - 1203 MHz
     - 1939 MHz
     - 1742 MHz
     - 1459 MHz
   * - tuning
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 0.7495 V
     - 0.6448 V
     - 0.6417 V
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_low_hot, ngspice: error: a  (NOT MEASURED)
     - 1 of 1 runs gave no value: at fs_high_cold, ngspice: error:  (NOT MEASURED)
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: a  (NOT MEASURED)
     - 0.7636 V
   * - tuning_iref
     - 2 of 2 runs gave no value: at ss_cold_lowrc iref_scale=0.9,  (NOT MEASURED)
     - 2 of 2 runs gave no value: at ss_hot_lowrc iref_scale=0.9, n (NOT MEASURED)
     - 0.7652 V
     - 0.6683 V
     - 1 of 2 runs gave no value: at sf_low_hot iref_scale=0.9, ngs (NOT MEASURED)
     - 1 of 2 runs gave no value: at sf_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 1 of 2 runs gave no value: at fs_low_hot iref_scale=0.9, ngs (NOT MEASURED)
     - 1 of 2 runs gave no value: at fs_high_cold iref_scale=0.9, n (NOT MEASURED)
     - 2 of 2 runs gave no value: at ff_hot_low iref_scale=0.9, ngs (NOT MEASURED)
     - 0.7792 V
   * - vc_dc_follow
     - 0.03075 mV
     - 0.05524 mV
     - 0.02994 mV
     - 0.0537 mV
     - 0.06118 mV
     - 0.03803 mV
     - 0.04673 mV
     - 0.02195 mV
     - 0.06233 mV
     - 0.02349 mV
   * - x_margin
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 0.1041 V
     - 0.06816 V
     - 0.07048 V
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.02607 V
     - 0.06092 V
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: gm (NOT MEASURED)
     - 0.06697 V
   * - z_margin
     - 1 of 1 runs gave no value: at ss_cold_lowrc, ngspice: error: (NOT MEASURED)
     - 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: error:  (NOT MEASURED)
     - 0.4552 V
     - 0.6865 V
     - 0.2901 V
     - 1 of 1 runs gave no value: at sf_high_cold, ngspice: error:  (NOT MEASURED)
     - 0.5501 V
     - 0.4999 V
     - 1 of 1 runs gave no value: at ff_hot_low, ngspice: error: gm (NOT MEASURED)
     - 0.2728 V
