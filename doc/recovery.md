# Overload recovery

## 1 Bench

A 50 mV step on one electrode at 2 ms saturates the chain. benches/recovery_0db.sp and
benches/recovery_18db.sp run three copies of the front end through it, each for 300 ms with its
own mismatch sample. The copies are listed below.

| Copy | Figure suffix | Recovery path |
|---|---|---|
| a | pr | the pseudoresistors alone |
| b | settle | a 100 us settle pulse after the step, which releases the LNA and the PGA together |
| c | lna_first | the same pulse at the LNA, with the PGA released 200 us later (bench wiring frontend_split, a second gain_ctrl for the PGA's settle lines) |

## 2 Figures

Settle re-establishes the output offset rather than restoring the one before the step, so
recovery is judged against the final level, the mean of the last 10 ms. recovery_ms is the time
from the step until the differential PGA output stays within 1 % of full scale (12 mV at 1.2 V)
of that level, and lna_recovery_ms the same for the LNA output, in the band divided by the PGA
gain (1 or 8). offset_shift_mv is the final level against the level before the step, and
end_drift_mv the change of the output between the last two 10 ms windows, which shows whether the
final level is settled. A copy given a pulse counts at least until its PGA is released.

Each copy draws its own mismatch, so within a sample the copies differ in more than their
recovery path. The release order alone is compared in the record without mismatch.

Made by `make recovery`. The LNA core is extracted and the other blocks are schematic.

## tt, 18 dB

3 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| recovery_pr_ms | 1 | 86.89 | 86.89 |
| recovery_settle_ms | 1 | 30.15 | 30.15 |
| recovery_lna_first_ms | 1 | 52.74 | 52.74 |
| lna_recovery_pr_ms | 1 | 206.9 | 206.9 |
| lna_recovery_settle_ms | 1 | 124.1 | 124.1 |
| lna_recovery_lna_first_ms | 1 | 134.3 | 134.3 |
| offset_shift_pr_mv | 1 | -159.2 | -159.2 |
| offset_shift_settle_mv | 1 | 48.17 | 48.17 |
| offset_shift_lna_first_mv | 1 | -0.638 | -0.638 |
| end_drift_pr_mv | 1 | -0.1877 | -0.1877 |
| end_drift_settle_mv | 1 | -0.1703 | -0.1703 |
| end_drift_lna_first_mv | 1 | -0.1012 | -0.1012 |

Each sample's figures are:

| Sample | recovery_pr_ms | recovery_settle_ms | recovery_lna_first_ms | lna_recovery_pr_ms | lna_recovery_settle_ms | lna_recovery_lna_first_ms | offset_shift_pr_mv | offset_shift_settle_mv | offset_shift_lna_first_mv | end_drift_pr_mv | end_drift_settle_mv | end_drift_lna_first_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| 2 | 86.89 | 30.15 | 52.74 | 206.9 | 124.1 | 134.3 | -159.2 | 48.17 | -0.638 | -0.1877 | -0.1703 | -0.1012 |
| 3 | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |

Samples without every figure, with the last line of their log:

- sample 1: `no simulations run!`
- sample 3: `no simulations run!`

