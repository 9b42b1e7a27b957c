# Crossings

Made by `make crossings`, which runs `signoff sim` on each bench at every corner of
its configuration. The LNA core is extracted and the other blocks are schematic.

## ac

The figures at each corner are:

| Figure | tt | sf_1v20_27c | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -27.57 | -5.144 | no value | no value | no value | no value | no value | no value | no value | no value |
| gain_db | 40.14 | 40.12 | no value | no value | no value | no value | no value | no value | no value | no value |

Corners without figures, as signoff reported them, with the state that the run
printed before it stopped:

- slow_cold: `ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/slow_cold/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -53.2327, op_out_offset_mv = -1.44654, op_margin_mv = 112.061, last line `ngspice-45 done`
- fast_hot: `ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/fast_hot/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -141.486, op_out_offset_mv = -4.00023, op_margin_mv = 120.492, last line `ngspice-45 done`
- ff_1v08_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/ff_1v08_70c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -0.726614, op_out_offset_mv = -35.5661, op_margin_mv = 174.568, last line `ngspice-45 done`
- ss_1v32_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/ss_1v32_0c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -53.5952, op_out_offset_mv = -2.86324, op_margin_mv = 208.747, last line `ngspice-45 done`
- tt_1v20_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/tt_1v20_70c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -1.96309, op_out_offset_mv = -34.5136, op_margin_mv = 186.143, last line `ngspice-45 done`
- fs_1v20_27c: `ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/signoff/crossings.sim.ac/spec/ac/fs_1v20_27c/run.log`; last line `no simulations run!`
- ss_bcs_1v08_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/ss_bcs_1v08_0c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -55.4656, op_out_offset_mv = -1.20291, op_margin_mv = 105.156, last line `ngspice-45 done`
- ff_wcs_1v32_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/ff_wcs_1v32_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -144.479, op_out_offset_mv = -4.45212, op_margin_mv = 111.417, last line `ngspice-45 done`

Signoff's verdicts:

```
row gain, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.ac/spec/ac/slow_cold/run.log
```

## band

The figures at each corner are:

| Figure | tt | sf_1v20_27c | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -27.6 | -5.147 | no value | no value | no value | no value | no value | no value | no value | no value |
| f_low_hz | 112.1 | 125.4 | no value | no value | no value | no value | no value | no value | no value | no value |
| f_high_hz | 1.401e+04 | 1.432e+04 | no value | no value | no value | no value | no value | no value | no value | no value |

Corners without figures, as signoff reported them, with the state that the run
printed before it stopped:

- slow_cold: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/slow_cold/run.log`; op_code = 3, op_settle = 0, op_gate_offset_mv = -53.2343, op_out_offset_mv = -1.44499, op_margin_mv = 112.054, last line `ngspice-45 done`
- fast_hot: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/fast_hot/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -141.488, op_out_offset_mv = -4.00024, op_margin_mv = 120.491, last line `ngspice-45 done`
- ff_1v08_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/ff_1v08_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -116.626, op_out_offset_mv = -2.71328, op_margin_mv = 115.362, last line `ngspice-45 done`
- ss_1v32_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/ss_1v32_0c/run.log`; op_code = 3, op_settle = 0, op_gate_offset_mv = -53.6177, op_out_offset_mv = -2.86023, op_margin_mv = 208.716, last line `ngspice-45 done`
- tt_1v20_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/tt_1v20_70c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -2.05577, op_out_offset_mv = -29.4713, op_margin_mv = 181.509, last line `ngspice-45 done`
- fs_1v20_27c: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/fs_1v20_27c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -1.70307, op_out_offset_mv = -30.571, op_margin_mv = 209.1, last line `ngspice-45 done`
- ss_bcs_1v08_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/ss_bcs_1v08_0c/run.log`; op_code = 3, op_settle = 0, op_gate_offset_mv = -55.474, op_out_offset_mv = -1.20165, op_margin_mv = 105.144, last line `ngspice-45 done`
- ff_wcs_1v32_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/ff_wcs_1v32_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -144.498, op_out_offset_mv = -4.4524, op_margin_mv = 111.416, last line `ngspice-45 done`

Signoff's verdicts:

```
row low_corner, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/slow_cold/run.log
row high_corner, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.band/spec/band/slow_cold/run.log
```

## noise

The figures at each corner are:

| Figure | tt | sf_1v20_27c | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -27.58 | -5.122 | no value | no value | no value | no value | no value | no value | no value | no value |
| vn_in_uvrms | 4.065 | 4.29 | no value | no value | no value | no value | no value | no value | no value | no value |
| vn_pins_uvrms | 3.888 | 4.079 | no value | no value | no value | no value | no value | no value | no value | no value |

Corners without figures, as signoff reported them, with the state that the run
printed before it stopped:

- slow_cold: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/slow_cold/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -53.2736, op_out_offset_mv = -1.44688, op_margin_mv = 112.033, last line `ngspice-45 done`
- fast_hot: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/fast_hot/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -141.012, op_out_offset_mv = -3.99859, op_margin_mv = 120.506, last line `ngspice-45 done`
- ff_1v08_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/ff_1v08_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -116.081, op_out_offset_mv = -2.71291, op_margin_mv = 115.371, last line `ngspice-45 done`
- ss_1v32_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/ss_1v32_0c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -53.6322, op_out_offset_mv = -2.86321, op_margin_mv = 208.721, last line `ngspice-45 done`
- tt_1v20_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/tt_1v20_70c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -1.92597, op_out_offset_mv = -43.9463, op_margin_mv = 194.894, last line `ngspice-45 done`
- fs_1v20_27c: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/fs_1v20_27c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -0.855192, op_out_offset_mv = -36.2458, op_margin_mv = 213.957, last line `ngspice-45 done`
- ss_bcs_1v08_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/ss_bcs_1v08_0c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -55.4787, op_out_offset_mv = -1.20333, op_margin_mv = 105.151, last line `ngspice-45 done`
- ff_wcs_1v32_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/ff_wcs_1v32_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -144.009, op_out_offset_mv = -4.45011, op_margin_mv = 111.434, last line `ngspice-45 done`

Signoff's verdicts:

```
row noise, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.noise/spec/noise/slow_cold/run.log
row nef, missed on the schematic: 5.683 (at most 3) at tt
```

## thd

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| thd_pct | 0.2972 | 0.2775 | 0.3545 | 0.253 | 0.3882 | 0.2136 | 0.315 | 0.2853 | 0.29 | 0.2854 |

Signoff's verdicts:

```
row thd, met on the schematic: 0.3882 % (at most 1) at ss_1v32_0c; 10 values from 0.2136 to 0.3882
```

## lna_loops

The figures at each corner are:

| Figure | tt | sf_1v20_27c | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -27.45 | -5.064 | no value | no value | no value | no value | no value | no value | no value | no value |
| dm_pm_deg | 92.51 | 92.65 | no value | no value | no value | no value | no value | no value | no value | no value |
| cm_out_pm_deg | 92.65 | 101.3 | no value | no value | no value | no value | no value | no value | no value | no value |
| cm_in_pm_deg | 113.1 | 112.2 | no value | no value | no value | no value | no value | no value | no value | no value |

Corners without figures, as signoff reported them, with the state that the run
printed before it stopped:

- slow_cold: `ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/slow_cold/run.log`; op_code = 3, op_settle = 0, op_gate_offset_mv = -53.2151, op_out_offset_mv = -1.4452, op_margin_mv = 112.076, last line `ngspice-45 done`
- fast_hot: `ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/fast_hot/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -141.01, op_out_offset_mv = -3.99859, op_margin_mv = 120.509, last line `ngspice-45 done`
- ff_1v08_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/ff_1v08_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -116.08, op_out_offset_mv = -2.71291, op_margin_mv = 115.371, last line `ngspice-45 done`
- ss_1v32_0c: `ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000100001, timestep = 6.25e-18: trouble with node "xel_p.mid", tran simulation(s) aborted; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/ss_1v32_0c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -1.97123, op_out_offset_mv = -121.996, op_margin_mv = 243.247, last line `ngspice-45 done`
- tt_1v20_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/tt_1v20_70c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -1.75796, op_out_offset_mv = -61.3915, op_margin_mv = 203.214, last line `ngspice-45 done`
- fs_1v20_27c: `ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/fs_1v20_27c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -0.857215, op_out_offset_mv = -36.1109, op_margin_mv = 213.842, last line `ngspice-45 done`
- ss_bcs_1v08_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/ss_bcs_1v08_0c/run.log`; op_code = 3, op_settle = 0, op_gate_offset_mv = -55.3936, op_out_offset_mv = -1.20182, op_margin_mv = 105.217, last line `ngspice-45 done`
- ff_wcs_1v32_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/ff_wcs_1v32_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -144.009, op_out_offset_mv = -4.45011, op_margin_mv = 111.436, last line `ngspice-45 done`

Signoff's verdicts:

```
row pm_lna_dm, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/slow_cold/run.log
row pm_lna_cm_out, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/slow_cold/run.log
row pm_lna_cm_in, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.lna_loops/spec/lna_loops/slow_cold/run.log
```

## pga_loops

The figures at each corner are:

| Figure | tt | sf_1v20_27c | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | -27.59 | -5.147 | no value | no value | no value | no value | no value | no value | no value | no value |
| dm_pm_deg | 74.76 | 74.66 | no value | no value | no value | no value | no value | no value | no value | no value |
| cm_pm_deg | 97.64 | 97.67 | no value | no value | no value | no value | no value | no value | no value | no value |

Corners without figures, as signoff reported them, with the state that the run
printed before it stopped:

- slow_cold: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/slow_cold/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -53.2533, op_out_offset_mv = -1.44684, op_margin_mv = 112.05, last line `ngspice-45 done`
- fast_hot: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/fast_hot/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -141.013, op_out_offset_mv = -3.99859, op_margin_mv = 120.505, last line `ngspice-45 done`
- ff_1v08_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/ff_1v08_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -116.081, op_out_offset_mv = -2.71291, op_margin_mv = 115.37, last line `ngspice-45 done`
- ss_1v32_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/ss_1v32_0c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -53.6152, op_out_offset_mv = -2.8632, op_margin_mv = 208.736, last line `ngspice-45 done`
- tt_1v20_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/tt_1v20_70c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -2.06466, op_out_offset_mv = -34.2401, op_margin_mv = 186.475, last line `ngspice-45 done`
- fs_1v20_27c: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/fs_1v20_27c/run.log`; op_code = 0, op_settle = 1, op_gate_offset_mv = -0.854318, op_out_offset_mv = -36.2492, op_margin_mv = 213.959, last line `ngspice-45 done`
- ss_bcs_1v08_0c: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/ss_bcs_1v08_0c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -55.4704, op_out_offset_mv = -1.20331, op_margin_mv = 105.158, last line `ngspice-45 done`
- ff_wcs_1v32_70c: `ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/ff_wcs_1v32_70c/run.log`; op_code = 0, op_settle = 0, op_gate_offset_mv = -144.01, op_out_offset_mv = -4.45011, op_margin_mv = 111.434, last line `ngspice-45 done`

