# Plain decks

## 1 Decks

The plain decks run the front end as a user's deck would: the kit's models, the configuration's
options (reltol=1e-4, itl1=1000, rshunt=1e15) and nothing else. They carry no nodesets, no .ic,
no step limit and no integration options, and solve their first operating point directly.

| Deck | Stimulus | Analysis |
|---|---|---|
| benches/plain_powerup.sp | 10 us supply ramp, rst_n on the supply, settle low, 0.5 mVpp at 1 kHz from 2.5 ms | `tran 2u 4m` from the operating point at zero supply |
| benches/plain_reset.sp | rst_n low at time zero and released at 0.5 ms, code 2 loaded at 1 ms | `tran 2u 4m` from the operating point with rst_n low |

Both electrodes are the benches' model, 50 mV apart, and each PGA output carries 2 pF.

## 2 Figures

The figures of the power-up deck are listed below.

| Figure | Meaning |
|---|---|
| hold_end_us | end of the power-on hold (rst_i rising through 0.5 V) |
| release_delay_us, release_ramp_us | settle line at half the supply after the hold ends, and its fall from 90 to 10 % |
| lna_cm_mv, gate_cm_mv | LNA output and gate common mode against VG_REF, 3.8 to 4 ms |
| out_cm_mv | PGA output common mode against VCM, 3.8 to 4 ms |
| stack_margin_mv | least drain-source voltage of the input quad and both tails, 3.8 to 4 ms |
| chain_gain_db | gain of the tone from the pins to the outputs, 3 to 4 ms |
| chain_runs | 1 when the LNA outputs and gates lie within 50 mV of VG_REF and the stack keeps 100 mV |

The reset deck prints VG_REF and the gate common mode at its first point, the same levels at the
end of the run, the LNA output offset, the code counted on the thermometer lines and whether settle
was released. Its row holds the gate common mode within 50 mV of VG_REF in every one of 30
mismatch samples at tt, the samples of the CMRR row; `make plain` also runs the 30 samples at
slow_cold and fast_hot, and the power-up deck at all three corners.

Made by `make plain`, which runs `signoff sim` on each bench at every corner of
its configuration. The LNA's five leaves are extracted and the other blocks are schematic.

## plain_powerup

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| hold_end_us | 1535 | no value | no value |
| release_delay_us | 0.039 | no value | no value |
| release_ramp_us | 0.369 | no value | no value |
| lna_cm_mv | -2.861 | no value | no value |
| gate_cm_mv | -4.258 | no value | no value |
| out_cm_mv | -11.29 | no value | no value |
| stack_margin_mv | 213.3 | no value | no value |
| chain_gain_db | 40.24 | no value | no value |
| chain_runs | 1 | no value | no value |

Corners without figures, as signoff reported them, with the state that the run
printed before it stopped:

- slow_cold: `ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00200033, timestep = 2.5e-18: trouble with node "xel_p.mid", tran simulation(s) aborted; see build/signoff/plain.sim.plain_powerup/spec/plain_powerup/slow_cold/run.log`; last line `ngspice-45 done`
- fast_hot: `ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00100973, timestep = 2.5e-18: trouble with node "xel_p.mid", tran simulation(s) aborted; see build/signoff/plain.sim.plain_powerup/spec/plain_powerup/fast_hot/run.log`; last line `ngspice-45 done`

No row of the configuration judges these figures.

Made by `make plain`. The LNA's five leaves are extracted and the other blocks are schematic.

## tt, 30 samples

30 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| reset_vg_ref_v | 30 | 0.4214 | 0.4729 |
| reset_gate_mv | 30 | -0.001003 | -0.0004647 |
| vg_ref_v | 29 | 0.4172 | 0.4698 |
| gate_cm_mv | 29 | -3.483 | -0.1106 |
| lna_cm_mv | 29 | -7.066 | 2.743 |
| lna_offset_mv | 29 | -44.49 | 37.96 |
| out_cm_mv | 29 | -30.03 | 5.05 |
| code | 29 | 2 | 2 |
| settle_released | 29 | 1 | 1 |

