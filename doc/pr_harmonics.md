# Pseudoresistor harmonic currents

## 1 Bench

Each feedback pseudoresistor conducts a bounded current, about I_F tanh(V/2UT) for each of its two
back-to-back pairs, so at large swings its current is no longer a linear function of the voltage
across it. The bench benches/pr_harmonics.sp places each pseudoresistor across its own feedback
capacitor, with the replica bias of the bias cell, and drives the output end with 125 mV peak at
1 kHz from a source of 10 kOhm while the input end is held at its amplifier's input level. It fits
the capacitor current and the harmonics of the pseudoresistor current over the last 5 ms of a
10 ms run.

The branches are listed below.

| Branch | Pseudoresistor | Capacitor | Held end | Driven end |
|---|---|---|---|---|
| lna | 10 GOhm, bias vb_prl | C2, 428 fF | VG_REF | LNA output |
| pga | 4 GOhm, bias vb_prg | Cf, 500 fF | VCM | PGA output |

## 2 Figures

Each harmonic (NAME_hK_pct) is the amplitude of the pseudoresistor current at K kHz as a
percentage of the capacitor current at 1 kHz (NAME_cap_pa), which is the current that sets the
closed-loop gain. NAME_hd_pct is the root sum of squares of harmonics 2 to 9 on the same scale.
NAME_h1_deg is the phase of the pseudoresistor's fundamental against the capacitor current, near
-90 degrees for a resistive branch.

In the amplifiers both halves of each pair of pseudoresistors see opposite swings, so the even
harmonics cancel in the differential output to the extent that the halves match, and the odd
harmonics (h3, h5) are the ones that reach the THD of the chain. 125 mV peak is the swing that
the specification's THD test (5 mVpp at 1 kHz, 0 dB setting) puts on each LNA output and each PGA
output, and so across each pseudoresistor, whose other end is a virtual ground. In the closed
loop a harmonic current K times the tone's frequency flows through the feedback capacitor, whose
impedance there is K times lower, so the output distortion at that harmonic is about hK_pct / K.

Made by `make harmonics`, which runs `signoff sim` on each bench at every corner of
its configuration. The bias cell and the pseudoresistors are schematic.

## pr_harmonics

The figures at each corner are:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vg_ref_v | 0.4452 | 0.3942 | 0.4989 |
| vcm_v | 0.6 | 0.54 | 0.66 |
| lna_cap_pa | 334.6 | 367.8 | 301.4 |
| lna_h1_deg | -95.1 | -96.5 | -92.9 |
| lna_h1_pct | 3.201 | 2.411 | 6.3 |
| lna_h2_pct | 0.3811 | 0.3897 | 0.6294 |
| lna_h3_pct | 0.1791 | 0.1545 | 0.2933 |
| lna_h5_pct | 0.0176 | 0.02354 | 0.02106 |
| lna_hd_pct | 0.4223 | 0.4221 | 0.6955 |
| pga_cap_pa | 392.5 | 431.5 | 353.6 |
| pga_h1_deg | -91.8 | -92.1 | -91.2 |
| pga_h1_pct | 7.894 | 6.198 | 13.24 |
| pga_h2_pct | 0.8867 | 0.804 | 1.242 |
| pga_h3_pct | 0.434 | 0.3738 | 0.605 |
| pga_h5_pct | 0.03837 | 0.0394 | 0.04094 |
| pga_hd_pct | 0.9894 | 0.8892 | 1.384 |

No row of the configuration judges these figures.

