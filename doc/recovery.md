# Overload recovery

Made by `make recovery`. The LNA core is extracted and the other blocks are schematic.

## tt, 0 dB

3 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| recovery_pr_ms | 2 | 41.1 | 58.09 |
| recovery_settle_ms | 3 | 3.893 | 8.039 |

Each sample's figures are:

| Sample | recovery_pr_ms | recovery_settle_ms |
|---|---|---|
| 1 | 58.09 | 8.039 |
| 2 | no value | 6.317 |
| 3 | 41.1 | 3.893 |

Samples without every figure, with the last line of their log:

- sample 2: `Note: Simulation executed from .control section`

## tt, 18 dB

3 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| recovery_pr_ms | 0 | none | none |
| recovery_settle_ms | 0 | none | none |

Each sample's figures are:

| Sample | recovery_pr_ms | recovery_settle_ms |
|---|---|---|
| 1 | no value | no value |
| 2 | no value | no value |
| 3 | no value | no value |

Samples without every figure, with the last line of their log:

- sample 1: `Note: Simulation executed from .control section`
- sample 2: `Note: Simulation executed from .control section`
- sample 3: `Note: Simulation executed from .control section`

