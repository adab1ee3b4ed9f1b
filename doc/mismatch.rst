Mismatch population
===================

The untrimmed line of a die is set by the sensing cell (the Q1 and Q2 area ratio, the divider and VBE2), by
the reference that biases it and by the op amp's input offset. The trim network must reach the loop gain G and
ladder fraction f that put OUT on 1.00 V + 10 mV/C at 0 and 100 C for every die, so each ratio table must
cover mean ±4 sigma of the population at every corner. The operating-point windows that every bench checks
must hold mean ±5 sigma.

This file is generated. ``make mismatch-report`` (``benches/mismatch.py``) wrote it on 2026-12-25 00:53 UTC
from the runs listed below. Every figure comes from ngspice simulations of the schematic, each analog block as
transistors netlisted from xschem, with the kit's mismatch models. signoff fixes the seeds: sample k runs with
the same ngspice seed at every corner, so the dice of slow_cold and fast_hot are the first draws of tt under
another process corner. The spread and trim benches hold different circuits, so one seed gives their devices
different draws, and the two benches are compared as populations, not die by die.

Summary
-------

- The die nearest to a rail of the gain code came within 14 codes of it (spread bench, tt sample 194, high rail).
- The die nearest to a rail of the offset code came within 30 codes of it (spread bench, tt sample 109, high rail).
- Mean ±4 sigma of G and f lies inside both tables at every corner.
- The worst error after trim is 1.334 C (tt sample 1), and the worst without trim 10.08 C (fast_hot sample 18).
- Every window holds mean ±5 sigma.
- None of the 357 runs failed.

Runs
----

The spread bench (``benches/spread.sp``) ramps the supply from 0 V, joins the reference, the sensing cell and
the op amp as the sensor does, and closes the op amp's loop through a 1 Mohm rppd ladder from VS to VP and a 1
Mohm rppd string from OUT, both at the design centres, with the output load. It sweeps out from 25 C and reads
VS, VD = VP - VS, the op amp's offset Vos = V(INN) - V(INP) and the reference resistor's voltage. G and f then
solve G·(VS + Vos + f·VD) = 1.00 V + 10 mV/C × T at 0 and 100 C, and the codes are the nearest entries of
``gatsen/ratios.csv``. The trim network's own resistor mismatch is not in this bench, because its ladder and
string are measured around. The trim bench samples hold it, since they trim the whole sensor as a tester does
and then sweep -40 to 125 C on a 5 C grid.

.. list-table::
   :header-rows: 1

   * - command
     - commit
     - started
   * - ``signoff sim signoff/gatsen.toml trim --corner tt,slow_cold,fast_hot --samples 18 -j 4 --out build/mismatch/trim``
     - 75f3371
     - 2026-12-24 23:03 UTC
   * - ``signoff sim signoff/gatsen.toml spread --corner tt --samples 200 -j 4 --out build/mismatch/spread_tt``
     - 8f95bbb
     - 2026-12-24 22:48 UTC
   * - ``signoff sim signoff/gatsen.toml spread --corner slow_cold,fast_hot --samples 50 -j 4 --out build/mismatch/spread_corners``
     - 75f3371
     - 2026-12-24 22:58 UTC

``make mismatch`` runs all three parts with at most ``JOBS`` ngspice runs at once, then writes this file. Its
sample counts are make variables (``SPREAD_TT``, ``SPREAD_CORNER``, ``TRIM_SAMPLES``), and the table gives
those of the runs above. The trim part also runs each corner once without mismatch (nominal).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - res, cap, hbt
     - spread dice
     - trim dice
   * - tt
     - tt
     - 3.3
     - typ
     - 200
     - 18
   * - slow_cold
     - ss
     - 3.0
     - wcs
     - 50
     - 18
   * - fast_hot
     - ff
     - 3.6
     - bcs
     - 50
     - 18

Code spread
-----------

The spread bench gives the ideal G and f of each die and the codes nearest to them. The trim bench gives the
codes that the trim procedure chose, with the trim network's mismatch included. Code 0 of the tables gives G =
1.6600 and f = 0.0860, the design centres of ``xschem/gen_trim.py``.

