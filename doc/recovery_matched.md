# Overload recovery without mismatch

## 1 Bench

Each copy of the front end in the recovery benches draws its own mismatch, so in a mismatch sample
copies b and c differ in more than their release order. This record runs benches/recovery_18db.sp
once without mismatch, where the three copies are alike, and the difference between copy b (LNA
and PGA released together) and copy c (PGA released 200 us after the LNA) is the effect of the
release order alone. The figures are those of the overload recovery record. The run is made at tt only.

Made by `make recovery`, which runs `signoff sim` on each bench at every corner of
its configuration. The LNA core is extracted and the other blocks are schematic.

## recovery_18db

The figures at each corner are:

| Figure | tt |
|---|---|
| recovery_pr_ms | 66.61 |
| recovery_settle_ms | 44.62 |
| recovery_lna_first_ms | 43.86 |
| lna_recovery_pr_ms | 151.6 |
| lna_recovery_settle_ms | 144.9 |
| lna_recovery_lna_first_ms | 145.2 |
| offset_shift_pr_mv | 0.05767 |
| offset_shift_settle_mv | 0.1157 |
| offset_shift_lna_first_mv | -0.1446 |
| end_drift_pr_mv | 0.02252 |
| end_drift_settle_mv | 0.09177 |
| end_drift_lna_first_mv | -0.1265 |

No row of the configuration judges these figures.

