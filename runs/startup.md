## 1 Bench

benches/startup_settled.sp ramps the three copies of the startup bench (10 us and 1 ms supply ramps
with a reset pulse, and a 10 us ramp with rst_n on the supply), taken from the same include, and
runs them on until the input-gate loop has settled. Up to 4.5 ms the transient is that of the
startup bench: gear integration, 1e15 Ohm from every node to ground, a truncation-error factor of 1
and steps of at most 0.25 us. Only the start differs, with a first step of 2.5 ns against 20 ns,
which moves the start-up's on-time in the first 2 us of a ramp by a few hundredths of a
microsecond. The figures at 4.5 ms agree with the startup bench's to five digits at tt. The run then pauses, the step limit is lifted to a fiftieth of the
run, and the settling goes on with steps set by the truncation error alone.

When the power-on hold charges the gates to VG_REF, each electrode pin is lifted by about 50 mV
through C1. The pins fall back through the electrode's 100 MOhm with a time constant of about
35 ms, faster than the gate loop can follow (unity gain at 0.20 Hz at slow_cold, 0.97 Hz at tt and
3.9 Hz at fast_hot). After the hold the gates therefore go down with the pins before the loop takes
them back, and the run lasts 6 s at slow_cold, 2 s at tt and 0.5 s at fast_hot.

The first version of the bench finished no corner (design note 44). Against it, the bench now
simulates the following differently:

- the truncation-error factor of 1 of the startup bench replaces a current tolerance of 0.1 fA;
- the step is held to 0.25 us up to 4.5 ms by the transient's own limit, where a pulse source with
  1 MOhm to ground set a breakpoint every 0.4 us;
- the runs last 6, 2 and 0.5 s instead of 1.5, 0.5 and 0.15 s, which ended at slow_cold and
  fast_hot before the gate common mode had settled;
- each copy prints its excursion and its least margin over the settling.

## 2 Figures

The figures of each copy (fast, slow, noreset) are listed below. The settling figures are taken
from 4.5 ms to the end of the run.

| Figure | Meaning |
|---|---|
| hunt_count | rising edges of the stack start-up's rescue node through half the copy's supply |
| hunt_on_us | time for which the start-up was on, in all |
| hunt_end_us | last time the start-up let go, from the start of the ramp |
| offset_mv, drift_mv, tail_ua | gate common mode against VG_REF at 4.5 ms, its change over the millisecond before, and the tail current, as the startup bench judges them |
| settled_mv | gate common mode against VG_REF over the last tenth of the run |
| settled_drift_mv_s | its change from the tenth before, per second |
| settled_tail_ua, settled_margin_mv | tail current and least drain-source voltage of the input quad and tails over the last tenth |
| excursion_mv | gate common mode against VG_REF farthest from zero during the settling |
| least_margin_mv | least drain-source voltage of the input quad and tails during the settling |
| settle_s | length of the run |

## 3 Runs

The bench ran at tt, slow_cold and fast_hot, three corners at a time and each on one core
(`signoff sim runs/startup.toml startup_settled -j 3` and the report command of `make
startup-settled`), in about 7, 35 and 6 minutes. Every copy printed every figure at every corner.
The gates settle 0.75 mV below VG_REF at tt, 0.22 mV above it at slow_cold and 11.5 mV below it at
fast_hot, with at most 0.18 mV/s of drift left (slow_cold, where the operating point is 0.65 mV
above). On the way they go 37, 61 and 50 mV below VG_REF, so at slow_cold the gate common mode
leaves the 50 mV window of the startup bench for a while after the hold. The input quad and tails
keep at least 209, 106 and 182 mV of drain-source voltage throughout.