.. list-table::
   :header-rows: 1

   * - corner
     - quantity
     - bench
     - dice
     - mean
     - sigma
     - min (die)
     - max (die)
   * - tt
     - G
     - spread
     - 200
     - 1.663
     - 0.0225
     - 1.605 (tt sample 77)
     - 1.735 (tt sample 194)
   * - tt
     - f
     - spread
     - 200
     - 0.08687
     - 0.0125
     - 0.04949 (tt sample 77)
     - 0.1242 (tt sample 109)
   * - tt
     - gain code
     - spread
     - 200
     - 0.695
     - 5.42
     - -14 (tt sample 77)
     - 17 (tt sample 194)
   * - tt
     - offset code
     - spread
     - 200
     - 0.765
     - 10.7
     - -31 (tt sample 77)
     - 33 (tt sample 109)
   * - tt
     - gain code
     - trim
     - 18
     - 1.5
     - 4.48
     - -8 (tt sample 18)
     - 8 (tt sample 14)
   * - tt
     - offset code
     - trim
     - 18
     - 1.78
     - 9.05
     - -20 (tt sample 18)
     - 15 (tt sample 16)
   * - slow_cold
     - G
     - spread
     - 50
     - 1.668
     - 0.0193
     - 1.622 (slow_cold sample 35)
     - 1.717 (slow_cold sample 1)
   * - slow_cold
     - f
     - spread
     - 50
     - 0.08711
     - 0.0109
     - 0.05981 (slow_cold sample 35)
     - 0.1133 (slow_cold sample 1)
   * - slow_cold
     - gain code
     - spread
     - 50
     - 1.78
     - 4.54
     - -9 (slow_cold sample 35)
     - 13 (slow_cold sample 1)
   * - slow_cold
     - offset code
     - spread
     - 50
     - 0.98
     - 9.22
     - -22 (slow_cold sample 35)
     - 23 (slow_cold sample 1)
   * - slow_cold
     - gain code
     - trim
     - 18
     - 3.22
     - 4.53
     - -6 (slow_cold sample 18)
     - 9 (slow_cold sample 14)
   * - slow_cold
     - offset code
     - trim
     - 18
     - 3.83
     - 8.89
     - -18 (slow_cold sample 18)
     - 17 (slow_cold sample 14)
   * - fast_hot
     - G
     - spread
     - 50
     - 1.656
     - 0.0191
     - 1.611 (fast_hot sample 35)
     - 1.704 (fast_hot sample 1)
   * - fast_hot
     - f
     - spread
     - 50
     - 0.08361
     - 0.0109
     - 0.05613 (fast_hot sample 35)
     - 0.11 (fast_hot sample 1)
   * - fast_hot
     - gain code
     - spread
     - 50
     - -1.04
     - 4.62
     - -12 (fast_hot sample 35)
     - 10 (fast_hot sample 1)
   * - fast_hot
     - offset code
     - spread
     - 50
     - -2
     - 9.25
     - -25 (fast_hot sample 35)
     - 20 (fast_hot sample 1)
   * - fast_hot
     - gain code
     - trim
     - 18
     - 0.333
     - 4.56
     - -9 (fast_hot sample 18)
     - 7 (fast_hot sample 14)
   * - fast_hot
     - offset code
     - trim
     - 18
     - 0.667
     - 8.83
     - -21 (fast_hot sample 18)
     - 14 (fast_hot sample 16)

Distance to the rails
---------------------

The gain code runs from -32 to 31 and the offset code from -64 to 63. The table gives the die nearest to each
rail and mean ±4 sigma of the code.

