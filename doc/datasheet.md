# Neural Recording Front End: Datasheet

## 1 Description

The front end is one recording channel of an implantable multichannel neural recording chip in IHP
SG13G2, built from sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). An electrode
signal is AC-coupled on chip into a capacitive-feedback low-noise amplifier (LNA) of 40 dB, whose
first stage reuses one bias current in complementary NMOS and PMOS input pairs (tail-current reuse,
TCR). A programmable-gain amplifier (PGA) of 0, 6, 12 or 18 dB follows and drives the 2 pF sampling
capacitor of a later SAR converter. A constant-gm reference with a start-up circuit and a power-on
reset biases both amplifiers, and a two-flop register applies the gain and settle pins.

The LNA draws 9.7 uA and the whole front end 13.8 uA at 1.2 V, 27 C. The input-referred noise is
3.70 uVrms over 300 Hz to 7.5 kHz at the typical corner and at most 4.72 uVrms at any corner. These
figures come from the noise and supply benches of the last whole run (section 4), with the LNA's
five leaves extracted and the rest as schematics.

## 2 Block diagram

The signal path and the blocks are drawn below. Each block is one SPICE subcircuit in cells/.

```
          C1 45p                 C2 428f || PR 10G              Cin 1..8 x 500f    Cf 500f || PR 4G
 in_p --||--+--------+-----------------+--------+      +--||--+----------+-----------+-----+--> out_p
            |  gate  |     lna_ota     |        |      |      |  pga_ota |  pga_cmfb |        (VDD/2,
 in_n --||--+ servo  +  TCR + PMOS pair, +----------+----||--+----------+-----------+-----+--> out_n  2 pF)
            |(cm_in) |  Miller, cm_out  |             units switched on the driven plate
            +--------+-----------------+                          ^ en1..en3
   bias: constant-gm (rppd), start-up, VG_REF, VCM, PR replicas    gain_ctrl: gain[1:0], load, rst_n, settle
   por: power-on reset
```

The LNA has three common-mode loops. The output loop (lna_cmfb_out) holds the LNA outputs at
VG_REF. The first-stage loop (lna_cmfb_stage1) holds the outputs of the TCR stage at VG_REF
through 20 of the 70 units of its PMOS tail. The input-gate loop (lna_gate_servo) holds the common
mode of the two gates at VG_REF with an integrating servo whose current sinks carry the net gate
current of the thin-oxide input devices, so that no DC current flows through the feedback
pseudoresistors. VG_REF is the centre of two replicas of the TCR stack.

## 3 Ports

The top cell is `frontend` (cells/frontend.spice). Its ports are listed below.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_p, in_n | analog input | electrode inputs, AC-coupled on chip by C1 |
| out_p, out_n | analog output | PGA outputs, common mode VDD/2, load 2 pF |
| gain0, gain1 | digital input | PGA gain code: 0, 6, 12, 18 dB |
| load | digital input | rising edge captures gain1:0 |
| rst_n | digital input | asynchronous reset, active low: 0 dB and settle; may be tied to vdd |
| settle | digital input | high: ties the LNA gates to VG_REF, the PGA summing nodes to VCM, and shorts each output pair |

## 4 Electrical characteristics

The table below gives each row of the specification with its limit, the worst figure over the
corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C) and where it
occurs, and its source. Every figure comes from the last whole run, `signoff run` on
signoff/frontend.toml and on the five leaf configurations as `.ci/run` makes them from a clean
clone, with the LNA's five leaves (lna_ota, lna_network, lna_gate_servo, lna_cmfb_out,
lna_cmfb_stage1) drawn and extracted (capacitance only), and the PGA, the bias, the power-on reset
and the register as schematics with estimated wire loads between the blocks. The inputs are
driven through the electrode model (10 kOhm in series with 300 pF, shunted by 100 MOhm, 50 mV of
DC offset between the electrodes).

