## 1 Bench

benches/startup_settled.sp holds the three copies of the startup bench (10 us and 1 ms supply
ramps with a reset pulse, and a 10 us ramp with rst_n on the supply) and runs them on until the
input-gate loop has settled. That loop integrates, with its unity gain at 0.31 Hz (slow_cold),
1.3 Hz (tt) and 5.5 Hz (fast_hot), so the run lasts 1.5, 0.5 and 0.15 s. The options of the
startup bench are kept (gear integration, 1e15 Ohm from every node to ground, 0.1 fA current
tolerance). A breakpoint every 0.4 us up to 4.5 ms holds the step at or below 0.22 us over the
ramps and the end of the power-on hold, where the startup bench holds it to 0.25 us, and the
settling after that runs with steps of up to 50 us.

## 2 Figures

The figures of each copy (fast, slow, noreset) are listed below.

| Figure | Meaning |
|---|---|
| hunt_count | rising edges of the stack start-up's rescue node through half the copy's supply |
| hunt_on_us | time for which the start-up was on, in all |
| hunt_end_us | last time the start-up let go, from the start of the ramp |
| offset_mv, drift_mv, tail_ua | gate common mode against VG_REF at 4.5 ms, its change over the millisecond before, and the tail current, as the startup bench judges them |
| settled_mv | gate common mode against VG_REF over the last tenth of the run |
| settled_drift_mv_s | its change from the tenth before, per second |
| settled_tail_ua, settled_margin_mv | tail current and least drain-source voltage of the input quad and tails over the last tenth |
