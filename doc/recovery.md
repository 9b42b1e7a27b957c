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

Every copy starts from the operating point with rst_n and the gain pins low, is released from
reset at 0.1 ms and loads its code at 0.2 ms. At 1.9 ms, 0.1 ms before the step, each copy must
hold that code with settle released, its LNA gates and outputs within 50 mV of VG_REF, and at least
100 mV of drain-source voltage on the LNA input devices and tails. Otherwise the run stops without
a figure. The levels of each copy are printed on a line of text (xfe_a state, xfe_b state and
xfe_c state in the run log), not as figures.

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

## tt, 0 dB

3 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| recovery_pr_ms | 3 | 41.45 | 44.79 |
| recovery_settle_ms | 3 | 4.533 | 7.351 |
| recovery_lna_first_ms | 3 | 0.3146 | 8.284 |
| lna_recovery_pr_ms | 3 | 71.03 | 83.14 |
| lna_recovery_settle_ms | 3 | 72.23 | 83.44 |
| lna_recovery_lna_first_ms | 3 | 71.9 | 88.9 |
| offset_shift_pr_mv | 3 | -10.05 | -1.812 |
| offset_shift_settle_mv | 3 | -6.225 | 3.339 |
| offset_shift_lna_first_mv | 3 | -17.68 | 6.992 |
| end_drift_pr_mv | 3 | -0.03236 | 0.003218 |
| end_drift_settle_mv | 3 | -0.01042 | -0.002462 |
| end_drift_lna_first_mv | 3 | -0.006117 | 0.01092 |

Each sample's figures are:

| Sample | recovery_pr_ms | recovery_settle_ms | recovery_lna_first_ms | lna_recovery_pr_ms | lna_recovery_settle_ms | lna_recovery_lna_first_ms | offset_shift_pr_mv | offset_shift_settle_mv | offset_shift_lna_first_mv | end_drift_pr_mv | end_drift_settle_mv | end_drift_lna_first_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 44.79 | 4.533 | 8.284 | 83.14 | 76.05 | 78.28 | -1.812 | -6.225 | 6.992 | -0.03236 | -0.002462 | -0.006117 |
| 2 | 41.45 | 7.351 | 0.3146 | 72.8 | 83.44 | 71.9 | -7.003 | 3.339 | -7.055 | -0.003537 | -0.01042 | 0.01092 |
| 3 | 42.77 | 6.833 | 5.21 | 71.03 | 72.23 | 88.9 | -10.05 | -5.243 | -17.68 | 0.003218 | -0.002932 | -0.00545 |

## tt, 18 dB

3 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| recovery_pr_ms | 3 | 63.58 | 79.63 |
| recovery_settle_ms | 3 | 44 | 53.83 |
| recovery_lna_first_ms | 3 | 35.17 | 67.35 |
| lna_recovery_pr_ms | 3 | 127.6 | 161.9 |
| lna_recovery_settle_ms | 3 | 147.5 | 164 |
| lna_recovery_lna_first_ms | 3 | 150.3 | 164.2 |
| offset_shift_pr_mv | 3 | -120.4 | -21.5 |
| offset_shift_settle_mv | 3 | -63.15 | 72.22 |
| offset_shift_lna_first_mv | 3 | -207.3 | 38.44 |
| end_drift_pr_mv | 3 | -0.1663 | -0.003725 |
| end_drift_settle_mv | 3 | -0.1369 | 0.1713 |
| end_drift_lna_first_mv | 3 | -0.1026 | 0.2555 |

Each sample's figures are:

| Sample | recovery_pr_ms | recovery_settle_ms | recovery_lna_first_ms | lna_recovery_pr_ms | lna_recovery_settle_ms | lna_recovery_lna_first_ms | offset_shift_pr_mv | offset_shift_settle_mv | offset_shift_lna_first_mv | end_drift_pr_mv | end_drift_settle_mv | end_drift_lna_first_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 63.58 | 44 | 62.41 | 161.9 | 148.5 | 151.1 | -21.5 | -63.15 | 38.44 | -0.03094 | -0.1369 | 0.2555 |
| 2 | 79.63 | 45.36 | 35.17 | 149.8 | 164 | 150.3 | -120.4 | 72.22 | -53.1 | -0.1663 | -0.01382 | -0.1026 |
| 3 | 65.32 | 53.83 | 67.35 | 127.6 | 147.5 | 164.2 | -85.55 | -44.64 | -207.3 | -0.003725 | 0.1713 | 0.1275 |

