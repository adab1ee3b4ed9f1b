Crossings
=========

The sign-off corners are tt, slow_cold and fast_hot. The runs below put benches once at the crossings of the
ranges that those corners do not name. They are not part of CI, and their rows are judged against the same
limits.

This file is generated. ``make crossings`` (``benches/crossings.py``) wrote it on 2026-12-25 02:25 UTC from
commit 3be7b63, by running ``signoff sim build/crossings.toml trim noise supply loop psrr startup --corner sf_
3v0_m40c,sf_3v0_125c,sf_3v6_m40c,sf_3v6_125c,fs_3v0_m40c,fs_3v0_125c,fs_3v6_m40c,fs_3v6_125c,ss_3v6_125c,ff_3v
0_m40c --samples 0 -j 7 --out build/signoff/crossings``, which exited with status 1. Only the benches and
crossings named below were run.

Corners
-------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - res, cap, hbt
     - VDDD (V)
   * - sf_3v0_m40c
     - sf
     - 3.0
     - -40
     - typ
     - 1.20
   * - sf_3v0_125c
     - sf
     - 3.0
     - 125
     - typ
     - 1.20
   * - sf_3v6_m40c
     - sf
     - 3.6
     - -40
     - typ
     - 1.20
   * - sf_3v6_125c
     - sf
     - 3.6
     - 125
     - typ
     - 1.20
   * - fs_3v0_m40c
     - fs
     - 3.0
     - -40
     - typ
     - 1.20
   * - fs_3v0_125c
     - fs
     - 3.0
     - 125
     - typ
     - 1.20
   * - fs_3v6_m40c
     - fs
     - 3.6
     - -40
     - typ
     - 1.20
   * - fs_3v6_125c
     - fs
     - 3.6
     - 125
     - typ
     - 1.20
   * - ss_3v6_125c
     - ss
     - 3.6
     - 125
     - wcs
     - 1.08
   * - ff_3v0_m40c
     - ff
     - 3.0
     - -40
     - bcs
     - 1.32

Benches run: trim, noise, supply, loop, psrr, startup.

Figures
-------

