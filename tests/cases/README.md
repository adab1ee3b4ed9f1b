# Test cases

Inputs written for the project's own tests.

| file | what it holds |
|---|---|
| ratios_linear.csv | a ratio table with a gain of 1.6 x (1 + 0.0019 code) and a ladder fraction of 0.055 + 0.0015 code, so that expected codes can be worked out by hand |
| readings_good.csv | trial readings at 0 and 100 C made from a known line, and one check reading at 27 C |
| readings_missing.csv | the same with one reading at 100 C left out |
| readings_garbled.csv | a reading whose voltage is not a number |
| crossings_sim.log | the output of a crossing run: figure lines of two benches, a failed run, two met rows and one row not measured |
