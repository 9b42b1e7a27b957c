==========================================
Neural Recording Front End: Design Review
==========================================

1 Findings
==========

The plan was reviewed before design by reviewers who worked concrete cases through it by hand
calculation. The table below keeps each finding with its failing case, severity, the fix carried into
the circuits, and the bench or run that covers it. A finding whose coverage is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Differential gate current had no path but the feedback pseudoresistors, whose zero-bias
       resistance at slow_cold is tens of TOhm, so one LNA output was driven below ground.
     - critical
     - Replica-biased pseudoresistors whose resistance follows 4UT/I_F. The LNA PR is 10 GOhm
       (I_F 10 pA), because the input devices' own gate-current mismatch also flows through it.
     - cmrr bench prints each sample's LNA output offset (30 samples at each corner in the whole
       run, every sample reaches its state); the mismatch record lists them.
   * - R2
     - The PGA gate current had no path, so at slow_cold the PGA pair was cut off.
     - critical
     - The PGA pseudoresistor is set to about 4 GOhm by its replica and carries the gate current
       with little drop.
     - pga_loops prints the summing-node offset from vcm at every corner; band at fast_hot.
   * - R3
     - The upper corner missed 7.5 kHz at slow_cold with an rhigh reference.
     - critical
     - Constant-gm reference on rppd; the LNA sets the chain corner near 14 kHz at tt and the PGA
       runs at 60 kHz or more.
     - band bench at every corner (high_corner row).
   * - R4
     - An input-gate loop of ordinary gain converts common mode into differential signal through the
       sources' mismatch (CMRR about 42 dB).
     - major
     - Input-gate loop with its unity-gain frequency at 2 to 10 Hz, so its loop gain at 1 kHz is
       under 0.005.
     - cmrr bench (30 samples); lna_loops prints the loop gain magnitude at 1 kHz (cm_in_t_1k).
   * - R5
     - The noise budget counted the net gate current instead of the sum of the NMOS and PMOS
       tunnelling currents and left out the sources' shot noise.
     - major
     - Every gate and source current is budgeted as 2q times the sum of magnitudes; C1 = 45 pF,
       C2 = 428 fF (trimmed for the finite loop gain), input devices of 140 um2 (70 um by 2 um).
       C1 was 30 pF until the gate-current shot noise missed the row at fast_hot (design note 29).
     - noise bench prints each device group's share at every corner. The model bench holds the
       model, which carries every one of these terms, within 0.40 to 0.66 dB of the transistors'
       noise (model_noise row). Its deck runs the same state check as the benches: with the
       expected code set to 2 it stopped at op_state and the bench exited 1 (tt).
   * - R6
     - A sink-only gate loop sized as an ordinary long device pulls the gates to ground at
       fast_hot and cannot raise them at power-up.
     - critical
     - Bidirectional subthreshold current sources; settle switches precharge the gates to vg_ref
       while rst_n is low; a stack start-up pulls the gates up if the PMOS inputs leave
       saturation. The sinks return to a lifted node, so they turn off at fast_hot (R18).
     - startup bench at every corner (10 us and 1 ms ramps); lna_loops prints the source gate
       voltages at every corner.
   * - R7
     - Overload recovery through leakage-set pseudoresistors takes seconds.
     - major
     - Replica-biased pseudoresistors, and the settle pin clears an overload in microseconds.
     - Overload recovery record (`make recovery`, 0 dB and 18 dB settings, three mismatch samples
       at tt, LNA core extracted), in which every copy's state from reset is checked before the
       step. After a 50 mV electrode step the chain output is back within 1 % of its final level
       in 41 to 80 ms on the pseudoresistors alone and in 4.5 to 54 ms with a 100 us settle pulse,
       in every sample. Design note 42 traces these times to the rest of the step, which arrives
       through the electrode's double layer, rather than to the amplifiers. Note 45 describes how
       these runs start.
   * - R8
     - The PGA's noise gain of 9 needs a strong input stage.
     - major
     - PGA gm1 about 10 uS with input devices of about 100 um2.
     - noise bench (PGA shares); pga_loops at 0 dB.
   * - R9
     - Gates bootstrapped to the amplifier output, or held at a fixed level, make the
       pseudoresistor exponential and fail THD.
     - critical
     - Each gate of each back-to-back pair follows its own outer terminal, through a replica-biased
       NMOS follower instead of a bootstrap capacitor, so a pair conducts I_F tanh(V/2UT); two pairs
       per pseudoresistor.
     - thd bench at every corner; pseudoresistor harmonic record (`make harmonics`, bench
       pr_harmonics, schematic): at 125 mV peak and 1 kHz the third harmonic of the pseudoresistor
       current is 0.15 to 0.29 % (LNA) and 0.37 to 0.61 % (PGA) of the capacitor current over the
       three corners, the largest at fast_hot, which puts about a third of that at the output.
   * - R10
     - The PGA gate current lowers the PGA PR's resistance at fast_hot and pushes the chain's low
       corner past 300 Hz.
     - major
     - Cf = C0 = 500 fF with the PR near 4 GOhm and an NMOS PGA input pair.
     - band bench at fast_hot (low_corner row).
   * - R11
     - The noise at the PGA summing node (PR thermal and shot noise, gate current) was left out.
     - major
     - Cf = 500 fF; the budget carries every term at the summing node.
     - noise bench splits the PGA share into OTA, PR and gate current; the model carries the same
       terms at the summing node (model_noise row).
   * - R12
     - The largest LNA offset is at fast_hot, which had no mismatch run.
     - minor
     - The mismatch run also covers fast_hot.
     - cmrr row, 30 samples at each corner in the whole run; mismatch record (`make mismatch`).
   * - R13
     - The electrode model left the inputs without a DC path, so every operating point was singular.
     - major
     - The double layer is shunted by 100 MOhm of charge-transfer resistance.
     - Every bench uses the electrode model of the testbench fixture; the noise bench makes both
       electrode resistors noiseless.
   * - R14
     - Settle and reset open both feedback loops, so a real input offset drives the outputs to a
       rail and leaves C2 and Cf charged, and recovery after release takes tens of milliseconds.
     - major
     - Settle also shorts out_p to out_n at the LNA and at the PGA, so C2 and Cf are cleared while
       the gates and summing nodes are tied. The LNA and PGA are still released together.
     - function and supply benches run through a reset at tt with matched devices only. The
       overload recovery record judges each copy against its final level and runs a copy with
       the LNA released 200 us before the PGA. Without mismatch at 18 dB the chain output is back
       within 1 % in 44.6 ms released together and 43.9 ms LNA first, so the release order is not
       what limits it (the electrode's 35 ms double-layer tail is, design note 42); the LNA and PGA
       stay released together.
   * - R15
     - No sign-off configuration checks DRC and LVS of the drawn LNA core.
     - major
     - A configuration of kind analog for lna_ota comes with the layout.
     - signoff/lna_ota.toml: drc, lvs and pex of the drawn core, and core_loop at every corner.
   * - R16
     - The first-stage local tail loop of the LNA is a third common-mode loop whose margin was not
       measured.
     - major
     - lna_loops breaks the local loop too, with the other loops closed, and cm_out_pm_deg is the
       worse of the local and output loops.
     - lna_loops at every corner (pm_lna_cm_out row).
   * - R17
     - The first-stage outputs of the LNA sat at vdd minus the Vsg of the PMOS tail, so at ff,
       1.08 V, 70 C the NMOS inputs kept 58 mV of Vds and the function bench read 37.75 dB at the
       0 dB setting.
     - major
     - lna_cmfb_stage1 holds the first-stage common mode at VG_REF through a controlled tenth of
       the PMOS tail, so the NMOS inputs keep a Vds equal to their Vgs and the PMOS inputs a Vsd
       equal to their Vsg at any supply.
     - function bench at fast_hot with vdd = 1.08 V (gain error 0.073 dB, schematic); lna_loops
       opens the new local loop at tail_ctl (pm_lna_cm_out row) at every corner.
   * - R19
     - Operating points landed on wrong solutions at crossings (a band peak of -4.4 dB at ss,
       1.32 V, 0 C; the 18 dB code lost at ff, 1.08 V, 70 C), because the starting values were picked
       by the supply alone.
     - major
     - Every operating-point bench releases rst_n, loads its code with a load edge, runs 0.6 ms of
       transient and solves the operating point from its last point. It then checks the code,
       settle, the LNA gate and output levels and the input devices' and tails' drain voltage, and
       exits with no figure from a wrong state.
     - band at slow_cold with vdd = 1.32 V (58.27 dB peak, code 3, schematic); ac with a wrong
       expected code stops with op_state; the mismatch samples whose gate common mode the servo
       cannot hold stop there too (cmrr).
   * - R25
     - The noise row was referred to the pins behind the 300 pF double layer, which reads about
       9 % low against the electrode source.
     - minor
     - The noise row divides by the gain from the electrode source; the bench prints the figure
       with the pins driven from a low impedance beside it (vn_pins_uvrms).
     - noise bench at tt: 4.13 uVrms from the source, 3.94 uVrms with the pins driven (schematic).
   * - R21
     - The startup run stopped on 'timestep too small' at the electrode's internal node during the
       1 ms ramp at slow_cold, and at tt in a power-up with rst_n rising with the supply.
     - major
     - The stack start-up in lna_ota hunted against the settle ties while the supply was between
       about 0.3 and 0.7 V, and the solver stepped across its edges. Settle now holds the
       start-up off (xsoff in lna_ota, drawn), so it acts only after the power-on hold. The
       startup bench keeps its 0.25 us step and gear integration against ringing at the reset
       edge, both with their reason in the deck.
     - startup at every corner, which prints how often the start-up fired and when it let go: no
       firing at any corner, and every copy reaches its state (design note 41).
   * - R22
     - VG_REF drives about 64 pF during reset from a 0.2 uA tail and arrived late, so a 200 us hold
       released the gates high.
     - major
     - Twenty more tail units (2 uA) while settle is asserted: VG_REF within 5 mV 15 to 30 us
       after a 10 us ramp. The hold is now the power-on reset (R24), which ends 0.33 to 1.5 ms after a
       1 ms ramp.
     - startup prints vg_ref_settle_us and the hold end of each copy at every corner.
   * - R23
     - The startup figure was the NMOS tail current alone, which passes with the gates 0.13 V high
       or in the low-gate state.
     - major
     - Each copy counts its tail current only with the gate common mode within 50 mV of VG_REF and
       the input quad and NMOS tail saturated at the end of the run. The run ends 2 to 3.5 ms after
       the hold, not after the 80 ms gate loop has settled.
     - startup at every corner; with the power-on reset bypassed it reports zero at tt. The settled
       start-up record (`make startup-settled`, core extracted) runs the same copies on for 5, 15
       and 1.5 s: every copy settles with its gates -0.75, +0.22 and -11.5 mV from VG_REF (tt,
       slow_cold, fast_hot). After the hold the electrode pins take the gates down by up to 61 mV
       (slow_cold) before the loop brings them back, with at least 106 mV left across the input
       quad and tails (design note 44).
   * - R24
     - With rst_n rising with the supply, nothing precharged the gates: with the hold bypassed the
       gates stopped 102 to 110 mV below VG_REF at tt, and the register came up undefined.
     - major
     - Power-on reset cell por: a timer from the vbp line holds the register reset and settle until
       0.95 to 2.5 ms after the start of the supply ramp. rst_n needs no minimum pulse at power-up.
     - startup third copy (10 us ramp, rst_n on the supply) at every corner. Ramps slower than
       1 ms are not simulated.
   * - R20
     - 6 of 30 cmrr samples gave no figure, and others were judged from whatever operating point
       Newton found.
     - major
     - The cmrr bench reaches each sample's operating point from reset, as every operating-point
       bench (R19), and keeps the sample's mismatch across the re-read. A sample whose state fails
       the check gives no figure and fails the row; none is dropped.
     - cmrr, 30 samples at each corner (last whole run, LNA leaves extracted): every sample reaches
       its state, 76.6 to 93.0 dB at tt. On the way there the first-stage tail range and the bias lines'
       matching were widened, and a failed operating point now stops the run (design notes 31
       and 32).
   * - R18
     - The NMOS servo sinks carry about 200 pA at zero Vgs at fast_hot, against a net gate current
       of about 78 pA, so the gate servo saturates.
     - major
     - The servo integrates: the sinks' gate is a 30 pF hold node plus the sense pair's imbalance,
       so at DC the pair balances whatever the sinks carry, and the sinks return to a lifted node
       (0.16 to 0.28 V) so that their Vgs can go negative. The gates sit -0.7, +0.6 and -11.5 mV
       from VG_REF (tt, slow_cold, fast_hot), with the loop's unity gain at 0.20 to 3.9 Hz. With
       the sinks now carrying exactly the net gate current, its shot noise missed the noise row at
       fast_hot (5.61 uVrms), and C1 went to 45 pF (design notes 28 and 29).
     - lna_loops, ac, band, noise and pga_loops at every corner (`signoff sim`, core extracted):
       every row met; cmrr at tt gives a figure for all 30 samples; the mismatch record gives the
       gate offsets at slow_cold and fast_hot.
   * - Crossings
     - The specification asks for each block's shortest bench at the crossings of its ranges.
     - major
     - runs/crossings.toml adds seven crossings to the locked corners; `make crossings` runs them
       and writes the record.
     - Crossings record: every bench gives its figures at all ten corners, with the gates within
       18 mV of VG_REF and a startup tail current of at least 5.84 uA (design note 35). The
       input-gate loop had 48.4 degrees of margin at sf, 1.2 V, 27 C; the servo's hold capacitor
       went to 30 pF, which gives 62.8 degrees there (design note 43).
   * - Mismatch at the corners
     - The largest LNA offset and gate common-mode error are expected at the extreme corners.
     - minor
     - The cmrr row samples 30 at each corner in the whole run; `make mismatch` lists its samples.
     - Mismatch record: every sample reaches its state at every corner, with gate offsets of -26.3
       to +20.7 mV and CMRR of 70.5 to 95.2 dB (last whole run).

2 Review of the complete specification
======================================

The complete specification, met on the schematic with the LNA core drawn, was reviewed again
against the circuits, the benches and a user's plain decks, and section 8 of the plan (the second
phase) was reviewed against the as-built cells. The table below keeps each finding as above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - With the LNA output loop's sense swapped (the planted fault), the outputs latched 443 to
       686 mV from VG_REF in the loop bench's reset transient, the operating-point check stopped
       lna_loops at every corner, and a run without a figure did not count as caught.
     - major
     - The loop benches take only the register's state from a short reset transient and solve the
       operating point at the loop's equilibrium from the guessed levels, then check the state as
       before. A wrong-sense loop has its equilibrium at the same levels, so its loop gain prints a
       negative margin (design note 46). The fault is planted in the drawn amplifier and its
       schematic alike.
     - The fault lna_cmfb_sense_swap against pm_lna_cm_out, caught in the last whole run (.ci/run on a
       clean clone, LNA's five leaves extracted): -106.8, -100.5 and -106.9 deg at tt, slow_cold
       and fast_hot; its faults check passes, and frontend ends SIGNOFF OPEN only on the pending tail_balance row.
   * - R27
     - A plain power-up deck (10 us ramp, rst_n tied to vdd, default trapezoidal integration)
       stopped with 'timestep too small' at the electrode's internal node at the end of the
       power-on hold at every corner.
     - major
     - Not fixed. Slowing the settle lines to microsecond edges moved the stop to the trip of the
       power-on reset; six variants of that reset either stopped later at the settle release or ran;
       a settle driver with 0.7 to 0.9 us ramps, with each variant, stopped every time, twice during
       the bias start-up. Newton fails on every node at every step size, at a point that moves with
       any change in the circuit, so no edge was found to be the cause (design note 48). None of the
       three attempts went into the circuit. The startup bench keeps its options, with their reasons
       in the deck.
     - benches/plain_powerup.sp at every corner (`make plain`, doc/plain.md, the LNA's five leaves
       extracted): it runs to the end at tt (gain 40.24 dB) and stops at the trip of the power-on
       reset at slow_cold (2.0 ms) and fast_hot (1.0 ms); listed in signoff/pending as
       plain_powerup.
   * - R28
     - A plain transient-from-reset deck without nodesets failed its first operating point in one
       of eight mismatch samples at tt.
     - major
     - Not fixed in the circuit. With the LNA's leaves drawn, the reset deck found its first
       operating point in 89 of 90 runs, every one after gmin stepping; in slow_cold sample 20 gmin
       and source stepping failed and ngspice's pseudo-transient fallback left VG_REF at 0.22 V.
       Three other runs stopped in the transient at a pin edge, as the power-up deck does (design
       note 48). The guess files stay, since every operating-point bench still solves its state
       from them; they now also set the LNA network's pseudoresistor nodes under the extraction's
       names, without which one CMRR sample's operating point failed (design note 51).
     - benches/plain_reset.sp in 30 mismatch samples at tt, slow_cold and fast_hot (`make plain`,
       doc/plain.md): 29, 26 and 30 runs reached the end; listed in signoff/pending as
       plain_reset. The CMRR row's 30 samples at each corner all reached their operating point in the
       last whole run.
   * - R29
     - .ci/run with a PATH of system directories only stopped at `pip install` with
       'externally-managed-environment' (PEP 668).
     - minor
     - make sets up a virtual environment in build/venv with numpy, scipy, pytest and matplotlib
       before anything that runs Python, and puts it first on PATH for the benches' scripts.
       .ci/run installs python3-venv where the venv module is missing.
     - The last whole run: .ci/run on a clean clone with an empty HOME and a PATH of the system
       directories only, 17.8 minutes on 8 cores, the five leaf configurations SIGNOFF PASS and
       frontend SIGNOFF OPEN with its pending tail_balance row.
   * - R30
     - Power-down as planned would discharge the power-on timer, whose output clears the gain
       register, so a pd cycle would wake the chain at 0 dB.
     - critical
     - The register is reset only by rst_n and the power-on reset, and a wake-up hold of its own
       drives only the settle gate.
     - Waits for the power-down mode, which is not built yet: a pd cycle at code 3 in the wake-up
       bench.
   * - R31
     - The power-down budget of 50 nA was mostly spent by paths the plan did not count: the VCM
       divider (about 30 nA), the constant-gm branch at Vgs = 0 (about 10 nA), the register and
       the start-up pull-up.
     - major
     - Series pd switches in the divider and the core branches; the pd bench lists each leakage
       path.
     - Waits for the power-down mode, which is not built yet: the pd current row at every corner.
   * - R32
     - A drawn parent (lna or pga as one flat cell) listed beside its children would take the loop
       benches, which wire the amplifiers and networks themselves, back to schematics.
     - major
     - The blocks are drawn as leaves, each with its own configuration and row. lna.spice,
       pga.spice and frontend.spice stay levels that the benches include, and the top is to be
       drawn as an assembly that only channel.toml lists.
     - signoff/lna_network.toml, lna_gate_servo.toml, lna_cmfb_out.toml and lna_cmfb_stage1.toml
       (each SIGNOFF PASS in the last whole run, with DRC, LVS, extraction and its row at every corner); every frontend bench simulates the LNA's five leaves extracted, as the run
       states for each row.
   * - R33
     - An extracted leaf numbers its devices afresh, so a probe by instance path reads a missing
       device as zero and a noise group by path matches nothing and falls into the remainder.
     - major
     - The startup bench's tail fingers are found by their nets in the extracted core
       (scripts/core_probes.py), and every noise group, of the noise bench and of the model bench,
       is a rule on the devices' nets in the deck that ran (scripts/netlist.py), which names a
       sub-instance's net INSTANCE_NET as the extraction does. A probe or group that finds
       nothing fails the bench.
     - tests/test_core_probes.py, tests/test_netlist.py and tests/test_noise_report.py (a group
       that takes nothing fails; the same rule takes the same devices in a schematic and in an
       extraction); noise bench at every corner with the LNA's leaves extracted, 3.70, 3.44 and 4.72 uVrms at tt, slow_cold and fast_hot in the
       last whole run, every group taking devices.
   * - R34
     - At fast_hot, with both PGA terms at zero, the noise would still be 4.47 uVrms against a
       margin goal of 4.45, and the servo term is the shot noise of the gate current, which the
       servo's area and hold do not change.
     - major
     - The lever is C1 (60 pF with C2 of 571 fF gives about 4.41 uVrms by hand), weighed against
       area and input capacitance, and never LNA current.
     - Waits for the noise-margin step of the channel assembly; the noise row itself is met at
       every corner (4.72 uVrms at fast_hot in the last whole run, the LNA's five leaves extracted).
   * - R35
     - The NMOS tail 20 % above its share of the PMOS tail puts the NMOS inputs in triode at every corner; CMRR fails at slow_cold in such a mismatch sample.
     - major
     - None yet: three second paths to the tail each lost the mismatch run's operating point (design note 52).
     - tail_balance and cmrr rows, pending.
