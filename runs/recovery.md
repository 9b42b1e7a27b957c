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