Each sample's figures are:

| Sample | reset_vg_ref_v | reset_gate_mv | vg_ref_v | gate_cm_mv | lna_cm_mv | lna_offset_mv | out_cm_mv | code | settle_released |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.4402 | -0.0008356 | 0.4364 | -2.523 | -0.816 | 7.585 | -29.39 | 2 | 1 |
| 2 | 0.4438 | -0.0005984 | 0.441 | -1.976 | -7.063 | 14.23 | -17.96 | 2 | 1 |
| 3 | 0.4558 | -0.0008224 | no value | no value | no value | no value | no value | no value | no value |
| 4 | 0.4349 | -0.0006635 | 0.4321 | -2.478 | -4.761 | -33.51 | -1.597 | 2 | 1 |
| 5 | 0.4434 | -0.0005711 | 0.4403 | -1.463 | -2.767 | 0.8797 | -19.56 | 2 | 1 |
| 6 | 0.4501 | -0.0004647 | 0.4467 | -0.4015 | 2.743 | 14.93 | -8.794 | 2 | 1 |
| 7 | 0.4214 | -0.0005355 | 0.4172 | -0.415 | -3.838 | -6.915 | -21.8 | 2 | 1 |
| 8 | 0.4571 | -0.0007345 | 0.4542 | -2.441 | -3.428 | -25.06 | -22.91 | 2 | 1 |
| 9 | 0.4509 | -0.0006804 | 0.4477 | -1.945 | -1.614 | 0.1221 | -29 | 2 | 1 |
| 10 | 0.4497 | -0.0006896 | 0.4464 | -1.786 | -2.675 | 15.33 | -17.7 | 2 | 1 |
| 11 | 0.4353 | -0.0005764 | 0.4315 | -0.8921 | -5.305 | -24.6 | -1.505 | 2 | 1 |
| 12 | 0.4402 | -0.0007614 | 0.4371 | -2.699 | -6.156 | -44.49 | -5.999 | 2 | 1 |
| 13 | 0.4451 | -0.0004951 | 0.4418 | -0.7074 | -3.604 | -4.122 | -19.56 | 2 | 1 |
| 14 | 0.4491 | -0.0006796 | 0.4453 | -1.535 | -4.073 | 18.86 | -15.68 | 2 | 1 |
| 15 | 0.4528 | -0.0005961 | 0.4493 | -1.28 | -5.395 | 21.94 | 0.7301 | 2 | 1 |
| 16 | 0.4729 | -0.001003 | 0.4698 | -3.483 | -4.338 | 3.784 | -9.893 | 2 | 1 |
| 17 | 0.4294 | -0.0005641 | 0.4253 | -0.679 | -5.311 | 34.93 | -4.925 | 2 | 1 |
| 18 | 0.4567 | -0.0007095 | 0.454 | -2.664 | -0.5917 | -1.725 | -20.62 | 2 | 1 |
| 19 | 0.4561 | -0.0007032 | 0.4532 | -2.321 | -3.636 | 14.9 | -15.68 | 2 | 1 |
| 20 | 0.4492 | -0.0007003 | 0.4468 | -2.987 | -2.368 | 33.84 | -9.68 | 2 | 1 |
| 21 | 0.4619 | -0.0005657 | 0.4575 | -0.1106 | -6.217 | 32.6 | 5.05 | 2 | 1 |
| 22 | 0.4331 | -0.0004973 | 0.4302 | -1.455 | -2.448 | -4.963 | -24.16 | 2 | 1 |
| 23 | 0.4495 | -0.0008098 | 0.4457 | -2.532 | -2.762 | 37.96 | -10.76 | 2 | 1 |
| 24 | 0.45 | -0.0007246 | 0.4466 | -2.145 | -4.027 | 3.59 | -15.48 | 2 | 1 |
| 25 | 0.4436 | -0.0006814 | 0.4397 | -1.335 | -4.492 | -6.857 | -8.856 | 2 | 1 |
| 26 | 0.45 | -0.0006997 | 0.4472 | -2.374 | -4.349 | 14.97 | -21.2 | 2 | 1 |
| 27 | 0.4379 | -0.0006234 | 0.4339 | -1.229 | -7.066 | -36.07 | -30.03 | 2 | 1 |
| 28 | 0.4473 | -0.0004787 | 0.4439 | -0.5051 | -5.24 | -2.065 | -17.02 | 2 | 1 |
| 29 | 0.4354 | -0.0006338 | 0.4311 | -0.6345 | -4.229 | -4.786 | -15.92 | 2 | 1 |
| 30 | 0.4593 | -0.0005345 | 0.4564 | -1.257 | -3.678 | 1.567 | -20.58 | 2 | 1 |