Where a bench prints a figure more than once, the range of its values is given.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figure
     - value
   * - trim
     - sf_3v0_m40c
     - gain_code
     - 1
   * - trim
     - sf_3v0_m40c
     - offset_code
     - 1
   * - trim
     - sf_3v0_m40c
     - fit_residual_mv
     - 0.068
   * - trim
     - sf_3v0_m40c
     - fit_dof
     - 4
   * - trim
     - sf_3v0_m40c
     - untrimmed_err_max_c
     - 0.9991
   * - trim
     - sf_3v0_m40c
     - check_residual_c
     - -0.3771
   * - trim
     - sf_3v0_m40c
     - sens_mv_per_c
     - 9.9719
   * - trim
     - sf_3v0_m40c
     - err_max_c
     - 1.2354
   * - trim
     - sf_3v0_m40c
     - vp_min_v
     - 1.2997
   * - trim
     - sf_3v0_m40c
     - vp_max_v
     - 2.2823
   * - trim
     - sf_3v0_m40c
     - reference_min_v
     - 0.04197
   * - trim
     - sf_3v0_m40c
     - reference_max_v
     - 0.07406
   * - trim
     - sf_3v0_m40c
     - out_min_v
     - 0.60883
   * - trim
     - sf_3v0_m40c
     - out_max_v
     - 2.2586
   * - trim
     - sf_3v0_125c
     - gain_code
     - 1
   * - trim
     - sf_3v0_125c
     - offset_code
     - 1
   * - trim
     - sf_3v0_125c
     - fit_residual_mv
     - 0.068
   * - trim
     - sf_3v0_125c
     - fit_dof
     - 4
   * - trim
     - sf_3v0_125c
     - untrimmed_err_max_c
     - 0.9991
   * - trim
     - sf_3v0_125c
     - check_residual_c
     - -0.3771
   * - trim
     - sf_3v0_125c
     - sens_mv_per_c
     - 9.9719
   * - trim
     - sf_3v0_125c
     - err_max_c
     - 1.2354
   * - trim
     - sf_3v0_125c
     - vp_min_v
     - 1.2997
   * - trim
     - sf_3v0_125c
     - vp_max_v
     - 2.2823
   * - trim
     - sf_3v0_125c
     - reference_min_v
     - 0.04197
   * - trim
     - sf_3v0_125c
     - reference_max_v
     - 0.07406
   * - trim
     - sf_3v0_125c
     - out_min_v
     - 0.60883
   * - trim
     - sf_3v0_125c
     - out_max_v
     - 2.2586
   * - trim
     - sf_3v6_m40c
     - gain_code
     - 1
   * - trim
     - sf_3v6_m40c
     - offset_code
     - 1
   * - trim
     - sf_3v6_m40c
     - fit_residual_mv
     - 0.0668
   * - trim
     - sf_3v6_m40c
     - fit_dof
     - 4
   * - trim
     - sf_3v6_m40c
     - untrimmed_err_max_c
     - 0.9924
   * - trim
     - sf_3v6_m40c
     - check_residual_c
     - -0.3777
   * - trim
     - sf_3v6_m40c
     - sens_mv_per_c
     - 9.9726
   * - trim
     - sf_3v6_m40c
     - err_max_c
     - 1.2386
   * - trim
     - sf_3v6_m40c
     - vp_min_v
     - 1.2998
   * - trim
     - sf_3v6_m40c
     - vp_max_v
     - 2.2823
   * - trim
     - sf_3v6_m40c
     - reference_min_v
     - 0.04219
   * - trim
     - sf_3v6_m40c
     - reference_max_v
     - 0.07422
   * - trim
     - sf_3v6_m40c
     - out_min_v
     - 0.60886
   * - trim
     - sf_3v6_m40c
     - out_max_v
     - 2.2589
   * - trim
     - sf_3v6_125c
     - gain_code
     - 1
   * - trim
     - sf_3v6_125c
     - offset_code
     - 1
   * - trim
     - sf_3v6_125c
     - fit_residual_mv
     - 0.0668
   * - trim
     - sf_3v6_125c
     - fit_dof
     - 4
   * - trim
     - sf_3v6_125c
     - untrimmed_err_max_c
     - 0.9924
   * - trim
     - sf_3v6_125c
     - check_residual_c
     - -0.3777
   * - trim
     - sf_3v6_125c
     - sens_mv_per_c
     - 9.9726
   * - trim
     - sf_3v6_125c
     - err_max_c
     - 1.2386
   * - trim
     - sf_3v6_125c
     - vp_min_v
     - 1.2998
   * - trim
     - sf_3v6_125c
     - vp_max_v
     - 2.2823
   * - trim
     - sf_3v6_125c
     - reference_min_v
     - 0.04219
   * - trim
     - sf_3v6_125c
     - reference_max_v
     - 0.07422
   * - trim
     - sf_3v6_125c
     - out_min_v
     - 0.60886
   * - trim
     - sf_3v6_125c
     - out_max_v
     - 2.2589
   * - trim
     - fs_3v0_m40c
     - gain_code
     - 1
   * - trim
     - fs_3v0_m40c
     - offset_code
     - 1
   * - trim
     - fs_3v0_m40c
     - fit_residual_mv
     - 0.0683
   * - trim
     - fs_3v0_m40c
     - fit_dof
     - 4
   * - trim
     - fs_3v0_m40c
     - untrimmed_err_max_c
     - 1.0129
   * - trim
     - fs_3v0_m40c
     - check_residual_c
     - -0.3767
   * - trim
     - fs_3v0_m40c
     - sens_mv_per_c
     - 9.9717
   * - trim
     - fs_3v0_m40c
     - err_max_c
     - 1.2214
   * - trim
     - fs_3v0_m40c
     - vp_min_v
     - 1.2997
   * - trim
     - fs_3v0_m40c
     - vp_max_v
     - 2.2822
   * - trim
     - fs_3v0_m40c
     - reference_min_v
     - 0.04203
   * - trim
     - fs_3v0_m40c
     - reference_max_v
     - 0.07408
   * - trim
     - fs_3v0_m40c
     - out_min_v
     - 0.60869
   * - trim
     - fs_3v0_m40c
     - out_max_v
     - 2.2585
   * - trim
     - fs_3v0_125c
     - gain_code
     - 1
   * - trim
     - fs_3v0_125c
     - offset_code
     - 1
   * - trim
     - fs_3v0_125c
     - fit_residual_mv
     - 0.0683
   * - trim
     - fs_3v0_125c
     - fit_dof
     - 4
   * - trim
     - fs_3v0_125c
     - untrimmed_err_max_c
     - 1.0129
   * - trim
     - fs_3v0_125c
     - check_residual_c
     - -0.3767
   * - trim
     - fs_3v0_125c
     - sens_mv_per_c
     - 9.9717
   * - trim
     - fs_3v0_125c
     - err_max_c
     - 1.2214
   * - trim
     - fs_3v0_125c
     - vp_min_v
     - 1.2997
   * - trim
     - fs_3v0_125c
     - vp_max_v
     - 2.2822
   * - trim
     - fs_3v0_125c
     - reference_min_v
     - 0.04203
   * - trim
     - fs_3v0_125c
     - reference_max_v
     - 0.07408
   * - trim
     - fs_3v0_125c
     - out_min_v
     - 0.60869
   * - trim
     - fs_3v0_125c
     - out_max_v
     - 2.2585
   * - trim
     - fs_3v6_m40c
     - gain_code
     - 1
   * - trim
     - fs_3v6_m40c
     - offset_code
     - 1
   * - trim
     - fs_3v6_m40c
     - fit_residual_mv
     - 0.0681
   * - trim
     - fs_3v6_m40c
     - fit_dof
     - 4
   * - trim
     - fs_3v6_m40c
     - untrimmed_err_max_c
     - 1.0049
   * - trim
     - fs_3v6_m40c
     - check_residual_c
     - -0.3773
   * - trim
     - fs_3v6_m40c
     - sens_mv_per_c
     - 9.972
   * - trim
     - fs_3v6_m40c
     - err_max_c
     - 1.2292
   * - trim
     - fs_3v6_m40c
     - vp_min_v
     - 1.2997
   * - trim
     - fs_3v6_m40c
     - vp_max_v
     - 2.2823
   * - trim
     - fs_3v6_m40c
     - reference_min_v
     - 0.0422
   * - trim
     - fs_3v6_m40c
     - reference_max_v
     - 0.07422
   * - trim
     - fs_3v6_m40c
     - out_min_v
     - 0.60877
   * - trim
     - fs_3v6_m40c
     - out_max_v
     - 2.2587
   * - trim
     - fs_3v6_125c
     - gain_code
     - 1
   * - trim
     - fs_3v6_125c
     - offset_code
     - 1
   * - trim
     - fs_3v6_125c
     - fit_residual_mv
     - 0.0681
   * - trim
     - fs_3v6_125c
     - fit_dof
     - 4
   * - trim
     - fs_3v6_125c
     - untrimmed_err_max_c
     - 1.0049
   * - trim
     - fs_3v6_125c
     - check_residual_c
     - -0.3773
   * - trim
     - fs_3v6_125c
     - sens_mv_per_c
     - 9.972
   * - trim
     - fs_3v6_125c
     - err_max_c
     - 1.2292
   * - trim
     - fs_3v6_125c
     - vp_min_v
     - 1.2997
   * - trim
     - fs_3v6_125c
     - vp_max_v
     - 2.2823
   * - trim
     - fs_3v6_125c
     - reference_min_v
     - 0.0422
   * - trim
     - fs_3v6_125c
     - reference_max_v
     - 0.07422
   * - trim
     - fs_3v6_125c
     - out_min_v
     - 0.60877
   * - trim
     - fs_3v6_125c
     - out_max_v
     - 2.2587
   * - trim
     - ss_3v6_125c
     - gain_code
     - 3
   * - trim
     - ss_3v6_125c
     - offset_code
     - 2
   * - trim
     - ss_3v6_125c
     - fit_residual_mv
     - 0.1393
   * - trim
     - ss_3v6_125c
     - fit_dof
     - 4
   * - trim
     - ss_3v6_125c
     - untrimmed_err_max_c
     - 2.0919
   * - trim
     - ss_3v6_125c
     - check_residual_c
     - -0.3753
   * - trim
     - ss_3v6_125c
     - sens_mv_per_c
     - 9.98
   * - trim
     - ss_3v6_125c
     - err_max_c
     - 1.0602
   * - trim
     - ss_3v6_125c
     - vp_min_v
     - 1.2996
   * - trim
     - ss_3v6_125c
     - vp_max_v
     - 2.2812
   * - trim
     - ss_3v6_125c
     - reference_min_v
     - 0.04218
   * - trim
     - ss_3v6_125c
     - reference_max_v
     - 0.07422
   * - trim
     - ss_3v6_125c
     - out_min_v
     - 0.60204
   * - trim
     - ss_3v6_125c
     - out_max_v
     - 2.2584
   * - trim
     - ff_3v0_m40c
     - gain_code
     - 0
   * - trim
     - ff_3v0_m40c
     - offset_code
     - -1
   * - trim
     - ff_3v0_m40c
     - fit_residual_mv
     - 0.0657
   * - trim
     - ff_3v0_m40c
     - fit_dof
     - 4
   * - trim
     - ff_3v0_m40c
     - untrimmed_err_max_c
     - 1.2933
   * - trim
     - ff_3v0_m40c
     - check_residual_c
     - -0.379
   * - trim
     - ff_3v0_m40c
     - sens_mv_per_c
     - 9.9728
   * - trim
     - ff_3v0_m40c
     - err_max_c
     - 1.0943
   * - trim
     - ff_3v0_m40c
     - vp_min_v
     - 1.2998
   * - trim
     - ff_3v0_m40c
     - vp_max_v
     - 2.2828
   * - trim
     - ff_3v0_m40c
     - reference_min_v
     - 0.04205
   * - trim
     - ff_3v0_m40c
     - reference_max_v
     - 0.07408
   * - trim
     - ff_3v0_m40c
     - out_min_v
     - 0.61094
   * - trim
     - ff_3v0_m40c
     - out_max_v
     - 2.2592
   * - supply
     - sf_3v0_m40c
     - shift_mv
     - 0.09371..0.25133
   * - supply
     - sf_3v0_m40c
     - vce_max_v
     - 0.7661
   * - supply
     - sf_3v0_125c
     - shift_mv
     - 0.09371..0.25133
   * - supply
     - sf_3v0_125c
     - vce_max_v
     - 0.7661
   * - supply
     - sf_3v6_m40c
     - shift_mv
     - 0.0937..0.25133
   * - supply
     - sf_3v6_m40c
     - vce_max_v
     - 0.7661
   * - supply
     - sf_3v6_125c
     - shift_mv
     - 0.09371..0.25133
   * - supply
     - sf_3v6_125c
     - vce_max_v
     - 0.7661
   * - supply
     - fs_3v0_m40c
     - shift_mv
     - 0.10679..0.2213
   * - supply
     - fs_3v0_m40c
     - vce_max_v
     - 0.7661
   * - supply
     - fs_3v0_125c
     - shift_mv
     - 0.1068..0.2213
   * - supply
     - fs_3v0_125c
     - vce_max_v
     - 0.7661
   * - supply
     - fs_3v6_m40c
     - shift_mv
     - 0.10679..0.2213
   * - supply
     - fs_3v6_m40c
     - vce_max_v
     - 0.7661
   * - supply
     - fs_3v6_125c
     - shift_mv
     - 0.10679..0.2213
   * - supply
     - fs_3v6_125c
     - vce_max_v
     - 0.7661
   * - supply
     - ss_3v6_125c
     - shift_mv
     - 0.09763..0.21802
   * - supply
     - ss_3v6_125c
     - vce_max_v
     - 0.7703
   * - supply
     - ff_3v0_m40c
     - shift_mv
     - 0.09617..0.29602
   * - supply
     - ff_3v0_m40c
     - vce_max_v
     - 0.7636
   * - loop
     - fs_3v0_125c
     - pm_deg
     - 78.026..84.02
   * - loop
     - fs_3v0_125c
     - cell_pm_deg
     - 83.8..88.134
   * - loop
     - fs_3v6_125c
     - pm_deg
     - 78.03..83.762
   * - loop
     - fs_3v6_125c
     - cell_pm_deg
     - 83.542..88.028
   * - startup
     - sf_3v0_m40c
     - iref_ratio
     - 1
   * - startup
     - sf_3v0_m40c
     - vp_ratio
     - 1
   * - startup
     - sf_3v0_m40c
     - vce_max_v
     - 0.7659..0.9505
   * - startup
     - sf_3v0_m40c
     - idd_ua
     - 32.57
   * - startup
     - sf_3v0_125c
     - iref_ratio
     - 1
   * - startup
     - sf_3v0_125c
     - vp_ratio
     - 1
   * - startup
     - sf_3v0_125c
     - vce_max_v
     - 0.5573..0.571
   * - startup
     - sf_3v0_125c
     - idd_ua
     - 58.497
   * - startup
     - sf_3v6_m40c
     - iref_ratio
     - 1
   * - startup
     - sf_3v6_m40c
     - vp_ratio
     - 1
   * - startup
     - sf_3v6_m40c
     - vce_max_v
     - 0.7661..0.9532
   * - startup
     - sf_3v6_m40c
     - idd_ua
     - 33.004
   * - startup
     - sf_3v6_125c
     - iref_ratio
     - 1
   * - startup
     - sf_3v6_125c
     - vp_ratio
     - 1
   * - startup
     - sf_3v6_125c
     - vce_max_v
     - 0.5574..0.8046
   * - startup
     - sf_3v6_125c
     - idd_ua
     - 58.819
   * - startup
     - fs_3v0_m40c
     - iref_ratio
     - 1
   * - startup
     - fs_3v0_m40c
     - vp_ratio
     - 1
   * - startup
     - fs_3v0_m40c
     - vce_max_v
     - 0.766..0.9343
   * - startup
     - fs_3v0_m40c
     - idd_ua
     - 32.545
   * - startup
     - fs_3v0_125c
     - iref_ratio
     - 1
   * - startup
     - fs_3v0_125c
     - vp_ratio
     - 1
   * - startup
     - fs_3v0_125c
     - vce_max_v
     - 0.5573..0.5795
   * - startup
     - fs_3v0_125c
     - idd_ua
     - 58.458
   * - startup
     - fs_3v6_m40c
     - iref_ratio
     - 1
   * - startup
     - fs_3v6_m40c
     - vp_ratio
     - 1
   * - startup
     - fs_3v6_m40c
     - vce_max_v
     - 0.7661..1.1806
   * - startup
     - fs_3v6_m40c
     - idd_ua
     - 32.916
   * - startup
     - fs_3v6_125c
     - iref_ratio
     - 1
   * - startup
     - fs_3v6_125c
     - vp_ratio
     - 1
   * - startup
     - fs_3v6_125c
     - vce_max_v
     - 0.5574..0.8079
   * - startup
     - fs_3v6_125c
     - idd_ua
     - 58.751
   * - startup
     - ss_3v6_125c
     - iref_ratio
     - 1
   * - startup
     - ss_3v6_125c
     - vp_ratio
     - 1
   * - startup
     - ss_3v6_125c
     - vce_max_v
     - 0.5647..0.8019
   * - startup
     - ss_3v6_125c
     - idd_ua
     - 53.308
   * - psrr
     - sf_3v0_m40c
     - psrr_100k_db
     - 30.351..33.004
   * - psrr
     - sf_3v0_125c
     - psrr_100k_db
     - 30.351..33.004
   * - psrr
     - sf_3v6_m40c
     - psrr_100k_db
     - 30.873..33.225
   * - psrr
     - sf_3v6_125c
     - psrr_100k_db
     - 30.873..33.225
   * - psrr
     - fs_3v0_m40c
     - psrr_100k_db
     - 30.336..32.933
   * - psrr
     - fs_3v0_125c
     - psrr_100k_db
     - 30.336..32.933
   * - psrr
     - fs_3v6_m40c
     - psrr_100k_db
     - 31.034..33.149
   * - psrr
     - fs_3v6_125c
     - psrr_100k_db
     - 31.034..33.149
   * - psrr
     - ss_3v6_125c
     - psrr_100k_db
     - 29.758..31.512
   * - psrr
     - ff_3v0_m40c
     - psrr_100k_db
     - 31.964..34.978

