.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ----------------------------------------------------------------------------
.. Written by design/crossings.py (make crossings); do not edit by hand.

==================
yamgmc crossings
==================

The crossing corners set the transistor corner against the passive corner, skew the
transistors at both supply ends, and run fast and hot at the low supply and slow and
cold at the high supply. They are listed in design/crossings.toml and run outside CI.

1. Runs
========

The tables below were written on 2026-12-24 by ``make crossings``, which runs
``signoff sim design/crossings.toml tcell_gm headroom biasloop vcloop capbank ac startup twotone noise --corner CORNER`` at each
crossing corner with the drawn core extracted and the other blocks on their
schematics. The ac bench also runs with iref 10% low and high there. A value marked
MISSED is outside its row's limit, and one marked NOT MEASURED gave no figure. Both
are kept as they came. The table below counts the rows of each crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - met
     - missed
     - no figure
     - first reason for a missing figure
   * - ss_cold_lowrc
     - 18
     - 6
     - 0
     - none
   * - ss_hot_lowrc
     - 21
     - 3
     - 0
     - none
   * - ff_cold_highrc
     - 18
     - 6
     - 0
     - none
   * - ff_hot_highrc
     - 19
     - 5
     - 0
     - none
   * - sf_low_hot
     - 9
     - 1
     - 14
     - a node common mode is off vcm by more than the CMFB error at this vc (V, V)
   * - sf_high_cold
     - 19
     - 5
     - 0
     - none
   * - fs_low_hot
     - 21
     - 1
     - 2
     - a node common mode is off vcm by more than the CMFB error at this vc (V, V)
   * - fs_high_cold
     - 19
     - 5
     - 0
     - none
   * - ff_hot_low
     - 23
     - 1
     - 0
     - none
   * - ss_cold_high
     - 22
     - 2
     - 0
     - none

2. Figures
==========