Samples without every figure, with the last line of their log:

- sample 3: `ngspice-45 done`

## slow_cold, 30 samples

30 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| reset_vg_ref_v | 30 | 0.2217 | 0.4239 |
| reset_gate_mv | 30 | -6.87 | -0.001347 |
| vg_ref_v | 27 | 0.367 | 0.4213 |
| gate_cm_mv | 27 | -6.955 | -2.664 |
| lna_cm_mv | 27 | -5.873 | 4.189 |
| lna_offset_mv | 27 | -46.3 | 44.2 |
| out_cm_mv | 27 | -22.02 | 16.84 |
| code | 27 | 2 | 2 |
| settle_released | 27 | 1 | 1 |

Each sample's figures are:

| Sample | reset_vg_ref_v | reset_gate_mv | vg_ref_v | gate_cm_mv | lna_cm_mv | lna_offset_mv | out_cm_mv | code | settle_released |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.389 | -0.002159 | 0.3857 | -5.498 | 0.7832 | 9.722 | -19.67 | 2 | 1 |
| 2 | 0.3916 | -0.001613 | 0.3893 | -4.538 | -5.873 | 14.96 | -7.586 | 2 | 1 |
| 3 | 0.4053 | -0.002217 | 0.4022 | -5.603 | -2.068 | 21.82 | 1.093 | 2 | 1 |
| 4 | 0.3805 | -0.001733 | 0.3782 | -5.432 | -3.485 | -41.86 | 9.704 | 2 | 1 |
| 5 | 0.3914 | -0.001546 | 0.3889 | -4.15 | -1.4 | 2.356 | -9.299 | 2 | 1 |
| 6 | 0.3988 | -0.001385 | 0.396 | -3.126 | 4.189 | 17.28 | 1.64 | 2 | 1 |
| 7 | 0.3707 | -0.001442 | 0.367 | -3.101 | -2.663 | -10.18 | -11.7 | 2 | 1 |
| 8 | 0.4062 | -0.002024 | 0.4039 | -5.364 | -2.122 | -31 | -12.85 | 2 | 1 |
| 9 | 0.4012 | -0.001848 | 0.3985 | -4.79 | -0.133 | 1.307 | -18.59 | 2 | 1 |
| 10 | 0.3991 | -0.001886 | 0.3963 | -4.495 | -0.99 | 19.5 | -7.903 | 2 | 1 |
| 11 | 0.3825 | -0.001552 | 0.3794 | -3.554 | -3.726 | -28.8 | 9.083 | 2 | 1 |
| 12 | 0.389 | -0.001996 | no value | no value | no value | no value | no value | no value | no value |
| 13 | 0.3928 | -0.00141 | 0.39 | -3.252 | -2.447 | -6.949 | -9.313 | 2 | 1 |
| 14 | 0.3972 | -0.001813 | 0.3941 | -4.28 | -2.748 | 26.77 | -5.04 | 2 | 1 |
| 15 | 0.4034 | -0.001655 | 0.4004 | -4.021 | -4.107 | 25.74 | 11.24 | 2 | 1 |
| 16 | 0.4239 | -0.002838 | 0.4213 | -6.955 | -3.259 | 0.7358 | 0.4666 | 2 | 1 |
| 17 | 0.3773 | -0.001522 | 0.3737 | -3.611 | -3.908 | 40.22 | 5.547 | 2 | 1 |
| 18 | 0.4052 | -0.001935 | 0.403 | -5.599 | 0.8141 | 2.878 | -10.51 | 2 | 1 |
| 19 | 0.4051 | -0.001931 | 0.4028 | -5.089 | -2.268 | 17.58 | -4.891 | 2 | 1 |
| 20 | 0.2217 | -6.87 | no value | no value | no value | no value | no value | no value | no value |
| 21 | 0.412 | -0.001588 | 0.4083 | -2.664 | -4.92 | 39.44 | 16.84 | 2 | 1 |
| 22 | 0.3807 | -0.001353 | 0.3784 | -4.028 | -1.012 | -4.992 | -13.88 | 2 | 1 |
| 23 | 0.3976 | -0.002066 | 0.3943 | -5.737 | -0.843 | 44.2 | -1.693 | 2 | 1 |
| 24 | 0.3978 | -0.001915 | 0.3949 | -5.284 | -2.755 | 1.365 | -5.2 | 2 | 1 |
| 25 | 0.3935 | -0.001868 | 0.3902 | -4.208 | -3.169 | -4.241 | 2.179 | 2 | 1 |
| 26 | 0.3988 | -0.00195 | 0.3965 | -5.32 | -2.925 | 20.27 | -10.77 | 2 | 1 |
| 27 | 0.3847 | -0.001626 | 0.3814 | -3.959 | -5.643 | -46.3 | -22.02 | 2 | 1 |
| 28 | 0.396 | -0.001347 | 0.3932 | -2.758 | -3.609 | -5.015 | -6.901 | 2 | 1 |
| 29 | 0.3811 | -0.001704 | 0.3774 | -3.494 | -3.053 | -3.305 | -5.92 | 2 | 1 |
| 30 | 0.409 | -0.00154 | no value | no value | no value | no value | no value | no value | no value |