.. list-table::
   :header-rows: 1

   * - corner
     - bench
     - code
     - lowest (die)
     - codes to the low rail
     - highest (die)
     - codes to the high rail
     - mean ±4 sigma
   * - tt
     - spread
     - gain code
     - -14 (tt sample 77)
     - 18
     - 17 (tt sample 194)
     - 14
     - -21.0 to 22.4
   * - tt
     - spread
     - offset code
     - -31 (tt sample 77)
     - 33
     - 33 (tt sample 109)
     - 30
     - -41.9 to 43.5
   * - tt
     - trim
     - gain code
     - -8 (tt sample 18)
     - 24
     - 8 (tt sample 14)
     - 23
     - -16.4 to 19.4
   * - tt
     - trim
     - offset code
     - -20 (tt sample 18)
     - 44
     - 15 (tt sample 16)
     - 48
     - -34.4 to 38.0
   * - slow_cold
     - spread
     - gain code
     - -9 (slow_cold sample 35)
     - 23
     - 13 (slow_cold sample 1)
     - 18
     - -16.4 to 19.9
   * - slow_cold
     - spread
     - offset code
     - -22 (slow_cold sample 35)
     - 42
     - 23 (slow_cold sample 1)
     - 40
     - -35.9 to 37.9
   * - slow_cold
     - trim
     - gain code
     - -6 (slow_cold sample 18)
     - 26
     - 9 (slow_cold sample 14)
     - 22
     - -14.9 to 21.3
   * - slow_cold
     - trim
     - offset code
     - -18 (slow_cold sample 18)
     - 46
     - 17 (slow_cold sample 14)
     - 46
     - -31.7 to 39.4
   * - fast_hot
     - spread
     - gain code
     - -12 (fast_hot sample 35)
     - 20
     - 10 (fast_hot sample 1)
     - 21
     - -19.5 to 17.4
   * - fast_hot
     - spread
     - offset code
     - -25 (fast_hot sample 35)
     - 39
     - 20 (fast_hot sample 1)
     - 43
     - -39.0 to 35.0
   * - fast_hot
     - trim
     - gain code
     - -9 (fast_hot sample 18)
     - 23
     - 7 (fast_hot sample 14)
     - 24
     - -17.9 to 18.6
   * - fast_hot
     - trim
     - offset code
     - -21 (fast_hot sample 18)
     - 43
     - 14 (fast_hot sample 16)
     - 49
     - -34.6 to 36.0

Table cover at ±4 sigma
-----------------------

Mean ±4 sigma of the spread bench's ideal G and f against the range of each ratio table. The spare codes are
the table's steps left beyond each end of that range, interpolated between entries; a negative number means
that the range leaves the table.

.. list-table::
   :header-rows: 1

   * - corner
     - ratio
     - mean - 4 sigma
     - mean + 4 sigma
     - table low
     - table high
     - spare codes below
     - spare codes above
   * - tt
     - G
     - 1.573
     - 1.753
     - 1.537
     - 1.799
     - 9.9
     - 9.7
   * - tt
     - f
     - 0.03673
     - 0.137
     - 0.011
     - 0.1599
     - 22.0
     - 19.5
   * - slow_cold
     - G
     - 1.591
     - 1.745
     - 1.537
     - 1.799
     - 14.6
     - 11.5
   * - slow_cold
     - f
     - 0.0437
     - 0.1305
     - 0.011
     - 0.1599
     - 27.9
     - 25.0
   * - fast_hot
     - G
     - 1.58
     - 1.733
     - 1.537
     - 1.799
     - 11.7
     - 14.2
   * - fast_hot
     - f
     - 0.04014
     - 0.1271
     - 0.011
     - 0.1599
     - 24.9
     - 28.0

Error after trim
----------------

The trim bench's largest error over -40 to 125 C after the two-point trim, and at code 0/0 without trim. The
specification's limit after trim is 2.5 C.

.. list-table::
   :header-rows: 1

   * - corner
     - dice
     - worst after trim, C (die)
     - mean after trim, C
     - worst untrimmed, C (die)
     - nominal after trim, C
   * - tt
     - 18
     - 1.334 (tt sample 1)
     - 1.149
     - 9.26 (tt sample 18)
     - 1.228
   * - slow_cold
     - 18
     - 1.257 (slow_cold sample 12)
     - 1.157
     - 7.92 (slow_cold sample 18)
     - 1.062
   * - fast_hot
     - 18
     - 1.328 (fast_hot sample 16)
     - 1.173
     - 10.08 (fast_hot sample 18)
     - 1.105

Operating-point windows
-----------------------

The windows are those of ``gatsen/measure.py`` at the corner's VDD. Mean ±5 sigma of each quantity must lie
inside its window.

