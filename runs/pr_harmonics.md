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
