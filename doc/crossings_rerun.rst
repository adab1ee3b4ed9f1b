Crossings
=========

The sign-off corners are tt, slow_cold and fast_hot. The runs below put benches once at the crossings of the
ranges that those corners do not name. They are not part of CI, and their rows are judged against the same
limits.

This file is generated. ``make crossings`` (``benches/crossings.py``) wrote it on 2026-12-25 03:44 UTC from
commit eebe754, by running ``signoff sim build/crossings.toml loop startup --corner sf_3v0_m40c,sf_3v0_125c,sf
_3v6_m40c,sf_3v6_125c,fs_3v0_m40c,fs_3v0_125c,fs_3v6_m40c,fs_3v6_125c,ss_3v6_125c,ff_3v0_m40c --samples 0 -j 7
--out build/signoff/crossings``, which exited with status 1. Only the benches and crossings named below were
run.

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

Benches run: loop, startup.

Figures
-------

Where a bench prints a figure more than once, the range of its values is given.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figure
     - value
   * - loop
     - sf_3v0_m40c
     - pm_deg
     - 78.077..84.104
   * - loop
     - sf_3v0_m40c
     - cell_pm_deg
     - 83.66..88.017
   * - loop
     - sf_3v0_125c
     - pm_deg
     - 78.077..84.104
   * - loop
     - sf_3v0_125c
     - cell_pm_deg
     - 83.66..88.017
   * - loop
     - sf_3v6_m40c
     - pm_deg
     - 78.085..83.745
   * - loop
     - sf_3v6_m40c
     - cell_pm_deg
     - 83.431..87.888
   * - loop
     - fs_3v0_m40c
     - pm_deg
     - 78.026..84.02
   * - loop
     - fs_3v0_m40c
     - cell_pm_deg
     - 83.8..88.134
   * - loop
     - fs_3v6_m40c
     - pm_deg
     - 78.03..83.762
   * - loop
     - fs_3v6_m40c
     - cell_pm_deg
     - 83.542..88.028
   * - loop
     - fs_3v6_125c
     - pm_deg
     - 78.03..83.762
   * - loop
     - fs_3v6_125c
     - cell_pm_deg
     - 83.542..88.028
   * - loop
     - ff_3v0_m40c
     - pm_deg
     - 76.204..82.131
   * - loop
     - ff_3v0_m40c
     - cell_pm_deg
     - 82.766..86.431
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
     - 0.766..0.9342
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
     - 0.5573..0.5794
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
   * - startup
     - ff_3v0_m40c
     - iref_ratio
     - 1
   * - startup
     - ff_3v0_m40c
     - vp_ratio
     - 1
   * - startup
     - ff_3v0_m40c
     - vce_max_v
     - 0.7634..0.9787
   * - startup
     - ff_3v0_m40c
     - idd_ua
     - 36.319

Rows
----

- phase_margin, not measured: 3 of 10 runs gave no value: at sf_3v6_125c, ngspice: exit code -9; see build/signoff/crossings/spec/loop/sf_3v6_125c/run.log
- supply_current, met on the schematic: 58.819 uA (at most 100) at sf_3v6_125c; 10 values from 32.545 to 58.819
- ref_startup, met on the schematic: 1 (at least 0.95, at most 1.05) at sf_3v0_m40c; 10 values from 1 to 1
- cell_startup, met on the schematic: 1 (at least 0.95, at most 1.05) at sf_3v0_m40c; 10 values from 1 to 1
- npn_vce_startup, met on the schematic: 1.1806 V (at most 1.2) at fs_3v6_m40c; 71 values from 0.5573 to 1.1806
- cell_loop_pm, not measured: 3 of 10 runs gave no value: at sf_3v6_125c, ngspice: exit code -9; see build/signoff/crossings/spec/loop/sf_3v6_125c/run.log

Failures
--------

- loop at sf_3v6_125c: ngspice: exit code -9; see build/signoff/crossings/spec/loop/sf_3v6_125c/run.log
- loop at fs_3v0_125c: ngspice: exit code -9; see build/signoff/crossings/spec/loop/fs_3v0_125c/run.log
- loop at ss_3v6_125c: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/crossings/spec/loop/ss_3v6_125c/run.log
- phase_margin, not measured: 3 of 10 runs gave no value: at sf_3v6_125c, ngspice: exit code -9; see build/signoff/crossings/spec/loop/sf_3v6_125c/run.log
- cell_loop_pm, not measured: 3 of 10 runs gave no value: at sf_3v6_125c, ngspice: exit code -9; see build/signoff/crossings/spec/loop/sf_3v6_125c/run.log