.. list-table::
   :header-rows: 1

   * - corner
     - quantity (V)
     - bench
     - min (die)
     - max (die)
     - mean - 5 sigma
     - mean + 5 sigma
     - window
     - verdict
   * - tt
     - VP at -40 C
     - spread
     - 1.233 (tt sample 194)
     - 1.369 (tt sample 77)
     - 1.185
     - 1.416
     - 0.8 to 3.2
     - inside
   * - tt
     - VP at 125 C
     - spread
     - 2.162 (tt sample 194)
     - 2.399 (tt sample 77)
     - 2.082
     - 2.485
     - 0.8 to 3.2
     - inside
   * - tt
     - VP, lowest in the trim sweeps
     - trim
     - 1.271 (tt sample 15)
     - 1.338 (tt sample 18)
     - 1.203
     - 1.394
     - 0.8 to 3.2
     - inside
   * - tt
     - VP, highest in the trim sweeps
     - trim
     - 2.236 (tt sample 15)
     - 2.349 (tt sample 18)
     - 2.113
     - 2.445
     - 0.8 to 3.2
     - inside
   * - tt
     - reference resistor at -40 C
     - spread
     - 0.03516 (tt sample 171)
     - 0.05004 (tt sample 96)
     - 0.03102
     - 0.05366
     - 0.01 to 0.15
     - inside
   * - tt
     - reference resistor at 125 C
     - spread
     - 0.06334 (tt sample 171)
     - 0.08827 (tt sample 96)
     - 0.05526
     - 0.09372
     - 0.01 to 0.15
     - inside
   * - tt
     - reference resistor, lowest in the trim sweeps
     - trim
     - 0.03619 (tt sample 15)
     - 0.04527 (tt sample 10)
     - 0.02883
     - 0.05414
     - 0.01 to 0.15
     - inside
   * - tt
     - reference resistor, highest in the trim sweeps
     - trim
     - 0.0641 (tt sample 15)
     - 0.08031 (tt sample 10)
     - 0.05173
     - 0.09475
     - 0.01 to 0.15
     - inside
   * - tt
     - OUT, lowest in the trim sweeps
     - trim
     - 0.5713 (tt sample 14)
     - 0.6121 (tt sample 3)
     - 0.5261
     - 0.6711
     - 0.3 to 3
     - inside
   * - tt
     - OUT, highest in the trim sweeps
     - trim
     - 2.257 (tt sample 12)
     - 2.343 (tt sample 18)
     - 2.156
     - 2.383
     - 0.3 to 3
     - inside
   * - slow_cold
     - VP at -40 C
     - spread
     - 1.26 (slow_cold sample 1)
     - 1.349 (slow_cold sample 35)
     - 1.204
     - 1.402
     - 0.8 to 2.9
     - inside
   * - slow_cold
     - VP at 125 C
     - spread
     - 2.209 (slow_cold sample 1)
     - 2.369 (slow_cold sample 35)
     - 2.115
     - 2.459
     - 0.8 to 2.9
     - inside
   * - slow_cold
     - VP, lowest in the trim sweeps
     - trim
     - 1.27 (slow_cold sample 15)
     - 1.338 (slow_cold sample 18)
     - 1.202
     - 1.394
     - 0.8 to 2.9
     - inside
   * - slow_cold
     - VP, highest in the trim sweeps
     - trim
     - 2.235 (slow_cold sample 15)
     - 2.348 (slow_cold sample 18)
     - 2.112
     - 2.444
     - 0.8 to 2.9
     - inside
   * - slow_cold
     - reference resistor at -40 C
     - spread
     - 0.0378 (slow_cold sample 5)
     - 0.04609 (slow_cold sample 32)
     - 0.0322
     - 0.05189
     - 0.01 to 0.15
     - inside
   * - slow_cold
     - reference resistor at 125 C
     - spread
     - 0.06763 (slow_cold sample 5)
     - 0.08244 (slow_cold sample 32)
     - 0.05756
     - 0.09095
     - 0.01 to 0.15
     - inside
   * - slow_cold
     - reference resistor, lowest in the trim sweeps
     - trim
     - 0.03602 (slow_cold sample 15)
     - 0.04504 (slow_cold sample 10)
     - 0.02871
     - 0.05385
     - 0.01 to 0.15
     - inside
   * - slow_cold
     - reference resistor, highest in the trim sweeps
     - trim
     - 0.064 (slow_cold sample 15)
     - 0.0802 (slow_cold sample 10)
     - 0.05164
     - 0.09462
     - 0.01 to 0.15
     - inside
   * - slow_cold
     - OUT, lowest in the trim sweeps
     - trim
     - 0.5647 (slow_cold sample 14)
     - 0.6124 (slow_cold sample 3)
     - 0.5101
     - 0.6785
     - 0.3 to 2.7
     - inside
   * - slow_cold
     - OUT, highest in the trim sweeps
     - trim
     - 2.257 (slow_cold sample 13)
     - 2.329 (slow_cold sample 18)
     - 2.174
     - 2.357
     - 0.3 to 2.7
     - inside
   * - fast_hot
     - VP at -40 C
     - spread
     - 1.26 (fast_hot sample 1)
     - 1.349 (fast_hot sample 35)
     - 1.204
     - 1.402
     - 0.8 to 3.5
     - inside
   * - fast_hot
     - VP at 125 C
     - spread
     - 2.21 (fast_hot sample 1)
     - 2.371 (fast_hot sample 35)
     - 2.116
     - 2.461
     - 0.8 to 3.5
     - inside
   * - fast_hot
     - VP, lowest in the trim sweeps
     - trim
     - 1.271 (fast_hot sample 15)
     - 1.338 (fast_hot sample 18)
     - 1.203
     - 1.394
     - 0.8 to 3.5
     - inside
   * - fast_hot
     - VP, highest in the trim sweeps
     - trim
     - 2.236 (fast_hot sample 15)
     - 2.349 (fast_hot sample 18)
     - 2.113
     - 2.446
     - 0.8 to 3.5
     - inside
   * - fast_hot
     - reference resistor at -40 C
     - spread
     - 0.03806 (fast_hot sample 5)
     - 0.04642 (fast_hot sample 32)
     - 0.03241
     - 0.05226
     - 0.01 to 0.15
     - inside
   * - fast_hot
     - reference resistor at 125 C
     - spread
     - 0.06781 (fast_hot sample 5)
     - 0.08263 (fast_hot sample 32)
     - 0.05773
     - 0.09114
     - 0.01 to 0.15
     - inside
   * - fast_hot
     - reference resistor, lowest in the trim sweeps
     - trim
     - 0.03626 (fast_hot sample 15)
     - 0.04534 (fast_hot sample 10)
     - 0.0289
     - 0.05423
     - 0.01 to 0.15
     - inside
   * - fast_hot
     - reference resistor, highest in the trim sweeps
     - trim
     - 0.06416 (fast_hot sample 15)
     - 0.08037 (fast_hot sample 10)
     - 0.0518
     - 0.09483
     - 0.01 to 0.15
     - inside
   * - fast_hot
     - OUT, lowest in the trim sweeps
     - trim
     - 0.5755 (fast_hot sample 14)
     - 0.6128 (fast_hot sample 3)
     - 0.535
     - 0.6678
     - 0.3 to 3.3
     - inside
   * - fast_hot
     - OUT, highest in the trim sweeps
     - trim
     - 2.257 (fast_hot sample 1)
     - 2.351 (fast_hot sample 18)
     - 2.144
     - 2.402
     - 0.3 to 3.3
     - inside

