# Model record

Every figure below comes from the Python model (model/frontend.py), written by `make model-records`. Its parameters come from the model bench (`signoff sim signoff/frontend.toml model`), which takes them from the operating point of the chain with the LNA core extracted, and measures the capacitors alone, at each corner.

## 1 Noise at every gain setting

The table gives the noise integrated over 300 Hz to 7.5 kHz and referred to the electrode source, in uVrms, with the model's gain at 1 kHz.

| corner | setting | gain (dB) | noise (uVrms) |
|---|---|---|---|
| tt | 0 dB | 38.89 | 3.53 |
| tt | 6 dB | 44.92 | 3.40 |
| tt | 12 dB | 50.94 | 3.36 |
| tt | 18 dB | 56.96 | 3.36 |
| slow_cold | 0 dB | 38.81 | 3.28 |
| slow_cold | 6 dB | 44.83 | 3.13 |
| slow_cold | 12 dB | 50.85 | 3.10 |
| slow_cold | 18 dB | 56.87 | 3.09 |
| fast_hot | 0 dB | 38.95 | 4.38 |
| fast_hot | 6 dB | 44.97 | 4.27 |
| fast_hot | 12 dB | 50.99 | 4.24 |
| fast_hot | 18 dB | 57.01 | 4.23 |

## 2 Poles

The table gives the pseudoresistor corners (4 UT / I_F with C2 or Cf) and the closed-loop upper corners (the loop's unity-gain frequency from gm and the Miller capacitor), in Hz. The PGA's feedback factor is the same at every setting, because the disabled units stay on the summing node.

| corner | LNA PR | PGA PR | LNA upper | PGA upper, 0 dB | PGA upper, 18 dB |
|---|---|---|---|---|---|
| tt | 36.4 | 88.6 | 21225 | 60806 | 60806 |
| slow_cold | 32.5 | 79.1 | 16477 | 42945 | 42945 |
| fast_hot | 41.7 | 102.1 | 27511 | 88697 | 88697 |

## 3 Noise density

The table gives the input-referred density at tt, 0 dB setting, in nV/sqrt(Hz), by group and in total.

| Hz | lna_input | lna_gate | lna_pr | lna_servo | pga_input | pga_gate | pga_pr | total |
|---|---|---|---|---|---|---|---|---|
| 300 | 93.7 | 59.0 | 24.6 | 54.2 | 21.3 | 3.5 | 36.5 | 132.7 |
| 500 | 72.9 | 35.4 | 14.8 | 32.5 | 17.1 | 2.1 | 21.8 | 92.8 |
| 1000 | 52.1 | 17.7 | 7.4 | 16.3 | 13.2 | 1.0 | 10.9 | 60.4 |
| 2000 | 37.7 | 8.8 | 3.7 | 8.1 | 10.8 | 0.5 | 5.5 | 41.5 |
| 5000 | 25.3 | 3.5 | 1.5 | 3.3 | 9.2 | 0.2 | 2.2 | 27.5 |
| 7500 | 21.6 | 2.4 | 1.0 | 2.2 | 9.0 | 0.1 | 1.5 | 23.7 |

## 4 CMRR against frequency

The LNA converts common mode into differential signal through the mismatch of C1, C2 and the pseudoresistors; the amplifier's own rejection is taken as complete. The table gives the CMRR at tt for one-sigma deviations of opposite sign on the two sides: C1 0.01 %, C2 0.06 % and PR resistance 5.9 %, each alone and together. The capacitor spread is the kit's 1 % over the square root of the area (about 1.5 fF/um2), the PR spread that of four devices whose Vsg moves with their own threshold and with their follower's and sink's.

| Hz | C1 | C2 | PR | all |
|---|---|---|---|---|
| 50 | 108.5 | 98.1 | 60.8 | 60.8 |
| 100 | 108.6 | 98.1 | 66.8 | 66.8 |
| 300 | 108.6 | 98.1 | 76.4 | 76.3 |
| 500 | 108.7 | 98.1 | 80.8 | 80.8 |
| 1000 | 108.7 | 98.1 | 86.8 | 86.7 |
| 2000 | 108.7 | 98.1 | 92.8 | 92.2 |
| 5000 | 108.7 | 98.1 | 100.8 | 97.9 |
| 7500 | 108.7 | 98.1 | 104.3 | 99.4 |

## 5 Pseudoresistor corner over mismatch

Each PR device conducts the replica's forward current at zero bias, so the LNA's PR is 4 UT / I_F. The table gives the LNA's PR corner with C2 over 2000 samples (seed 1) at each corner, with a Vsg spread of 3.78 mV a device.

| corner | I_F (pA) | nominal (Hz) | median (Hz) | +-3 sigma (Hz) |
|---|---|---|---|---|
| tt | 10.1 | 36.4 | 36.1 | 30.0 to 43.6 |
| slow_cold | 9.0 | 32.5 | 32.3 | 26.3 to 39.7 |
| fast_hot | 11.9 | 41.7 | 41.5 | 35.3 to 49.0 |

