# Crossings

Made by `make crossings`, which runs `signoff sim` on each bench at every corner of
its configuration. The LNA core is extracted and the other blocks are schematic.

## ac

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.7419 | 0.6265 | -11.52 | -14.39 | 0.778 | -18.15 | 1.864 | 3.268 | 1.006 | -18.04 |
| gain_db | 40.15 | 40.17 | 40.06 | 40.05 | 40.19 | 40.09 | 40.14 | 40.15 | 40.16 | 40.1 |

Signoff's verdicts:

```
row gain, met on the schematic: 40.1913 dB (at least 39, at most 41) at ss_1v32_0c; 10 values from 40.054 to 40.191
```

## band

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.742 | 0.624 | -11.51 | -14.38 | 0.7834 | -18.14 | 1.859 | 3.263 | 1.012 | -18 |
| f_low_hz | 101.2 | 83.39 | 157.2 | 124.8 | 106.9 | 95.03 | 111.8 | 95.55 | 117.4 | 114 |
| f_high_hz | 1.432e+04 | 1.123e+04 | 1.83e+04 | 1.393e+04 | 1.491e+04 | 1.405e+04 | 1.459e+04 | 1.407e+04 | 1.66e+04 | 1.248e+04 |

Signoff's verdicts:

```
row low_corner, met on the schematic: 157.244 Hz (at most 300) at fast_hot; 19 values from 83.391 to 157.24
row high_corner, met on the schematic: 11227.66 Hz (at least 7500) at slow_cold; 18 values from 11228 to 18300
```

## noise

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.7419 | 0.6263 | -11.51 | -14.38 | 0.7796 | -18.15 | 1.863 | 3.267 | 1.009 | -18.02 |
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
| thd_pct | 0.2654 | 0.2494 | 0.278 | 0.207 | 0.3472 | 0.1927 | 0.2752 | 0.258 | 0.2544 | 0.2326 |

Signoff's verdicts:

```
row thd, met on the schematic: 0.3472 % (at most 1) at ss_1v32_0c; 10 values from 0.1927 to 0.3472
```

## lna_loops

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.7302 | 0.6535 | -11.47 | -14.36 | 0.8062 | -18.11 | 1.876 | 3.371 | 1.027 | -17.95 |
| dm_pm_deg | 93.07 | 93.57 | 92.4 | 92.85 | 93.41 | 92.74 | 93.19 | 92.97 | 91.85 | 93.88 |
| cm_out_pm_deg | 92.52 | 100.8 | 79.36 | 83.71 | 101.7 | 88.82 | 96.8 | 88.63 | 86.39 | 96.38 |
| cm_in_pm_deg | 98.6 | 125.1 | 91.6 | 93.76 | 125.1 | 97.29 | 62.8 | 140.1 | 119.2 | 96.65 |

Signoff's verdicts:

```
row pm_lna_dm, met on the schematic: 91.85 deg (at least 55) at ss_bcs_1v08_0c; 10 values from 91.85 to 93.88
row pm_lna_cm_out, met on the schematic: 79.36 deg (at least 55) at fast_hot; 10 values from 79.36 to 101.67
row pm_lna_cm_in, met on the schematic: 62.8 deg (at least 55) at sf_1v20_27c; 10 values from 62.8 to 140.11
```

## pga_loops

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -0.7405 | 0.6231 | -11.51 | -14.37 | 0.7758 | -18.14 | 1.863 | 3.264 | 1.009 | -18.02 |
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
| gain_error_db | 0.211 | 0.239 | 0.127 | 0.117 | 0.262 | 0.155 | 0.204 | 0.215 | 0.233 | 0.159 |

Signoff's verdicts:

```
row function_typical, met on the schematic: 0.211 dB (at most 1) at tt
row function, met on the schematic: 0.262 dB (at most 1) at ss_1v32_0c; 10 values from 0.117 to 0.262
```

## startup

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| por_fast_us | 1538 | 2003 | 1011 | 1140 | 1862 | 1325 | 1610 | 1460 | 1351 | 1472 |
| offset_fast_mv | -2.061 | -2.307 | -9.483 | -4.12 | -3.933 | -3.256 | -1.612 | -2.784 | -3.454 | -8.639 |

Signoff's verdicts:

```
row startup, met on the schematic: 5.84253 uA (at least 3.5) at slow_cold; 10 values from 5.8425 to 10.859
```

