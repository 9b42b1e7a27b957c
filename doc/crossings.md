# Crossings

Made by `make crossings`, which runs `signoff sim` on each bench at every corner of
its configuration. The LNA core is extracted and the other blocks are schematic.

## ac

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.7443 | 0.627 | -11.52 | -14.39 | 0.7854 | -18.14 | 1.862 | 3.263 | 1.008 | -18.04 |
| gain_db | 40.15 | 40.17 | 40.06 | 40.05 | 40.19 | 40.09 | 40.14 | 40.15 | 40.16 | 40.1 |

Signoff's verdicts:

```
row gain, met on the schematic: 40.1913 dB (at least 39, at most 41) at ss_1v32_0c; 10 values from 40.054 to 40.191
```

## band

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.745 | 0.6197 | -11.51 | -14.38 | 0.7798 | -18.14 | 1.863 | 3.273 | 1.005 | -18.02 |
| f_low_hz | 101.2 | 83.39 | 157.2 | 124.8 | 106.9 | 95.03 | 111.8 | 95.55 | 117.4 | 114.1 |
| f_high_hz | 1.432e+04 | 1.123e+04 | 1.83e+04 | 1.393e+04 | 1.491e+04 | 1.405e+04 | 1.459e+04 | 1.407e+04 | 1.66e+04 | 1.248e+04 |

Signoff's verdicts:

```
row low_corner, met on the schematic: 157.2502 Hz (at most 300) at fast_hot; 18 values from 83.391 to 157.25
row high_corner, met on the schematic: 11227.66 Hz (at least 7500) at slow_cold; 19 values from 11228 to 18300
```

## noise

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.742 | 0.6257 | -11.51 | -14.38 | 0.7803 | -18.14 | 1.865 | 3.293 | 1.01 | -18.01 |
| vn_in_uvrms | 3.697 | 3.432 | 4.727 | 4.428 | 3.436 | 4.012 | 3.821 | 3.631 | 3.498 | 4.334 |
| vn_pins_uvrms | 3.521 | 3.294 | 4.396 | 4.133 | 3.296 | 3.82 | 3.614 | 3.473 | 3.358 | 4.034 |

Signoff's verdicts:

```
row noise, met on the schematic: 4.727 uVrms (at most 5) at fast_hot; 10 values from 3.432 to 4.727
row nef, missed on the schematic: 5.243 (at most 3) at tt
```

## thd

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| thd_pct | 0.2653 | 0.2493 | 0.2779 | 0.2043 | 0.3469 | 0.1925 | 0.2751 | 0.2576 | 0.2538 | 0.2301 |

Signoff's verdicts:

```
row thd, met on the schematic: 0.3469 % (at most 1) at ss_1v32_0c; 10 values from 0.1925 to 0.3469
```

## lna_loops

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.7277 | 0.6493 | -11.49 | -14.36 | 0.7989 | -18.1 | 1.874 | 3.366 | 1.025 | -17.97 |
| dm_pm_deg | 93.07 | 93.57 | 92.4 | 92.85 | 93.41 | 92.74 | 93.19 | 92.97 | 91.85 | 93.88 |
| cm_out_pm_deg | 92.51 | 100.8 | 79.35 | 83.71 | 101.7 | 88.82 | 96.8 | 88.63 | 86.39 | 96.38 |
| cm_in_pm_deg | 76.17 | 98.17 | 78.45 | 82.55 | 98.12 | 79.87 | 48.35 | 122.1 | 94.76 | 86.28 |

Signoff's verdicts:

```
row pm_lna_dm, met on the schematic: 91.85 deg (at least 55) at ss_bcs_1v08_0c; 10 values from 91.85 to 93.88
row pm_lna_cm_out, met on the schematic: 79.35 deg (at least 55) at fast_hot; 10 values from 79.35 to 101.67
row pm_lna_cm_in, missed on the schematic: 48.35 deg (at least 55) at sf_1v20_27c; 10 values from 48.35 to 122.09, 1 outside
```

## pga_loops

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.7394 | 0.6261 | -11.51 | -14.38 | 0.7776 | -18.15 | 1.865 | 3.294 | 1.006 | -18.02 |
| dm_pm_deg | 74.78 | 76.15 | 73.07 | 75.06 | 74.52 | 74.9 | 74.67 | 74.82 | 74.1 | 75.35 |
| cm_pm_deg | 97.65 | 98.08 | 97.13 | 97.89 | 97.47 | 97.82 | 97.68 | 97.62 | 97.38 | 97.95 |

Signoff's verdicts:

```
row pm_pga_dm, met on the schematic: 73.07 deg (at least 55) at fast_hot; 10 values from 73.07 to 76.15
row pm_pga_cm, met on the schematic: 97.13 deg (at least 55) at fast_hot; 10 values from 97.13 to 98.08
```

## function

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| gain_error_db | 0.21 | 0.239 | 0.125 | 0.115 | 0.261 | 0.153 | 0.204 | 0.214 | 0.232 | 0.158 |

Signoff's verdicts:

```
row function_typical, met on the schematic: 0.21 dB (at most 1) at tt
row function, met on the schematic: 0.261 dB (at most 1) at ss_1v32_0c; 10 values from 0.115 to 0.261
```

## startup

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| por_fast_us | 1538 | 2002 | 1011 | 1140 | 1862 | 1325 | 1610 | 1460 | 1351 | 1472 |
| offset_fast_mv | -1.74 | -2.167 | -7.476 | -3.206 | -3.611 | -2.681 | -1.304 | -2.409 | -3.172 | -7.381 |

Signoff's verdicts:

```
row startup, met on the schematic: 5.84323 uA (at least 3.5) at slow_cold; 10 values from 5.8432 to 10.872
```