| parameter | condition | limit | worst | at | source |
|---|---|---|---|---|---|
| input-referred noise | 300 Hz to 7.5 kHz, 0 dB setting, from the electrode source | at most 5 uVrms | 4.72 uVrms | fast_hot | .noise, LNA leaves extracted |
| input-referred noise, pins driven | as above, from a low-impedance source at the pins | | 4.41 uVrms | fast_hot | .noise, LNA leaves extracted |
| noise efficiency factor | on the LNA's own current, tt (stretch row, not met) | at most 3 | 5.25 | tt | .noise, LNA leaves extracted |
| midband gain | 1 kHz, 0 dB setting | 40 +/- 1 dB | 40.15 dB | slow_cold | AC, LNA leaves extracted |
| gain of every setting | 1 kHz, whole chain in transient, error against 40, 46, 52, 58 dB | at most 1 dB | 0.22 dB | slow_cold | transient, LNA leaves extracted |
| low corner | 18 dB setting, 2 pF load | at most 300 Hz | 157 Hz | fast_hot | AC, LNA leaves extracted |
| high corner | 18 dB setting, 2 pF load | at least 7.5 kHz | 11.1 kHz | slow_cold | AC, LNA leaves extracted |
| THD | 5 mVpp at 1 kHz, 0 dB setting | at most 1 % | 0.28 % | fast_hot | transient, LNA leaves extracted |
| CMRR | 1 kHz, 0 dB setting, worst of 30 mismatch samples at each corner (transistors, PR and capacitors) | at least 60 dB | 70.5 dB | fast_hot, sample 21; fails at slow_cold in a mismatch sample with the NMOS tail about 20 % high | AC from the reset state, LNA leaves extracted |
| supply current | 1.2 V, 27 C | at most 22 uA | 13.8 uA | tt | transient, LNA leaves extracted |
| phase margin, LNA differential loop | | at least 55 deg | 92.5 deg | fast_hot | AC, LNA leaves extracted |
| phase margin, LNA output and first-stage loops | worse of the two | at least 55 deg | 78.5 deg | fast_hot | AC, LNA leaves extracted |
| phase margin, LNA input-gate loop | | at least 55 deg | 91.4 deg | fast_hot | AC, LNA leaves extracted |
| phase margin, PGA differential loop | 0 dB setting | at least 55 deg | 73.1 deg | fast_hot | AC, LNA leaves extracted |
| phase margin, PGA common-mode loop | 0 dB setting | at least 55 deg | 97.1 deg | fast_hot | AC, LNA leaves extracted |
| start-up | LNA tail current after 10 us and 1 ms ramps and a ramp without reset, counted only in the right state | at least 3.5 uA | 5.82 uA | slow_cold | transient, LNA leaves extracted |
| phase margin of the drawn core | LNA differential loop, lna_ota.toml, core extracted | at least 55 deg | 92.4 deg | fast_hot | AC |
| chain noise with the network drawn | as the noise row, lna_network.toml, network extracted | at most 5 uVrms | 4.87 uVrms | fast_hot | .noise |
| input-gate loop margin | lna_gate_servo.toml, servo extracted | at least 55 deg | 93.9 deg | fast_hot | AC |
| output loop margin | lna_cmfb_out.toml, amplifier extracted | at least 55 deg | 101.4 deg | slow_cold | AC |
| first-stage loop margin | lna_cmfb_stage1.toml, amplifier extracted | at least 55 deg | 78.3 deg | fast_hot | AC |
| model noise against the transistors | integrated noise, same corner | at most 1 dB | 0.69 dB | fast_hot | model and .noise, LNA leaves extracted |
| first-stage input margin under tail imbalance | own row: NMOS tail gate 8 mV high and low, least margin past Vdsat of the input devices | at least 0 mV | -30.6 mV | fast_hot, gate high | DC at the end of the reset transient, LNA leaves extracted (unmet, pending) |
| register bench failures | RTL and cell netlist, Icarus, and the Yosys proof | 0 | 0 | no corner | RTL and kit cell models |
| register outputs unknown after reset | Icarus | 0 | 0 | no corner | RTL |
| register slack | routed, slow and fast Liberty, 5 % derate, load at 1 MHz | at least 0 ns | 199.89 ns | slow, hold | OpenROAD flow |
| register layout violations | DRC (density rules left out), antenna and unrouted nets | 0 | 0 | | OpenROAD flow and KLayout |