Rows
----

- function_typical, met on the schematic: 1.2386 C (at most 2.5) at sf_3v6_m40c; 10 values from 1.0602 to 1.2386
- function_corners, met on the schematic: 1.2386 C (at most 2.5) at sf_3v6_m40c; 10 values from 1.0602 to 1.2386
- sensitivity, met on the schematic: 9.97165 mV/C (at least 9.8, at most 10.2) at fs_3v0_m40c; 10 values from 9.9717 to 9.98
- noise, met on the schematic: 0.12545 mV rms (at most 0.3) at ss_3v6_125c temp=125; 60 values from 0.08213 to 0.12545
- supply_shift, met on the schematic: 0.29602 mV (at most 2) at ff_3v0_m40c; 50 values from 0.0937 to 0.29602
- phase_margin, not measured: 8 of 10 runs gave no value: at sf_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v0_m40c/run.log
- supply_current, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- ref_startup, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- cell_startup, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- npn_vce, met on the schematic: 0.7703 V (at most 1.2) at ss_3v6_125c; 10 values from 0.7636 to 0.7703
- npn_vce_startup, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- cell_loop_pm, not measured: 8 of 10 runs gave no value: at sf_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v0_m40c/run.log
- psrr_stretch, missed on the schematic: 29.758 dB (at least 30) at ss_3v6_125c; 60 values from 29.758 to 34.978, 1 outside

