# Linearity record

Written by `make linearity` (jestr/linearity.py) on 2026-12-23 from `signoff sim model/linearity.toml linearity --corner tt,slow_cold,fast_hot --samples 0`. These figures come from the model (model/jestr_loop.sv with rtl/jestr_seq.sv), whose parameters the same command takes from block simulations at each corner, with jestr_preamp, jestr_schmitt and jestr_switches extracted and jestr_gain and jestr_bias as schematics. Nothing here is judged.

Each current runs after a reference segment (0.5 nA fine, 2 nA coarse) for a window of 300 us (or twelve quanta where that is longer), at eight start phases. The count error is what the current's own quantum (its mean reset interval times the current) costs a 16 us window, as in the ramp rows, against the reference quantum; the knee is the highest current up to which it stays within 1 count. The window error is the literal count in the window against its charge over the reference quantum, worst over the phases; it carries the one-count ambiguity of a window's edges.

| corner | knee, fine | knee, coarse |
|---|---|---|
| tt | 2 nA | 6 nA |
| slow_cold | 2 nA | 6 nA |
| fast_hot | 1.5 nA | 4 nA |

## Fine range

| current (nA) | tt count error / window error | slow_cold count error / window error | fast_hot count error / window error |
|---|---|---|---|
| 0.05 | 0.000 / 0.594 | 0.002 / 0.912 | 0.016 / 0.322 |
| 0.1 | 0.001 / 0.813 | 0.005 / 0.814 | 0.017 / 0.642 |
| 0.25 | 0.003 / 0.032 | 0.009 / 0.535 | 0.016 / 0.606 |
| 0.5 | 0.001 / 0.063 | 0.000 / 0.070 | 0.000 / 0.788 |
| 0.75 | 0.009 / 0.905 | 0.019 / 0.606 | 0.044 / 1.182 |
| 1 | 0.026 / 0.873 | 0.013 / 1.141 | 0.154 / 3.576 |
| 1.5 | 0.121 / 2.810 | 0.229 / 3.801 | 0.649 / 13.364 |
| 2 | 0.192 / 3.747 | 0.959 / 17.735 | 1.722 / 33.151 |
| 3 | 13.035 / 244.380 | 8.237 / 155.422 | 13.906 / 260.727 |
| 4 | 26.267 / 492.506 | 19.870 / 372.563 | 27.428 / 514.303 |
| 6 | 52.734 / 988.760 | 43.138 / 808.844 | 54.478 / 1021.454 |
| 8 | 79.201 / 1485.013 | 66.407 / 1245.126 | 81.526 / 1528.606 |

## Coarse range

| current (nA) | tt count error / window error | slow_cold count error / window error | fast_hot count error / window error |
|---|---|---|---|
| 0.05 | 0.003 / 0.185 | 0.002 / 0.165 | 0.006 / 1.198 |
| 0.1 | 0.005 / 0.185 | 0.003 / 0.165 | 0.008 / 1.198 |
| 0.25 | 0.011 / 0.750 | 0.008 / 0.956 | 0.015 / 1.159 |
| 0.5 | 0.018 / 0.501 | 0.014 / 0.912 | 0.022 / 1.318 |
| 0.75 | 0.022 / 1.249 | 0.017 / 0.868 | 0.027 / 0.477 |
| 1 | 0.023 / 0.998 | 0.019 / 0.824 | 0.028 / 0.636 |
| 1.5 | 0.017 / 0.503 | 0.014 / 0.736 | 0.020 / 0.954 |
| 2 | 0.000 / 1.004 | 0.000 / 0.648 | 0.000 / 0.727 |
| 3 | 0.068 / 2.006 | 0.055 / 1.528 | 0.079 / 2.091 |
| 4 | 0.190 / 4.009 | 0.151 / 3.703 | 0.220 / 4.455 |
| 6 | 0.816 / 16.013 | 0.590 / 12.055 | 1.040 / 20.182 |
| 8 | 2.508 / 48.017 | 1.753 / 33.409 | 2.933 / 55.909 |