The typical figures are listed below for reference, from the same run.

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| input-referred noise, from the source (uVrms) | 3.70 | 3.44 | 4.72 |
| gain at 1 kHz, 0 dB setting (dB) | 40.12 | 40.15 | 40.03 |
| low and high corner, 18 dB setting (Hz) | 101, 14.2 k | 83, 11.1 k | 157, 18.1 k |
| LNA gate common mode from VG_REF (mV) | -1.1 | +0.2 | -12.6 |

The curves below come from the same run: the input-referred noise density from the noise bench
(transistors, LNA leaves extracted), and the gain at the four settings and the CMRR for one-sigma mismatch
of C1, C2 and the pseudoresistors from the model with the parameters that the run's model bench
took at tt. The model's gain is referred to the electrode source, so it lies 1.2 dB below the gain
at the pins. Its CMRR counts the network alone; the transistors' mismatch run, which includes the
amplifier, gives 76.6 dB at 1 kHz in its worst sample at tt.

![input-referred noise](plot_noise.png)

![gain at the four settings](plot_gain.png)

![CMRR against frequency](plot_cmrr.png)

## 5 Operating sequence

### 5.1 Power-up

At power-up the power-on reset (cells/por.spice) holds the gain register at the 0 dB code and the
chain in settle. Its timer starts when the bias reference starts, so rst_n may be tied to vdd and
a reset pulse at power-up needs no minimum width. Load edges during the hold are ignored. The hold
ends at the times below, measured from the start of the supply ramp by the startup bench of the last
whole run, the LNA's five leaves extracted.

| supply ramp | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 us | 1.54 ms | 2.00 ms | 1.01 ms |
| 1 ms | 1.96 ms | 2.50 ms | 1.37 ms |

Precharging the gates during the hold lifts each electrode pin by about 50 mV through C1. After
the hold the pins fall back through the electrode's 100 MOhm, and the LNA gate common mode follows
them down by up to 37 mV (tt), 61 mV (slow_cold) and 50 mV (fast_hot) before the input-gate loop
brings it back. The stack keeps at least 106 mV of drain-source voltage throughout, and at the end
of runs of 5 s (tt), 15 s (slow_cold) and 1.5 s (fast_hot) the gates are within 0.5 mV of their
operating point (settled start-up record, `make startup-settled`, with the LNA core extracted
and its network and loop amplifiers as schematics; not run again with them drawn).

The hold is timed, not tied to the supply level. After a ramp slower than 1 ms it can end while the
supply still rises, which was not simulated, so rst_n should then be held low until the supply is up.

### 5.2 Reset and settle

Taking rst_n low clears the register to the 0 dB code and asserts settle inside the IP. Asserting
settle, from the pin or from reset, ties the LNA gates to VG_REF, the PGA summing nodes to VCM and
each output pair together, which clears an electrode overload. While settle is asserted the VG_REF
follower runs at 2.2 uA instead of 0.2 uA and brings VG_REF from ground to within 5 mV of its level
in 30 us or less at every corner (29.5 us at slow_cold, startup bench of the last whole run), so a settle or reset pulse during operation should last at least
50 us. The LNA and the PGA are released together.

### 5.3 Gain change

A rising edge of load captures gain1:0 into the register. The thermometer decoder then switches the
driven plates of the PGA's input units between the LNA output and VG_REF. Disabled units stay on the
PGA input, so the feedback factor and the margins are the same at every setting.

## 6 Input capacitance

Each electrode input sees C1, 45 pF (six 7.5 pF cap_cmim plates), in series with the LNA gate. In
band the gate is held by the LNA's loop, so the input presents about 45 pF to AC ground on each pin
(22.5 pF between the pins). The extracted network (lna_network in the last whole run) adds 294 fF
from in_p and 298 fF from in_n to vss, mostly the bottom plates' own capacitance, 52 fF between the
two pins, and 36 fF from each pin to its own gate beside C1. These are the extraction's
capacitances, not a simulation. With the 300 pF double layer of the electrode model in series,
87 % of the source voltage reaches C1.