Failures
--------

- loop at sf_3v0_m40c: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v0_m40c/run.log
- loop at sf_3v0_125c: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v0_125c/run.log
- loop at sf_3v6_m40c: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v6_m40c/run.log
- loop at sf_3v6_125c: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v6_125c/run.log
- loop at fs_3v0_m40c: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/fs_3v0_m40c/run.log
- loop at fs_3v6_m40c: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/fs_3v6_m40c/run.log
- loop at ss_3v6_125c: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/crossings/spec/loop/ss_3v6_125c/run.log
- loop at ff_3v0_m40c: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/ff_3v0_m40c/run.log
- startup at ff_3v0_m40c: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- phase_margin, not measured: 8 of 10 runs gave no value: at sf_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v0_m40c/run.log
- supply_current, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- ref_startup, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- cell_startup, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- npn_vce_startup, not measured: 1 of 10 runs gave no value: at ff_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0003e-06, timestep = 2.5e-19: trouble with xa.xloops.xref.xq1:npn13g2_nx_vbic-instance q.xa.xloops.xref.xq1.qnpn13g2, tran simulation(s) aborted and 4 more; see build/signoff/crossings/spec/startup/ff_3v0_m40c/run.log
- cell_loop_pm, not measured: 8 of 10 runs gave no value: at sf_3v0_m40c, ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xa.xref.xq1:npn13g2_nx_vbic-instance q.xa.xref.xq1.qnpn13g2, tran simulation(s) aborted and 1 more; see build/signoff/crossings/spec/loop/sf_3v0_m40c/run.log
- psrr_stretch, missed on the schematic: 29.758 dB (at least 30) at ss_3v6_125c; 60 values from 29.758 to 34.978, 1 outside