Samples without every figure, with the last line of their log:

- sample 12: `ngspice-45 done`
- sample 20: `ngspice-45 done`
- sample 30: `ngspice-45 done`

## fast_hot, 30 samples

30 samples. The spread of each figure is:

| Figure | Samples with a value | Least | Greatest |
|---|---|---|---|
| reset_vg_ref_v | 30 | 0.4746 | 0.5257 |
| reset_gate_mv | 30 | -0.0001171 | 0.0002683 |
| vg_ref_v | 30 | 0.4692 | 0.5214 |
| gate_cm_mv | 30 | -11.38 | -4.474 |
| lna_cm_mv | 30 | -8.322 | 1.427 |
| lna_offset_mv | 30 | -43.54 | 42.53 |
| out_cm_mv | 30 | -39.68 | -5.252 |
| code | 30 | 2 | 2 |
| settle_released | 30 | 1 | 1 |

Each sample's figures are:

| Sample | reset_vg_ref_v | reset_gate_mv | vg_ref_v | gate_cm_mv | lna_cm_mv | lna_offset_mv | out_cm_mv | code | settle_released |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.4938 | -0.0001171 | 0.4888 | -10.94 | -2.173 | 5.644 | -39.28 | 2 | 1 |
| 2 | 0.4982 | 9.626e-05 | 0.4943 | -9.33 | -8.148 | -2.921 | -28.46 | 2 | 1 |
| 3 | 0.5108 | -2.428e-05 | 0.506 | -8.616 | -4.777 | 10.22 | -18.92 | 2 | 1 |
| 4 | 0.4927 | 7.618e-05 | 0.489 | -8.338 | -5.919 | -26.96 | -11.73 | 2 | 1 |
| 5 | 0.5002 | 8.361e-05 | 0.496 | -7.932 | -4.15 | 10.94 | -29.64 | 2 | 1 |
| 6 | 0.5043 | 0.0002683 | 0.4998 | -4.474 | 1.427 | 7.938 | -18.8 | 2 | 1 |
| 7 | 0.4746 | 0.0001814 | 0.4692 | -6.478 | -5.165 | -26.83 | -32.1 | 2 | 1 |
| 8 | 0.5126 | -3.793e-05 | 0.5087 | -10.04 | -4.767 | -33.09 | -32.9 | 2 | 1 |
| 9 | 0.5048 | 4.782e-05 | 0.5004 | -8.424 | -2.959 | 0.2717 | -39.68 | 2 | 1 |
| 10 | 0.5043 | -4.448e-05 | 0.4998 | -9.288 | -4.247 | 23.9 | -27.87 | 2 | 1 |
| 11 | 0.4914 | 0.0001184 | 0.4865 | -7.28 | -6.662 | -14.7 | -11.16 | 2 | 1 |
| 12 | 0.4945 | 4.735e-05 | 0.4902 | -10.77 | -7.386 | -33.31 | -16.55 | 2 | 1 |
| 13 | 0.5003 | 0.0002646 | 0.4958 | -5.807 | -4.751 | -12.75 | -29.59 | 2 | 1 |
| 14 | 0.5028 | 1.899e-05 | 0.4978 | -9.93 | -5.449 | 24.13 | -25.99 | 2 | 1 |
| 15 | 0.5051 | 0.0001414 | 0.5005 | -7.125 | -6.527 | 13.53 | -8.901 | 2 | 1 |
| 16 | 0.5257 | -0.0001127 | 0.5214 | -9.664 | -5.494 | -5.506 | -19.86 | 2 | 1 |
| 17 | 0.4859 | 0.0001474 | 0.4806 | -6.421 | -6.463 | 29.27 | -14.76 | 2 | 1 |
| 18 | 0.5114 | 6.786e-05 | 0.5077 | -8.793 | -1.801 | 20.32 | -30.73 | 2 | 1 |
| 19 | 0.511 | 4.337e-05 | 0.5071 | -9.004 | -4.77 | 11.14 | -26.03 | 2 | 1 |
| 20 | 0.5024 | -1.559e-05 | 0.4989 | -11.38 | -3.642 | 37.67 | -19.21 | 2 | 1 |
| 21 | 0.5146 | 0.000101 | 0.5091 | -6.111 | -7.431 | 42.53 | -5.252 | 2 | 1 |
| 22 | 0.4897 | 0.000143 | 0.4859 | -8.072 | -3.585 | 13.03 | -34.85 | 2 | 1 |
| 23 | 0.5054 | -0.0001042 | 0.5004 | -11.1 | -4.362 | 29.56 | -19.77 | 2 | 1 |
| 24 | 0.506 | 6.129e-06 | 0.5014 | -8.244 | -5.256 | -11.34 | -25.77 | 2 | 1 |
| 25 | 0.4976 | 4.808e-05 | 0.4925 | -7.888 | -5.37 | 6.819 | -19.25 | 2 | 1 |
| 26 | 0.5054 | 5.056e-05 | 0.5016 | -8.366 | -5.638 | 21.22 | -31.38 | 2 | 1 |
| 27 | 0.495 | 0.0001313 | 0.4899 | -8.074 | -8.322 | -43.54 | -39.55 | 2 | 1 |
| 28 | 0.4996 | 0.0001657 | 0.4951 | -7.882 | -6.599 | -5.814 | -27.16 | 2 | 1 |
| 29 | 0.4932 | 7.812e-05 | 0.4876 | -6.59 | -5.988 | 18.82 | -25.93 | 2 | 1 |
| 30 | 0.5109 | 0.000151 | 0.5069 | -6.747 | -4.994 | 7.536 | -30.78 | 2 | 1 |