## 7 Layouts of the LNA

The LNA is drawn as five leaves, each by its own Magic script in layout/ from the kit's device
generators, on one shared file of drawing primitives. Each passes the kit's KLayout DRC deck with
zero errors and matches its schematic in LVS (`signoff run` on its configuration, SIGNOFF PASS in
the last whole run).

| leaf | area | content |
|---|---|---|
| lna_ota | 32,676 um2 | NMOS and PMOS input pairs as common-centroid quads with dummies, the PMOS inputs in their own n-well on the tail node, tails, second stage, Miller capacitors and nulling resistors matched side to side |
| lna_network | 115,853 um2 | C1 as one 3 by 4 array, n p n p / p p n n / n p n p, each row its own mirror image with the sides swapped, ringed by dummy plates; C2 as p n / n p with dummies; both pseudoresistors and the three settle ties; gate nets on the top metal, mirrored side to side, away from the settle lines |
| lna_gate_servo | 36,791 um2 | sense pairs common-centroid, degeneration resistors interleaved, sinks between dummy strips, the 30 pF hold as four plates |
| lna_cmfb_out | 474 um2 | difference-difference pairs in one row with dummies, tails and loads |
| lna_cmfb_stage1 | 2,711 um2 | sense devices in their own wells, series tail units, degeneration resistors interleaved, mirror |

![lna_ota layout](lna_ota_layout.png)

![lna_network layout](lna_network_layout.png)

![lna_gate_servo layout](lna_gate_servo_layout.png)

![lna_cmfb_out layout](lna_cmfb_out_layout.png)

![lna_cmfb_stage1 layout](lna_cmfb_stage1_layout.png)

## 8 Changes from the published design

The LNA follows the tail-current-reuse design of Low-Power Front End for the Acquisition and
Digitization of Neural Signals (Politecnico di Milano, 2012), sections 3.2 to 3.4, a 0.5 V design in
a 130 nm process with thick-oxide inputs and C1 of 15 pF. Each change and its reason are listed
below.

| change | reason |
|---|---|
| thin-oxide (sg13_lv) input pairs at 1.2 V | the specification asks for sg13_lv devices; with the tails balanced the four stacked devices keep their saturation at 1.08 V, the NMOS inputs 130, 95 and 43 mV past Vdsat at slow_cold, tt and fast_hot (`signoff sim signoff/frontend.toml tail_balance --at offset=0`, LNA leaves extracted) |
| an integrating input-gate loop whose current sinks carry the net gate current, on a lifted source node | the thin-oxide gates leak tens of pA by tunnelling, which the feedback pseudoresistors cannot carry with a low corner below 300 Hz; a proportional loop left the gates 53 to 141 mV off at the extreme corners |
| C1 = 45 pF, C2 = 428 fF (published 15 pF) | the shot noise of the gate current and of the sinks that carry it is referred to the input through C1; at 30 pF the noise missed 5 uVrms at fast_hot |
| replica-biased pseudoresistors whose gates follow their own outer terminals through NMOS followers, LNA PR 10 GOhm | a leakage-set pseudoresistor spans several hundred times over the corners, and a gate held at a fixed level makes it exponential and fails THD |
| a first-stage common-mode loop on 20 of the 70 units of the PMOS tail | the first-stage outputs otherwise sit at vdd minus a Vsg and leave the NMOS inputs in triode at 1.08 V; the controlled part spans 0 to 4 uA, but with the NMOS tail about 20 % above its share the NMOS inputs reach triode at every corner (section 9) |
| VG_REF from two replicas of the TCR stack, boosted during settle | the stack centre moves by about 120 mV over the corners, and the gates must be precharged within the reset hold |
| a stack start-up in lna_ota, held off while settle is asserted | the stack has a second operating point with the gates near 0.1 V, where the NMOS pair starves and the PMOS inputs leave saturation (design note 6); during settle the ties hold the gates, and a start-up left on hunted against them while the supply ramped (design note 41) |
| PMOS source-coupled second stage with Miller capacitors and nulling resistors | grounded NMOS drivers ran at 3 uS from the first-stage level and did not split the poles; the source-coupled drivers run at 15 uS (design note 4) |
| PGA with a constant feedback factor (500 fF units) and its own pseudoresistor near 4 GOhm | one compensation for every gain; the PR carries the PGA's own gate current |
| settle switches, a power-on reset and a two-flop gain register | recovery from electrode overload, defined gates at power-up, and gain pins captured on an edge |
| on-chip constant-gm reference in rppd with four-unit mirror lines | product IP with no test pins; the lines' matching sets the first-stage tail balance under mismatch |

