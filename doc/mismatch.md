# Mismatch at slow_cold and fast_hot

Made by `make mismatch`. The LNA core is extracted and the other blocks are schematic.

## slow_cold

30 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| op_gate_offset_mv | 30 | -60.49 | 6.58 |
| op_margin_mv | 30 | 10.15 | 192.3 |
| lna_offset_mv | 2 | 1.212 | 6.312 |
| cmrr_db | 2 | 83.73 | 85.24 |

Each sample's figures are:

| Sample | op_gate_offset_mv | op_margin_mv | lna_offset_mv | cmrr_db |
|---|---|---|---|---|
| 1 | -50.87 | 105.5 | no value | no value |
| 2 | 6.41 | 147.4 | no value | no value |
| 3 | -3.176 | 146.7 | no value | no value |
| 4 | -55.27 | 96.26 | no value | no value |
| 5 | -56.15 | 110.2 | no value | no value |
| 6 | -60.49 | 10.15 | no value | no value |
| 7 | -59.35 | 11.76 | no value | no value |
| 8 | -6.03 | 115.3 | no value | no value |
| 9 | -53.83 | 110.5 | no value | no value |
| 10 | -58.96 | 15.24 | no value | no value |
| 11 | -51.07 | 99.94 | no value | no value |
| 12 | -50.19 | 106 | no value | no value |
| 13 | -5.366 | 106.9 | no value | no value |
| 14 | -54.94 | 106 | no value | no value |
| 15 | -56.82 | 112.4 | no value | no value |
| 16 | -50.75 | 133.8 | no value | no value |
| 17 | -55.26 | 98.81 | no value | no value |
| 18 | -55.58 | 113.7 | no value | no value |
| 19 | -52.69 | 48.89 | no value | no value |
| 20 | -5.706 | 98.91 | no value | no value |
| 21 | -48.12 | 128.2 | 6.312 | 83.73 |
| 22 | 5.698 | 185.1 | no value | no value |
| 23 | -49.22 | 121.5 | 1.212 | 85.24 |
| 24 | -57.75 | 114.9 | no value | no value |
| 25 | -57.06 | 105.8 | no value | no value |
| 26 | 6.24 | 192.3 | no value | no value |
| 27 | -48.21 | 99.84 | no value | no value |
| 28 | -50.11 | 115.4 | no value | no value |
| 29 | 6.58 | 177 | no value | no value |
| 30 | -6.305 | 116.1 | no value | no value |

Samples without every figure, with the last line of their log:

- sample 1: `ngspice-45 done`
- sample 2: `ngspice-45 done`
- sample 3: `ngspice-45 done`
- sample 4: `ngspice-45 done`
- sample 5: `ngspice-45 done`
- sample 6: `ngspice-45 done`
- sample 7: `ngspice-45 done`
- sample 8: `ngspice-45 done`
- sample 9: `ngspice-45 done`
- sample 10: `ngspice-45 done`
- sample 11: `ngspice-45 done`
- sample 12: `ngspice-45 done`
- sample 13: `ngspice-45 done`
- sample 14: `ngspice-45 done`
- sample 15: `ngspice-45 done`
- sample 16: `ngspice-45 done`
- sample 17: `ngspice-45 done`
- sample 18: `ngspice-45 done`
- sample 19: `ngspice-45 done`
- sample 20: `ngspice-45 done`
- sample 22: `ngspice-45 done`
- sample 24: `ngspice-45 done`
- sample 25: `ngspice-45 done`
- sample 26: `ngspice-45 done`
- sample 27: `ngspice-45 done`
- sample 28: `ngspice-45 done`
- sample 29: `ngspice-45 done`
- sample 30: `ngspice-45 done`

## fast_hot

30 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| op_gate_offset_mv | 30 | -237.4 | -68.64 |
| op_margin_mv | 30 | 108.4 | 126.9 |
| lna_offset_mv | 0 | none | none |
| cmrr_db | 0 | none | none |

Each sample's figures are:

| Sample | op_gate_offset_mv | op_margin_mv | lna_offset_mv | cmrr_db |
|---|---|---|---|---|
| 1 | -141.8 | 120.9 | no value | no value |
| 2 | -68.64 | 121.7 | no value | no value |
| 3 | -116.1 | 126.5 | no value | no value |
| 4 | -151.2 | 119.1 | no value | no value |
| 5 | -152.8 | 108.4 | no value | no value |
| 6 | -197.2 | 111.3 | no value | no value |
| 7 | -237.4 | 109.3 | no value | no value |
| 8 | -182.6 | 126.9 | no value | no value |
| 9 | -153.6 | 123.8 | no value | no value |
| 10 | -189.4 | 122 | no value | no value |
| 11 | -156.4 | 120.5 | no value | no value |
| 12 | -177 | 109.6 | no value | no value |
| 13 | -170 | 117.3 | no value | no value |
| 14 | -119.5 | 124.1 | no value | no value |
| 15 | -139.4 | 123.8 | no value | no value |
| 16 | -157.5 | 120.4 | no value | no value |
| 17 | -120.4 | 121.7 | no value | no value |
| 18 | -145.9 | 120.9 | no value | no value |
| 19 | -179.5 | 122.8 | no value | no value |
| 20 | -183.3 | 111.9 | no value | no value |
| 21 | -161.2 | 116.1 | no value | no value |
| 22 | -78.58 | 116.3 | no value | no value |
| 23 | -120.1 | 115.7 | no value | no value |
| 24 | -127.2 | 115.3 | no value | no value |
| 25 | -110.9 | 119.4 | no value | no value |
| 26 | -80.64 | 123.2 | no value | no value |
| 27 | -167.3 | 124.6 | no value | no value |
| 28 | -131.2 | 124.3 | no value | no value |
| 29 | -93.8 | 120.9 | no value | no value |
| 30 | -178.7 | 120.9 | no value | no value |

Samples without every figure, with the last line of their log:

- sample 1: `ngspice-45 done`
- sample 2: `ngspice-45 done`
- sample 3: `ngspice-45 done`
- sample 4: `ngspice-45 done`
- sample 5: `ngspice-45 done`
- sample 6: `ngspice-45 done`
- sample 7: `ngspice-45 done`
- sample 8: `ngspice-45 done`
- sample 9: `ngspice-45 done`
- sample 10: `ngspice-45 done`
- sample 11: `ngspice-45 done`
- sample 12: `ngspice-45 done`
- sample 13: `ngspice-45 done`
- sample 14: `ngspice-45 done`
- sample 15: `ngspice-45 done`
- sample 16: `ngspice-45 done`
- sample 17: `ngspice-45 done`
- sample 18: `ngspice-45 done`
- sample 19: `ngspice-45 done`
- sample 20: `ngspice-45 done`
- sample 21: `ngspice-45 done`
- sample 22: `ngspice-45 done`
- sample 23: `ngspice-45 done`
- sample 24: `ngspice-45 done`
- sample 25: `ngspice-45 done`
- sample 26: `ngspice-45 done`
- sample 27: `ngspice-45 done`
- sample 28: `ngspice-45 done`
- sample 29: `ngspice-45 done`
- sample 30: `ngspice-45 done`

