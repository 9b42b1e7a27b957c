# Crossings

Made by `make crossings`; the figures are signoff's, from the schematic.

## ac

No run of this bench gave a figure.

Signoff printed:

```
row gain, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/slow_cold/run.log
```

## band

No run of this bench gave a figure.

Signoff printed:

```
row low_corner, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/slow_cold/run.log
row high_corner, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/slow_cold/run.log
```

## noise

The figures of each row at each corner are:

| Row | tt |
|---|---|
| nef | 5.683 |

Signoff printed:

```
row noise, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/slow_cold/run.log
row nef, missed on the schematic: 5.683 (at most 3) at tt
```

## thd

The figures of each row at each corner are:

| Row | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| thd | 0.2972 | 0.2775 | 0.3545 | 0.253 | 0.3882 | 0.2136 | 0.315 | 0.2853 | 0.29 | 0.2854 |

Signoff printed:

```
row thd, met on the schematic: 0.3882 % (at most 1) at ss_1v32_0c; 10 values from 0.2136 to 0.3882
```

## lna_loops

No run of this bench gave a figure.

Signoff printed:

```
row pm_lna_dm, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/slow_cold/run.log
row pm_lna_cm_out, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/slow_cold/run.log
row pm_lna_cm_in, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/slow_cold/run.log
```

## pga_loops

No run of this bench gave a figure.

Signoff printed:

```
row pm_pga_dm, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/slow_cold/run.log
row pm_pga_cm, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/slow_cold/run.log
```

## function

The figures of each row at each corner are:

| Row | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | 0.197 | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| function | 0.197 | 0.234 | 0.094 | 0.1 | 0.249 | 0.14 | 0.186 | 0.204 | 0.227 | 0.138 |

Signoff printed:

```
row function_typical, met on the schematic: 0.197 dB (at most 1) at tt
row function, met on the schematic: 0.249 dB (at most 1) at ss_1v32_0c; 10 values from 0.094 to 0.249
```

## startup

No run of this bench gave a figure.

Signoff printed:

```
row startup, not measured: 2 of 10 runs gave no value: at slow_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00199712, timestep = 6.25e-19: trouble with node "xfe_f.rst_i", tran simulation(s) aborted and 1 more; see build/signoff/crossings.sim.startup/spec/startup/slow_cold/run.log
```

