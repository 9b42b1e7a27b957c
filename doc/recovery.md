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
| recovery_pr_ms | 3 | 39.36 | 51.15 |
| recovery_settle_ms | 3 | 5.678 | 6.061 |
| recovery_lna_first_ms | 3 | 2.926 | 8.622 |
| lna_recovery_pr_ms | 3 | 80.98 | 96.8 |
| lna_recovery_settle_ms | 3 | 57.51 | 86.53 |
| lna_recovery_lna_first_ms | 3 | 58.3 | 93.71 |
| offset_shift_pr_mv | 3 | -20.1 | -3.141 |
| offset_shift_settle_mv | 3 | -4.897 | 4.117 |
| offset_shift_lna_first_mv | 3 | -6.707 | 0.2022 |
| end_drift_pr_mv | 3 | -0.005004 | 0.01188 |
| end_drift_settle_mv | 3 | -0.04132 | 0.01503 |
| end_drift_lna_first_mv | 3 | -0.0206 | 0.008078 |

Each sample's figures are:

| Sample | recovery_pr_ms | recovery_settle_ms | recovery_lna_first_ms | lna_recovery_pr_ms | lna_recovery_settle_ms | lna_recovery_lna_first_ms | offset_shift_pr_mv | offset_shift_settle_mv | offset_shift_lna_first_mv | end_drift_pr_mv | end_drift_settle_mv | end_drift_lna_first_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 46.12 | 6.061 | 8.622 | 85.75 | 86.53 | 93.71 | -10.29 | 4.117 | -6.707 | 0.004122 | 0.003445 | 0.0018 |
| 2 | 51.15 | 5.786 | 6.609 | 96.8 | 57.51 | 70.28 | -20.1 | 1.704 | -3.191 | 0.01188 | -0.04132 | -0.0206 |
| 3 | 39.36 | 5.678 | 2.926 | 80.98 | 84.58 | 58.3 | -3.141 | -4.897 | 0.2022 | -0.005004 | 0.01503 | 0.008078 |

## tt, 18 dB

3 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| recovery_pr_ms | 3 | 55.29 | 86.55 |
| recovery_settle_ms | 3 | 30.4 | 55.99 |
| recovery_lna_first_ms | 3 | 24.99 | 71.89 |
| lna_recovery_pr_ms | 3 | 152.2 | 208.2 |
| lna_recovery_settle_ms | 3 | 122.8 | 170.6 |
| lna_recovery_lna_first_ms | 3 | 123.2 | 171.2 |
| offset_shift_pr_mv | 3 | -158.9 | -51.55 |
| offset_shift_settle_mv | 3 | -48.73 | 48.58 |
| offset_shift_lna_first_mv | 3 | -64.38 | 8.413 |
| end_drift_pr_mv | 3 | -0.1456 | -0.01656 |
| end_drift_settle_mv | 3 | -0.07371 | 0.09374 |
| end_drift_lna_first_mv | 3 | -0.2476 | 0.006751 |

Each sample's figures are:

| Sample | recovery_pr_ms | recovery_settle_ms | recovery_lna_first_ms | lna_recovery_pr_ms | lna_recovery_settle_ms | lna_recovery_lna_first_ms | offset_shift_pr_mv | offset_shift_settle_mv | offset_shift_lna_first_mv | end_drift_pr_mv | end_drift_settle_mv | end_drift_lna_first_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 62.93 | 43.92 | 71.89 | 174.2 | 170.6 | 171.2 | -151.8 | 39.01 | -64.38 | -0.01656 | -0.07371 | -0.2476 |
| 2 | 86.55 | 30.4 | 51.98 | 208.2 | 122.8 | 136.3 | -158.9 | 48.58 | -0.5483 | -0.07076 | -0.04506 | 0.006751 |
| 3 | 55.29 | 55.99 | 24.99 | 152.2 | 164.9 | 123.2 | -51.55 | -48.73 | 8.413 | -0.1456 | 0.09374 | -0.05163 |