## 9 Verification and open items

Every row of the specification above is met except CMRR, which fails at slow_cold in a mismatch
sample whose NMOS tail runs about 20 % or more above its share. The five leaf configurations
end SIGNOFF PASS and signoff/frontend.toml ends SIGNOFF OPEN, because its own tail_balance row is
unmet and stands in signoff/pending. With the gate of the LNA's NMOS tail 8 mV high, about 20 %
more current than its share of the PMOS tail, the first-stage outputs sit 94 mV (tt), 152 mV
(slow_cold) and 58 mV (fast_hot) below VG_REF and the NMOS inputs 2.4, 6.4 and 30.6 mV past the
edge of saturation, where the first-stage loop loses its gain and common mode turns into
differential signal. The 30-sample runs at each corner give no sample that far out, but a
40-sample run at slow_cold draws one, whose NMOS inputs reach triode, and the CMRR row fails
there: in sample 26 of `signoff sim signoff/frontend.toml cmrr --corner slow_cold --samples 40
--seed 7` (LNA leaves extracted) the NMOS inputs sit 5.6 and 6.4 mV past the edge of saturation,
and the cmrr bench stops on its state check with no figure. The circuit is unchanged (design note
52). Six faults are planted, each as a patch that the run applies to a copy: a floating
dummy gate in the lna_ota layout script and one C1 plate of side p wired to gate_n in the
lna_network layout script (both caught by LVS), the third decoder enable taken as an OR in the
register's RTL (caught by the logic bench, 876 failures), the LNA feedback capacitors at twice
their area (caught by the gain row, 34.16 to 34.25 dB), the PGA's second and third enables
crossed at the frontend level (caught by the function bench, 3.60 to 3.72 dB), and the swapped
sense inputs of the LNA output common-mode loop, in the drawn amplifier and its schematic alike
(caught by the output loop's margin, -100.5 to -106.9 deg, measured at the loop's equilibrium).

signoff/pending lists what is not built or not met yet: the PGA's three leaves, the bias and the
assembled channel, which are still to be drawn, the power-down mode and the noise-margin goal,
which are not built yet, the two plain decks, the tail_balance row, and the CMRR row, unmet at slow_cold. A user's plain deck, with
the kit's models and the configuration's options but no nodesets and no step limit, runs a power-up
to the end at tt but stops with 'timestep too small' at the power-on reset's trip at slow_cold and
fast_hot, and a deck started in reset stops in 4 of 90 mismatch runs (doc/plain.md, design note
48). The startup bench runs the same power-up at every corner with gear integration, a
truncation-error factor of 1 and a step limit of 0.25 us, for the reasons given in the deck.

The mismatch record (doc/mismatch.md, `make mismatch`) lists the cmrr bench's samples of the
last whole run at every corner. The other records kept outside CI (crossings, overload recovery,
pseudoresistor harmonic currents, the start-up run on until the gate loop settles, and the model's
records) are in doc/, each with the command that made it; they were made with the LNA core
extracted and its network and loop amplifiers as schematics, before those were drawn. The overload
recovery record with mismatch runs every copy through in all three samples at 0 dB and 18 dB
(design note 45). Without mismatch, releasing the LNA 200 us before the PGA changes the recovery by
0.8 ms out of 45 ms (`make recovery`), so the LNA and the PGA are released together (design note
42). Settle holds the stack start-up off, so it no longer hunts during slow supply ramps (design
note 41). Run on until the gate loop settles (`make startup-settled`), the start-up ramps leave the
gates within 12 mV of VG_REF at every corner, after the electrode pins have taken them down by up
to 61 mV at slow_cold (design note 44).