Block voltages
--------------

Spread of the spread bench's block voltages, for the model and for a change of the design centres.

.. list-table::
   :header-rows: 1

   * - corner
     - quantity
     - mean
     - sigma
   * - tt
     - VS at 0 C (V)
     - 0.51255
     - 0.0202
   * - tt
     - VD at 0 C (V)
     - 1.0211
     - 0.00728
   * - tt
     - Vos at 0 C (mV)
     - 0.15329
     - 2.6
   * - tt
     - VS at 100 C (V)
     - 1.1143
     - 0.028
   * - tt
     - VD at 100 C (V)
     - 1.0158
     - 0.01
   * - tt
     - Vos at 100 C (mV)
     - 0.17589
     - 2.68
   * - slow_cold
     - VS at 0 C (V)
     - 0.50958
     - 0.0172
   * - slow_cold
     - VD at 0 C (V)
     - 1.0268
     - 0.00637
   * - slow_cold
     - Vos at 0 C (mV)
     - 0.69462
     - 2.58
   * - slow_cold
     - VS at 100 C (V)
     - 1.1095
     - 0.0239
   * - slow_cold
     - VD at 100 C (V)
     - 1.024
     - 0.00868
   * - slow_cold
     - Vos at 100 C (mV)
     - 0.75098
     - 2.66
   * - fast_hot
     - VS at 0 C (V)
     - 0.51804
     - 0.0172
   * - fast_hot
     - VD at 0 C (V)
     - 1.019
     - 0.00635
   * - fast_hot
     - Vos at 0 C (mV)
     - 0.69461
     - 2.6
   * - fast_hot
     - VS at 100 C (V)
     - 1.1224
     - 0.0238
   * - fast_hot
     - VD at 100 C (V)
     - 1.0127
     - 0.00866
   * - fast_hot
     - Vos at 100 C (mV)
     - 0.74981
     - 2.68

Failed runs and findings
------------------------

No run failed.

No code reached a rail, mean ±4 sigma of G and f lies inside both tables, and every window holds mean ±5
sigma.