Signoff's verdicts:

```
row pm_pga_dm, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/slow_cold/run.log
row pm_pga_cm, not measured: 8 of 10 runs gave no value: at slow_cold, ngspice: exit code 1; see build/signoff/crossings.sim.pga_loops/spec/pga_loops/slow_cold/run.log
```

## function

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| gain_error_db | 0.197 | 0.234 | 0.094 | 0.1 | 0.249 | 0.14 | 0.186 | 0.204 | 0.227 | 0.138 |

Signoff's verdicts:

```
row function_typical, met on the schematic: 0.197 dB (at most 1) at tt
row function, met on the schematic: 0.249 dB (at most 1) at ss_1v32_0c; 10 values from 0.094 to 0.249
```

## startup

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot | ff_1v08_70c | ss_1v32_0c | tt_1v20_70c | sf_1v20_27c | fs_1v20_27c | ss_bcs_1v08_0c | ff_wcs_1v32_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| op_gate_offset_mv | no value | no value | no value | no value | no value | no value | no value | no value | no value | no value |
| por_fast_us | 1531 | 1998 | 966.1 | 1087 | 1857 | 1304 | 1605 | 1450 | 1347 | 1394 |
| offset_fast_mv | -1.429 | -2.544 | -9.917 | -7.829 | -4.406 | -5.216 | -0.6728 | -2.704 | -4.789 | -8.028 |

Signoff's verdicts:

```
row startup, met on the schematic: 5.86227 uA (at least 3.5) at slow_cold; 10 values from 5.8623 to 11.418
```

