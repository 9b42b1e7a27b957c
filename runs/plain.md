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
