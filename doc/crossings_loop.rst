Crossings
=========

The sign-off corners are tt, slow_cold and fast_hot. The runs below put benches once at the crossings of the
ranges that those corners do not name. They are not part of CI, and their rows are judged against the same
limits.

This file is generated. ``make crossings`` (``benches/crossings.py``) wrote it on 2026-12-25 04:26 UTC from
commit ea94fe8, by running ``signoff sim build/crossings.toml loop --corner
sf_3v0_m40c,sf_3v0_125c,sf_3v6_m40c,sf_3v6_125c,fs_3v0_m40c,fs_3v0_125c,fs_3v6_m40c,fs_3v6_125c,ff_3v0_m40c
--samples 0 -j 3 --out build/signoff/crossings``, which exited with status 0. Only the benches and crossings
named below were run.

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
   * - ff_3v0_m40c
     - ff
     - 3.0
     - -40
     - bcs
     - 1.32

Benches run: loop.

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
     - sf_3v6_125c
     - pm_deg
     - 78.085..83.745
   * - loop
     - sf_3v6_125c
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
     - fs_3v0_125c
     - pm_deg
     - 78.026..84.02
   * - loop
     - fs_3v0_125c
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

Rows
----

- phase_margin, met on the schematic: 76.204 deg (at least 55) at ff_3v0_m40c; 81 values from 76.204 to 84.104
- cell_loop_pm, met on the schematic: 82.766 deg (at least 55) at ff_3v0_m40c; 27 values from 82.766 to 88.134

Failures
--------

No run failed and every row was met.