Every row at every crossing is given below.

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
     - 1.669 % (MISSED)
     - 1.69 % (MISSED)
     - 2.313 % (MISSED)
     - 2.315 % (MISSED)
     - 2.31 % (MISSED)
     - 1.628 % (MISSED)
     - 2.313 % (MISSED)
     - 1.691 % (MISSED)
     - 1.696 % (MISSED)
     - 2.279 % (MISSED)
   * - bank_step_spread
     - 2.98 %
     - 3.753 %
     - 3.158 %
     - 3.418 %
     - 2.528 %
     - 5.267 % (MISSED)
     - 3.47 %
     - 4.571 %
     - 4.427 %
     - 2.336 %
   * - cm_hold
     - 0.01729 mV
     - 0.2368 mV
     - 0.444 mV
     - 0.9771 mV
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 334.9 mV (MISSED)
     - 0.2966 mV
     - 117.1 mV (MISSED)
     - 6.475 mV
     - 0.8791 mV
   * - edge
     - 5.01 MHz
     - 5 MHz
     - 5.008 MHz
     - 5.006 MHz
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 4.984 MHz
     - 5.007 MHz
     - 4.988 MHz
     - 5.001 MHz
     - 4.997 MHz
   * - even_order
     - -81.11 dBc
     - -84 dBc
     - -82.36 dBc
     - -86.34 dBc
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - -81.05 dBc
     - -87.87 dBc
     - -82.76 dBc
     - -82.62 dBc
     - -83 dBc
   * - gm_series
     - 1.027
     - 1.035
     - 1.013
     - 1.02
     - 1.017
     - 1.013
     - 1.045
     - 1.021
     - 1.021
     - 1.019
   * - im3
     - -44.86 dBc
     - -52.65 dBc
     - -46.18 dBc
     - -54.22 dBc
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - -43.55 dBc
     - -55.64 dBc
     - -44.36 dBc
     - -51.16 dBc
     - -46.83 dBc
   * - im3_stretch
     - -44.86 dBc (MISSED)
     - -52.65 dBc
     - -46.18 dBc (MISSED)
     - -54.22 dBc
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - -43.55 dBc (MISSED)
     - -55.64 dBc
     - -44.36 dBc (MISSED)
     - -51.16 dBc
     - -46.83 dBc (MISSED)
   * - im3_sum
     - -42.06 dBc
     - -48.29 dBc
     - -40.58 dBc
     - -46.64 dBc
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - -39.8 dBc (MISSED)
     - -47.28 dBc
     - -40.74 dBc
     - -45.97 dBc
     - -41.65 dBc
   * - noise
     - 147.5 uVrms
     - 164.3 uVrms
     - 138 uVrms
     - 154 uVrms
     - 154.1 uVrms
     - 155.4 uVrms
     - 143.7 uVrms
     - 148.4 uVrms
     - 172 uVrms
     - 132.8 uVrms
   * - pm_bias
     - 56.17 deg
     - 61.08 deg
     - 55.6 deg
     - 59.61 deg
     - 60.96 deg
     - 54.49 deg
     - 61.53 deg
     - 55.53 deg
     - 58.45 deg
     - 56.85 deg
   * - pm_vc
     - 79.64 deg
     - 79.55 deg
     - 92.55 deg
     - 90.73 deg
     - 87.16 deg
     - 81.87 deg
     - 88.22 deg
     - 84.2 deg
     - 81.25 deg
     - 89.95 deg
   * - ripple
     - 0.5887 dB (MISSED)
     - 0.4774 dB
     - 0.7391 dB (MISSED)
     - 0.5931 dB (MISSED)
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 0.277 dB
     - 0.2726 dB
     - 0.4976 dB
     - 0.2589 dB
     - 0.4293 dB
   * - ripple_incm_high
     - 0.6344 dB (MISSED)
     - 0.5609 dB (MISSED)
     - 0.7244 dB (MISSED)
     - 0.5627 dB (MISSED)
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 0.2712 dB
     - 0.3529 dB
     - 0.5552 dB (MISSED)
     - 0.2683 dB
     - 0.4032 dB
   * - ripple_incm_low
     - 0.605 dB (MISSED)
     - 0.4237 dB
     - 0.7639 dB (MISSED)
     - 0.6425 dB (MISSED)
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 0.2968 dB
     - 0.2662 dB
     - 0.4082 dB
     - 0.2878 dB
     - 0.4778 dB
   * - ripple_iref
     - 0.6179 dB (MISSED)
     - 0.42 dB (MISSED)
     - 0.766 dB (MISSED)
     - 0.7133 dB (MISSED)
     - 1 of 2 runs gave no value: at sf_low_hot iref_scale=0.9, ngs (NOT MEASURED)
     - 0.2801 dB
     - 1 of 2 runs gave no value: at fs_low_hot iref_scale=0.9, ngs (NOT MEASURED)
     - 0.4684 dB (MISSED)
     - 0.3068 dB
     - 0.4587 dB
   * - startup
     - 2.939 us
     - 2.699 us
     - 3.02 us
     - 2.79 us
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 2.539 us
     - 3.469 us
     - 2.339 us
     - 2.432 us
     - 2.793 us
   * - stopband
     - 35.48 dB
     - 35.79 dB
     - 36.74 dB
     - 36.34 dB
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 37.93 dB
     - 34.77 dB
     - 35.97 dB
     - 37.35 dB
     - 36.57 dB
   * - switch_corner
     - 1033 MHz
     - 773.7 MHz
     - 1902 MHz
     - 1433 MHz
     - 1394 MHz
     - 2793 MHz
     - 890 MHz
     - 1309 MHz
     - 1218 MHz
     - 1536 MHz
   * - tuning
     - 0.8058 V
     - 0.7198 V
     - 0.7667 V
     - 0.6464 V
     - 1 of 1 runs gave no value: at sf_low_hot, ngspice: error: a  (NOT MEASURED)
     - 0.8058 V
     - 0.6511 V
     - 0.812 V
     - 0.7105 V
     - 0.7745 V
   * - tuning_iref
     - 0.8214 V
     - 0.7417 V
     - 0.7823 V
     - 0.6761 V
     - 1 of 2 runs gave no value: at sf_low_hot iref_scale=0.9, ngs (NOT MEASURED)
     - 0.8183 V
     - 1 of 2 runs gave no value: at fs_low_hot iref_scale=0.9, ngs (NOT MEASURED)
     - 0.8261 V
     - 0.7339 V
     - 0.7917 V
   * - vc_dc_follow
     - 0.031 mV
     - 0.05526 mV
     - 0.02978 mV
     - 0.05318 mV
     - 0.061 mV
     - 0.03801 mV
     - 0.0465 mV
     - 0.02189 mV
     - 0.06189 mV
     - 0.02358 mV
   * - x_margin
     - 0.06623 V
     - 0.02704 V
     - 0.09937 V
     - 0.05646 V
     - 0.06266 V
     - 0.1062 V
     - 0.02097 V
     - 0.06238 V
     - 0.05527 V
     - 0.06886 V
   * - z_margin
     - 0.08052 V
     - 0.3164 V
     - 0.4277 V
     - 0.667 V
     - 0.2758 V
     - 0.2097 V
     - 0.5367 V
     - 0.4742 V
     - 0.494 V
     - 0.2523 V
