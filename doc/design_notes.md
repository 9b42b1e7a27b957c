# Design notes

Each entry is a design failure met while building the front end, with its cause and its fix.

## 1 Register state in AC and noise benches

An AC or noise analysis starts from an operating point, and the gain register's flops have two
stable states there. A nodeset on the flop outputs alone was lost when ngspice fell back to gmin
stepping, and the register came up in the other state. Note 8 gives the fix. Transient benches load
the code through gain_ctrl with real edges instead.

## 2 VG_REF level

The plan put the centre of the TCR stack at 0.45 to 0.57 V. The kit's sg13_lv devices have lower
thresholds than that estimate: a 70 um by 2 um NMOS carries 3.5 uA at a Vgs of about 0.17 V at tt.
VG_REF, the midpoint of the NMOS and PMOS stack replicas, is 0.39 V at slow_cold, 0.45 V at tt and
0.50 V at fast_hot. The replicas track the stack over corners, so only the levels changed.

## 3 Input device geometry

The plan sized each input device 140 um by 1 um. At fast_hot that device carries 3.5 uA at a Vgs of
about 0.05 V (NMOS) and a Vsg of about 0.22 V (PMOS). In the TCR stack the two input devices share
their gates, so their drain voltages add up to the sum of those two gate voltages, 0.27 V, and neither
keeps its saturation voltage. The input devices are now 70 um by 2 um with the same 140 um2 area. The
sum of the gate voltages rises to 0.37 V at fast_hot, at the cost of about 10 % of the transconductance.

## 4 Second stage of the LNA

The first cut drove the outputs from two grounded NMOS devices with their gates on the first-stage
outputs. Their gate voltage is the first-stage output level, near 0.45 V, so they ran in moderate
inversion at 3 uS. The first-stage output resistance is only about 300 kOhm, because the thin-oxide
NMOS input device has a gm/gds of 30 to 50 at any length in weak inversion. With gm2 R1 near 1 the
Miller capacitor did not split the poles, and the open-loop gain at 5 kHz was 2.3 times below
gm1/Cc. The second stage is now a PMOS source-coupled pair: its common source is a virtual ground, so
the drivers run in weak inversion at 15 uS, and long NMOS loads (1 um by 16 um units) keep its gain.
The open-loop gain is about 72 dB.

## 5 Closed-loop gain of the LNA

With C1/C2 = 100 the chain measured 39.2 dB at tt and 38.8 dB at fast_hot. The loop gain at 1 kHz is
about 20 dB with its phase well short of 90 degrees, because the open-loop gain is limited by the
first stage (note 4), and the PGA adds 0.2 dB. C2 is now 285 fF (C1/C2 = 105), which puts the chain
at 40.1 dB at tt and 40.0 to 40.2 dB at the other corners.

## 6 Second operating point of the LNA

The operating-point solver found a state of the LNA with the gates near 0.1 V. There the NMOS pair
starves, the first-stage outputs rise to the PMOS source node, and the PMOS inputs leave saturation
with a Vsg near 0.65 V and a gate current near 1 nA, far more than the gate servo can deliver. Two
changes guard against it. The local loop now acts on the PMOS tail (two halves with their gates on the
first-stage outputs), so a starved NMOS pair also throttles the PMOS pair. A stack start-up senses the
PMOS inputs leaving saturation (ps meeting the first-stage outputs) and pulls both gates up through
two NMOS followers that are off by 0.4 V in normal operation. A first version sensed a collapsed NMOS
tail instead, which also happens with the gates high after a slow supply ramp, and it then pulled the
gates further up. With 0.5 um wide sense devices the start-up also switched partly on at fast_hot, where
the PMOS inputs keep only 0.18 V across them; the sense devices are now 4 um wide. A transient from the low-gate state returned to the normal one; whether that state is
reachable without the start-up was not simulated.

## 7 Gate servo currents

The servo's sources and sinks idled at about 30 and 57 pA at tt and 200 and 270 pA at fast_hot, while
the net gate current that they must carry is a sink of 26 pA at tt and 78 pA at fast_hot (the PMOS
input gate current flows into the gate node). Their shot noise was 2.5 uVrms at the input at tt and
6.4 uVrms at fast_hot. The sources now idle at a tenth of their former current, and the sinks are
sized so that the servo balances near the tt gate current. The servo share is 1.4 uVrms at tt.

The NMOS sinks cannot be turned off at fast_hot: a 0.3 um by 60 um device carries about 200 pA with
its gate at 0 V (threshold near 80 mV), and stacking or lengthening it barely changes that. The
servo then saturates, and the gate common mode sits 150 mV below VG_REF. Two PMOS-only variants were
simulated and dropped. With the sinks as PMOS followers from each gate to ground, the sinks hold each
gate at DC through about 1 nS, far above the 100 pS of the feedback PR, so the LNA lost its DC
feedback and the mismatch run put the outputs up to 660 mV apart. That is finding R1 again, so the
sinks must stay current sources. The fast_hot rows of the LNA loops and noise are pending on this.

## 8 Operating points and the gain register

Direct Newton iteration fails on the whole front end from a cold start, and ngspice then falls back to
gmin stepping, which drops every nodeset. The flops of the gain register then came up in either state,
and an AC bench at the 0 dB setting measured the 18 dB gain. Part of the cause was the first
pseudoresistor: its bootstrap capacitors had their 55 mOhm series resistor (inside the kit's cap_cmim
model) on a gate node whose only other conductance was gate tunnelling near 1e-15 S, and the sum of the
two conductances lost the small one (note 9 replaced that gate bias). Newton still needs a start near
the solution on the whole front end, so every operating-point bench
includes a nodeset for every latch node of the register (benches/code*.inc) and for every analog node
(benches/guess_*.inc). The analog guess starts from the operating point with rst_n low, where nothing
is bistable, and follows a DC sweep of rst_n to vdd (at slow_cold, a 0.6 s transient from reset). It is
written per corner by scripts/op_guess.py and picked in the deck by the corner's supply.

## 9 Pseudoresistor gate bias

The first pseudoresistor set the DC level of its gates through gate-tunnelling elements to a bias
line. At slow_cold their conductance falls to about 1e-17 S, so the gates would take hours to settle
after power-up, and ngspice could not find an operating point (with 100 GOhm resistors in their place
the same deck converged directly). Each gate is now driven by an NMOS follower from its own outer
terminal, with a sink whose bias the bias cell sets so that a replica follower from VG_REF (or VCM)
lands on the PR replica's gate level. The followers draw nothing from the terminals, every gate node
has a nA path, and the operating point converges at every corner.

## 10 VG_REF during slow supply ramps

During a 1 ms supply ramp VG_REF rose to within 60 mV of vdd until about 40 us after the ramp, and the
settle switches charged the LNA gates to that level. Released 50 us after the ramp, the gates were left
near 1.1 V. The startup bench then released rst_n 200 us after the ramp, and the README required rst_n to
stay low for 200 us after the supply was up. Notes 16 and 17 replace that rule.

## 11 Common mode of the PGA at slow_cold

The PGA summing nodes sit at the output common mode through the PRs, so the amplifier's own gain from
input common mode to output common mode closes a second, positive common-mode path. With a single
tail device that gain exceeded one at slow_cold, the common-mode loop measured with pga_cmfb opened
was positive at DC (-179 degrees at 0.01 Hz), and its margin read -83 degrees. The PGA tail is now a
self-cascode (6 units under a 20 um cascode on the same gate), which removes the positive path, and
the output devices were widened by a sixth to keep the outputs within 11 mV of VCM at tt.

## 12 Register edges at slow_cold

With reltol at 1e-3 the function bench at slow_cold measured the 18 dB gain for code 2: the first
flop did not take gain0 low at the third load edge, because the time step was too coarse for the
flop's internal transition. All benches now run at reltol = 1e-4, which the operating-point
guesses allow.

## 13 LNA pseudoresistor value

With the LNA PR at 60 GOhm (I_F 1.7 pA) the mismatch run gave LNA output offsets up to 660 mV in
some samples. The current that the PRs must carry is not only the mismatch of the servo's sources but
also that of the two sides' input gate currents (about 28 pA each at tt). A PR saturates at I_F, so a
larger mismatch leaves the gates without DC feedback. The LNA PR is now 10 GOhm (I_F 10 pA, 60 replica
devices at 600 pA), the servo sinks are 72 um2 each, and the samples with a valid operating point
stay within 20 mV. The LNA low corner moves from about 9 Hz to about 55 Hz, still far below the PGA's.

## 14 Operating points of the mismatch run

In the mismatch run 16 of 30 samples have no valid operating point: ngspice either fails or lands on a
second solution with the LNA outputs railed. The nominal guesses do not hold these samples. Sample 1,
run as a transient from reset instead, settled to a 7 mV LNA offset, so the railed solution is not
what the circuit reaches from reset. The cmrr row is pending on a way to reach the released
operating point of each sample.

## 15 First-stage headroom at low supply

The PMOS tail halves of the LNA took their gates from the first-stage outputs, which therefore sat a
tail Vsg (about 0.8 V) below vdd and moved one to one with the supply, while VG_REF and the NMOS tail
node move about half as much. At ff, 1.08 V, 70 C the NMOS inputs were left with 58 mV of Vds and the
0 dB gain fell to 37.75 dB. The tail is now 60 fixed units from vbp and 10 controlled units, and a
separate loop amplifier compares the first-stage common mode with VG_REF. The same function run now
reads 39.99 dB at the 0 dB setting (schematic, `signoff sim signoff/frontend.toml function --corner
fast_hot --at vdd=1.08`). The local loop's unity gain is near 1 MHz with 107 degrees of margin at tt.

## 16 Operating points picked by the supply

The starting values of every operating point were chosen by the supply alone, so a crossing such
as ss at 1.32 V took fast_hot's values, Newton failed, gmin stepping dropped the nodesets, and the
band bench read a -4.4 dB peak from a wrong solution with the register in either state. Each
operating-point bench now reaches its state from reset with a load edge, solves the operating point
from the last point of that transient, and checks the code, settle, gate and output levels and the
input devices' drain voltage before it prints a figure. Where Newton still fails from that start,
ngspice falls back to a transient operating point with the sources at their time-zero values, which
holds rst_n low; the check then sees settle asserted and stops the run (tt at 70 C, ac bench, before
the gate servo was redesigned).

## 17 Layout of the LNA core: generator limits

Three of the kit's Magic generators gave shapes that the KLayout deck refuses. The 0.15 um wide
followers of the stack start-up (xsup, xsun) came with their gate contact pads 0.12 um from the
drain and source Metal1 (M1.b); they are drawn with the gate contacts 0.28 um from the gate instead
of 0.22 um. The single-finger devices narrower than 0.5 um have drain and source pads below the
minimum Metal1 and Metal2 areas (M1.d, M2.d), and so do the end pads of the rhigh resistors; the
layout script widens each of them. Magic writes rhigh without nSD and EXTBlock, so the extraction
does not see a resistor at all; layout/rhigh_implants.py copies the resistor's pSD outline onto both
layers after Magic has written the GDS, as the kit's own rhigh draws them.

## 18 Short between outp and vss in the first layout

The first extraction shorted outp and outn to vss. The Metal1 link that ties the resistor rings to
the quad ring ran straight across the middle load finger, joining its drain (outp) and source (vss)
columns. The link is now split at the load rings, which carry the substrate connection around the
loads.

## 19 Benches that probe devices inside lna_ota

The extracted netlist renumbers the devices, so names such as xota.xnt no longer exist once the
chain simulates the drawn core. The startup bench measures the LNA tail current on
@n.xfe_f.xlna.xota.xnt.nsg13_lv_nmos[ids] and now gives no value at tt (ngspice returns 0 for the
missing device). The noise bench's groups input_gate and input_channel match device names as well, so
the input devices' noise is now counted under lna_other; the total is not affected. The tail current
must be taken from a node or port of the core instead (the row stands in signoff/pending).

## 20 Output common-mode loop with the extracted core

With lna_ota extracted, the estimated 1 pF on each LNA output is replaced by the drawn core's own
load, about 100 fF on outp and outn, and 15 fF for the C2 bottom plate is kept in lna_network. The
output common-mode loop's crossing moved from 157 kHz to 177 kHz at tt, and its margin from 107 to
93 degrees (lna_loops, tt, extracted core against the schematic core with the former loads). The
differential margin stays at 92 degrees. The gate common mode is 418 mV against 427 mV with the
schematic core at tt.

## 21 Stack start-up during the supply ramp

While the supply ramps through about 0.3 to 0.7 V, the bias already runs but the TCR stack cannot
keep both input pairs in saturation with its gates at VG_REF. The PMOS inputs leave saturation, the
stack start-up in lna_ota fires, its followers pull the gates up against the settle ties, the NMOS
pair takes the current back and the start-up lets go again. It hunts with a period of about 5 us, and
each edge moves the gates, and through C1 the input node and the electrode, by a few millivolts within
a fraction of a microsecond. Runs with 0.05 us steps show the same hunting under trapezoidal and gear
integration, so it belongs to the circuit. With steps up to 5 us the solver landed across these edges
and stopped on 'timestep too small' at the electrode's internal node (slow_cold, and tt with rst_n
rising with the supply). A 1 us step still stopped at tt. The startup bench holds the step to 0.5 us.

The hunting does no harm, but the start-up has nothing to do while settle holds the gates. Switching
it off while settle is asserted would remove both the hunting and the current that it pushes into
VG_REF through the settle ties. That change belongs to lna_ota and is not made yet.

At the reset edge that ends the hold, trapezoidal integration rang on the register outputs and the
slow_cold run stopped on settle_i_b. The startup bench uses gear integration, whose figures agree with
trapezoidal ones to 0.01 % at tt and fast_hot.

## 22 VG_REF drive during settle

While settle is asserted, VG_REF also drives both LNA gates (C1 in series with the electrode) and the
disabled PGA plates, about 64 pF, and its follower could source or sink only its 0.2 uA tail. Driving
63 pF alone, the bias cell slewed 2.4 to 4.5 mV/us upward over the corners. In a run of the
previous startup bench at tt, VG_REF came within 1 mV of its level about 120 us after the 10 us ramp.
The follower now gets twenty more tail units (2 uA) through a PMOS switch while settle_i_b is low.
Driving 63 pF alone it slews 24 to 43 mV/us upward and 29 to 49 mV/us downward over the corners, and
in the startup bench VG_REF is within 5 mV of its hold level 9 to 14 us after the 10 us ramp. The
boosted follower sits 3 to 4 mV above its normal level, because the copy that closes the outer loop
runs at the normal current density, so the gates are released that much above VG_REF.

## 23 Power-up without a reset pulse

With rst_n rising with the supply and settle low, nothing precharged the gates and only the stack
start-up lifted them. It lets go once the PMOS inputs have their drain voltage back, which leaves the
gates well below VG_REF. In a run of the startup ramps with the power-on reset bypassed (tt, schematic),
the gate common mode stood 102 mV (10 us ramp) and 110 mV (1 ms ramp) below VG_REF 3 ms into the run,
for the 2 Hz gate loop to remove over tens of milliseconds, and the gain register came up in whatever
state its flops chose.

The power-on reset (por) now holds the register's reset low, which also asserts settle. A 1 nA timer
current from the vbp line charges 2.6 pF, an inverter near half the supply ends the hold, and a weak
PMOS then latches the timer high. The timer starts only once the bias runs, and its trip level rises
with the supply, so after a 1 ms ramp the hold lasts 0.33 ms (fast_hot) to 1.5 ms (slow_cold) past the
end of the ramp. A slower ramp can end the hold while the supply still rises. That case was not
simulated.

A first version tripped on a long, weak inverter. It left det near half the supply for microseconds,
and the run stopped on the reset edge. The trip inverter now has logic sizes.

## 24 The start-up figure

The startup figure was the NMOS tail current, which keeps its value with the gates 0.13 V high or in
the low-gate state of note 6. Each copy of the bench now reports its tail current only if, over the
last 0.2 ms of the 4.5 ms run, the gate common mode lies within 50 mV of VG_REF and the input quad and
the NMOS tail keep a positive vds - vdss, and zero otherwise. The gate loop's time constant is about
80 ms, far beyond a transient of three front ends at 0.5 us steps, so the bench judges the stack 2 to
3.5 ms after the hold ends. There the gate offset still drifts by -1.4 mV (tt), -2.1 mV (slow_cold)
and -3.3 mV (fast_hot) per millisecond. Part of the drift is the electrode's double layer relaxing
(100 MOhm with 300 pF) after the gates were charged through C1, and at fast_hot the leaking servo
sinks of note 7 add to it. A run long enough for the gate loop to settle is not built yet.

With the power-on reset bypassed, the same bench at tt reports zero for the third copy (gate offset
-102 mV, tail current 7.8 uA), so the startup row fails on that state.


## 25 Start-up run with the extracted core

With lna_ota extracted, the tail current can no longer be probed by its schematic name, so the
startup bench sums the drain currents of the 35 tail fingers that scripts/core_probes.py finds in
the extracted netlist (gate on vbn, between ns and vss), and judges saturation by node voltages (at
least 100 mV across each input pair and tail). The tt run then stopped on 'timestep too small' at the
electrode's internal node when the power-on hold ended, and with 1e15 Ohm from every node to ground
the slow_cold run stopped at the same moment on the hold's own output. Both pass with that shunt and
the step held to 0.25 us (schematic blocks, extracted core): 7.84 uA at tt and 5.86 uA at slow_cold.

## 26 Overload recovery with mismatch

`make recovery` steps one electrode by 50 mV at 2 ms in three mismatch samples at tt and waits 300
ms for the differential output to stay within 12 mV (1 % of the supply) of its level before the
step. At the 0 dB setting the pseudoresistors bring it back in 27 and 31 ms (samples 3 and 1), and a
100 us settle pulse in 9.7 ms (sample 3). In sample 1 the settled copy, and at the 18 dB setting
every copy, stays outside the band at 300 ms: the output offset that the chain holds before the step
(17 to 65 mV at 18 dB, with and without settle) is not the one it returns to after settle or after
the pseudoresistors have recovered, so the band around the earlier level is the wrong target for a
copy whose offset is re-established. Sample 2 stopped on 'timestep too small' at the electrode's
internal node in its first time point. Measuring recovery against the final settled level, and the
order of the LNA and PGA releases, are left open (pending: settle_release_order). With the integrating
gate servo and the changes of notes 29 to 32 the record was made again: at 0 dB the pseudoresistors
bring the output back in 41 and 58 ms (samples 3 and 1, sample 2 not within 300 ms) and a settle
pulse in 3.9 to 8.0 ms in all three samples; at 18 dB still no copy comes back within 1 %.

## 27 CMRR of one mismatch sample

In the last whole run (CI, tt, LNA core extracted) mismatch sample 2 reached a sound operating point
(code 0, gates 26 mV below VG_REF, 223 mV of drain margin) and gave 29.8 dB of CMRR, against 76 to 87
dB for the other 23 samples with a figure. Its cause has not been found yet; the pseudoresistor and
C1 mismatch of that sample are the first suspects. The cmrr row stays pending.

## 28 Gate servo with integral action

The proportional gate servo mirrored its sinks from a diode fed by one side of the sense pair, so
the sink current could move only within about a factor of two of its balance value, while the net
gate current that the sinks must carry spans more than a decade over the corners (a few pA at
slow_cold, 74 pA at fast_hot). With the operating-point check the gates sat 53 mV (slow_cold) and 141
mV (fast_hot) below VG_REF. Lifting the sinks' sources alone moved the floor but not the range. The
servo now integrates: the sink gate is a slow hold node (10 pF) plus the sense pair's imbalance, and
the hold node follows the sink gate through a weak-inversion PMOS of 2 to 75 GOhm, so at DC the pair
balances whatever current the sinks carry. The sinks return to a lifted node (0.16 to 0.28 V) so
that their Vgs can go negative at fast_hot. While settle is asserted the hold node is loaded with a
rest level from a replica.

Three hazards were met on the way. With the hold capacitor's bottom plate (and the kit model's series
resistor) on the hold node, Newton took thousands of iterations at slow_cold, so the plate sits on
vss. The hold node still moves at the end of the 0.6 s settling transient that scripts/op_guess.py
uses where its DC sweep fails, so that script finishes such a corner with an operating point started
from the transient's last point. And the follower on the hold node must stay small: drawn at 8u by
4u for matching, its gate current (0.11 pA at tt) leaked from the hold node through the 34 GOhm
integrator resistor and moved the gates by 11 mV, so it keeps 4u by 2u while the current devices
that set the balance (tails, lift diode and its copy) have four times a unit's area.

The gates now sit -0.7 mV (tt), +0.6 mV (slow_cold) and -11.5 mV (fast_hot) from VG_REF, where the
lift diode's copy has only 90 mV across it. The loop has its unity gain at 1.3, 0.31 and 5.5 Hz with
76, 98 and 78 degrees of margin (lna_loops, `signoff sim`, LNA core extracted).

## 29 Noise at fast_hot and the size of C1

With the integrating servo every bench reached its operating point at fast_hot, and the noise bench
read 5.61 uVrms there (limit 5): the input devices' gate current (2.86 uVrms) and the servo sinks
that carry its net (2.53 uVrms) are shot noise at the gate node, where the PMOS input fingers alone
draw 84 pA a side. A current at the gate node is referred to the electrode source through the series
of C1 and the electrode's double layer, so C1 is now 45 pF (six plates a side) and C2 428 fF, the
same ratio. The noise bench then reads 3.70 (tt), 3.43 (slow_cold) and 4.73 uVrms (fast_hot), and
the gain 40.15, 40.17 and 40.06 dB (ac), with the changes of notes 31 and 32 in place (`signoff
sim`, LNA core extracted). At fast_hot the gate-current and sink shares fall to 2.05 and 1.81 uVrms.
The input capacitance that the electrode sees grows to 45 pF a side.

## 30 Repeated time stamps in a transient

The function bench at slow_cold stopped in scripts/tone.py with 'time is not rising': at the
gain-change breakpoint ngspice took steps shorter than the 11 digits that wrdata prints, so three
rows carried the same time. tone.py now keeps the last row of each repeated time stamp and still
fails on a time that falls.

## 31 First-stage tail range under mismatch

With the integrating servo, the cmrr run at tt (30 samples) still had samples that stopped on the
state check with 6 to 65 mV of drain margin: their first-stage outputs sat up to 140 mV below VG_REF
and the NMOS input devices were in triode. The controlled part of the PMOS tail (10 of 70 units,
0 to 2 uA) covers a PMOS-to-NMOS tail mismatch of 14 %, while four single-unit mirrors in the bias
lines (core diodes, vbn and vbp diodes and their feeds) spread that ratio by about 10 %. The bias
core and both lines now have four units each (1.2 uA more supply current at tt), which took the
failures from five samples to one, and the tail is split 50 fixed and 20 controlled units, so the
loop spans 0 to 4 uA. The larger controlled part doubled the local loop's gain and the output
common-mode margin fell to 57 degrees at fast_hot, so the first-stage loop's sense pairs are now
degenerated to half their transconductance (1.5 MOhm between split tails). With all three changes
every sample reaches its state, with at least 160 mV of drain margin, and the output loop has 79 to
101 degrees again (cmrr and lna_loops, `signoff sim`, LNA core extracted).

## 32 Operating points that fail

In the same runs, Newton failed from the reset state in three samples, with gmin and source stepping
too, and the transient's own start stopped on the electrode's internal node. In two others the
operating point after the transient failed, and ngspice fell back to one with reset asserted. With
1e15 Ohm from every node to ground (at most 1.3 fA against tens of pA at the gates) in both
configurations every sample converged. One of the failures also showed a hole in the state check:
a failed operating point leaves the state vectors undefined, an `if` on an undefined vector is
false in ngspice, so the check let the run go on and a figure of -21.7 dB was printed. The check now
starts from a flag that only a complete, good state sets, so a failed operating point stops the run.

## 33 Start-up step at the end of the hold

After the bias change of note 31 the startup run at slow_cold stopped again on 'timestep too small'
at the electrode's internal node, 2 us after the power-on hold ended. The default current tolerance
of ngspice (1 pA) is of the order of the gate currents themselves; with 0.1 fA (abstol) the step
passes, as it also did with the truncation tolerance at 1 or a 0.1 us step. The bench first carried
the tighter current tolerance, which failed at four crossings (note 35), and now carries the
truncation-error factor of 1.

## 34 The planted output common-mode fault

The planted fault lna_cmfb_sense_swap swaps the sense and reference inputs of the LNA output
common-mode loop, so that the loop feeds back positively, and is aimed at pm_lna_cm_out. It has not
been caught yet, in three attempts. When it was planted, pm_lna_cm_out already failed at slow_cold
without the fault, so there was nothing to compare. With the operating-point check (R19) the row
had no value at slow_cold and fast_hot without the fault, because the gate servo did not hold the
gates. With the integrating servo the row is met at every corner without the fault (CI run), but
with it the outputs latch 402 mV (fast_hot) and 442 mV (tt) below VG_REF, and at slow_cold Newton
falls back to an operating point with settle asserted; the check stops lna_loops at every corner, and
signoff counts a run without a figure as not caught. With the check bypassed in a scratch copy at tt,
the margin script finds no loop gain left at the latched state (|L| of 0.0014 at 1 Hz for the
differential loop), so no margin can be read from it either. The fault stays a listed miss.
In the last whole run, with the start-up held off during settle and the 30 pF servo hold, the
fault again gave no figure at any corner: the outputs latched 686 mV above VG_REF at slow_cold and
443 mV below it at fast_hot, where the check stopped the bench, and at tt the reset transient
stopped on 'timestep too small' at the electrode's internal node, so no operating point was reached.

## 35 Start-up at the crossings

The crossings record (`make crossings`) after notes 28 to 33 has every operating-point bench, thd
and function with figures at all ten corners, the gates within 18 mV of VG_REF. The startup bench
stops at four: at ss 1.32 V 0 C and at ff 1.32 V 70 C with wcs passives ngspice had not finished after
30 minutes, and at fs 1.2 V 27 C and at ss 1.08 V 0 C with bcs passives the step collapsed at the gain
register (q0 and rst_i) near the end of the power-on hold. Before the current tolerance of note 33
the same bench held at all ten crossings with the former servo, so the tolerance was the first
suspect. With the truncation-error factor at 1 in its place, the bench passed all four of them in
scratch copies of their decks (7.42 uA at fs 1.2 V 27 C, 7.08 at ss 1.08 V 0 C with bcs passives,
7.54 at ss 1.32 V 0 C, 8.99 at ff 1.32 V 70 C with wcs passives, each in about ten minutes) and gave
the same figures as before at tt, slow_cold and fast_hot. The crossings record was then made again.

## 36 Register flow floorplan and DRC

With a 40 um core the flow stopped at the power grid (PDN-0185), because the kit's TopMetal1
stripes need about 54 um of core width. The register is placed in a 70 um core on a 120 um die,
which leaves the power ring its margin. On the routed block the kit's minimal KLayout deck reported
14 errors, all global density rules (Activ, GatPoly, Metal1 to Metal5 and TopMetal1), and density
fill in the flow cleared only TopMetal2. Those rules judge the whole chip after fill, so the flow
runs the deck with them left out and counts every other rule.

## 37 Register benches in Icarus

Icarus rejects the kit's Verilog library as a whole (ifnone with an edge-sensitive path, in cells
the register does not use), so the logic bench passes it the models of the used cells alone. In
the first runs the RTL flops stayed unknown, because a variable initialised to 0 at time 0 gives
Icarus no falling edge on rst_n; the testbench now drives reset low at 1 ns.

## 38 Common-mode conversion in the model

The model's first CMRR function passed a common-mode input through each side's differential half
circuit and took the difference of the two outputs. For a PR mismatch of 6 % a side it gave 47 dB at
1 kHz, below the 75.5 dB that the transistors give at worst over 30 samples. The output loop holds
both outputs still for a common-mode input, so the gates follow the input through their own
C1 : C2 || PR : Cgate dividers, and only the difference of the two dividers is amplified. The
function now works that way, and the same mismatch gives 87 dB at 1 kHz and 61 dB at 50 Hz (model
record, `make model-records`).

## 39 Tests of small densities

pytest.approx has an absolute floor of 1e-12, so a test of a noise density in V^2/Hz passes for any
two values below it. A model test of the LNA input noise passed with the density wrong by nine
orders of magnitude. The model tests compare with a relative tolerance and no absolute floor.

## 40 Planted circuit faults

Three circuit faults are planted. The swapped sense of the LNA output loop stays a listed miss (note
34). The LNA feedback capacitors at twice their area move the model's gain and fail the gain row.
The PGA wired with its second and third enables crossed at the frontend level gives 55.71 dB at the
12 dB code, and the function bench fails with a gain error of 3.71 dB at tt (`signoff sim` on a
patched copy, LNA extracted).

## 41 Hunting of the stack start-up during supply ramps

The startup bench now prints, for each copy, how often the stack start-up in lna_ota fired (its
rescue node rising through half the copy's supply), how long it was on in all, and when it let go
for the last time. The figures from `signoff sim signoff/frontend.toml startup --corner C` (LNA core
extracted, other blocks schematic) are listed below. The third copy (rst_n on the supply) follows
the first exactly, because the power-on reset holds settle in both.

| Corner | 10 us ramp: firings, on, last release | 1 ms ramp: firings, on, last release | Tail current at 4.5 ms, each copy |
|---|---|---|---|
| tt | 1, 3.8 us, 9.8 us | 18, 146 us, 456 us | 7.80, 7.80, 7.80 uA |
| slow_cold | 1, 5.6 us, 13.3 us | 2, 359 us, 699 us | 5.84, 5.85, 5.84 uA |
| fast_hot | 1, 2.1 us, 7.7 us | 0 (on for 0.4 us from the start), 0.48 us | 10.87, 10.88, 10.87 uA |

With the fast ramp the start-up fires once while the supply rises and lets go within 4 us of the
end of the ramp at every corner. With the 1 ms ramp it acts while the supply lies between about
0.3 and 0.7 V: at tt it hunts, 18 times in about 0.45 ms, at slow_cold it stays on for most of
0.36 ms in two spells, and at fast_hot, where the stack fits at a lower supply, it is on only in
the first half microsecond. At every corner every copy reaches its state after the ramp: the gates
within 7.5 mV of VG_REF, at least 155 mV across the input quad and tails, and the tail current
counted. Every firing ends more than 0.3 ms before the power-on hold ends (1.0 to 2.5 ms), so
the hold, not the start-up, sets the state in which the chain is released.

The hunting cost only simulation time, but the start-up was pulling on the settle ties, which
already hold the gates at VG_REF while the settle tail units carry the stack. lna_ota now has a
settle port, and xsoff (1u/1u, beside xsin in the drawn core) holds the rescue node low while
settle is asserted, so the start-up acts only after the power-on hold. After the change
(`signoff sim signoff/frontend.toml startup --corner C`, LNA core extracted, DRC clean and LVS
match) no copy fires at any corner. The rescue node is above half the supply only in the first
0.05 us of the fast ramps and the first 0.4 to 5.1 us of the 1 ms ramp, while the supply is still
below the register's logic level. The tail currents are unchanged (7.80, 5.84 and 10.87 uA at tt,
slow_cold and fast_hot), and VG_REF now comes within 5 mV of its hold level 21, 29 and 15 us after
the 10 us ramp instead of 18, 23 and 14 us, since the start-up no longer charges it through the ties.

## 42 Recovery against the final level, and the release order

The recovery benches now judge each copy against its own final level (the mean of the last 10 ms
of the 300 ms run) instead of the level before the step, print the LNA output's recovery beside
the PGA output's, and carry a third copy (frontend_split, bench wiring only) whose PGA is released
200 us after its LNA. In the one mismatch sample at 18 dB that ran through (sample 2, tt, LNA core
extracted, `make recovery`), the copies came back within 1 % of their final level in 86.9 ms on
the pseudoresistors, 30.2 ms with a settle pulse releasing both amplifiers together, and 52.7 ms
with the LNA released first. Their LNA outputs came within the same band divided by the PGA gain
in 207, 124 and 134 ms, so the PGA output is back well before the LNA output, and in this sample
releasing the LNA first did not shorten the PGA's recovery. Each copy draws its own mismatch,
which also gave final levels 159 mV below, 48 mV above and 0.6 mV below the level before the
step, so the release order is judged from a run without mismatch.

Without mismatch (same bench, `signoff sim runs/recovery.toml recovery_18db --corner tt`, record
doc/recovery_matched.md) the copies return to within 0.1 mV of their level before the step, and
the PGA output is back in 66.8 ms on the pseudoresistors, 44.6 ms with both amplifiers released
together and 44.1 ms with the LNA released first. The release order moves the recovery by 0.5 ms
of 44, so the PGA's recovery is not set by the LNA's release step, and gain_ctrl and the settle
wiring stay as they are. What sets it is the electrode. The 50 mV step reaches the pin through
the double layer at about 300/347 of its size, and the rest follows as the double layer charges
through the charge-transfer resistance with a time constant of about 100 MOhm times 347 pF, 35
ms. Settle cannot clear a step that is still arriving. The LNA passes its high-pass share of that
tail, and its output needs 144 ms to come within 1.5 mV of its final level (the 12 mV band divided
by the PGA gain), while the PGA's own high pass brings the chain output within 12 mV in 44 ms.

Samples 1 and 3 stopped before the run began: the operating point failed in every method, and
the transient that ngspice then tries stopped on 'timestep too small' at the electrode's internal
node (xel_pa.mid). A transient operating point (optran, 50 ns steps over 20 us, with the startup
bench's 0.1 fA current tolerance) passed that point in all three samples in a 30 us trial. It
starts the power-on reset's timer from zero, though, so the hold runs on past the load edge that
sets the 18 dB code (edges are ignored during the hold), and the run without mismatch stopped at
1.49 ms on 'timestep too small' at copy c's electrode node, near the end of the hold (1.54 ms at
tt in the startup bench). It was not kept. Note 45 gives the cause of the failure and its fix.

## 43 Input-gate loop margin at the sf crossing

The crossings record gave the input-gate common-mode loop 48.4 degrees of phase margin at sf, 1.2 V,
27 C, below the 55 degrees of pm_lna_cm_in, while every locked corner had 76 degrees or more. The
loop is the servo's proportional path plus its integrator, whose zero is set by the hold capacitor
and xrh, a weak-inversion PMOS whose Vsg is the NMOS diode voltage of xdk. Slow NMOS raise that Vsg
and fast PMOS conduct more at it, so at sf the resistance is lowest and the zero rises to the
loop's unity gain (4.1 Hz there), where its phase lag is not yet undone. The hold capacitor went
from 10 pF to three 10 pF plates, which lowers the zero threefold without moving the DC balance:
the margin at sf is now 62.8 degrees (unity gain 2.5 Hz; 20 pF gave 56.4), and at the locked
corners 98.6 (tt), 125.1 (slow_cold) and 91.6 (fast_hot) degrees with the unity gain at 0.97, 0.20
and 3.9 Hz (`signoff sim`, lna_loops, LNA core extracted). The loop gain at 1 kHz, which sets the
conversion of common mode through the sources' mismatch, is unchanged (0.0004 to 0.0039). A
resistance that tracked a replica current would remove the spread itself; it was not tried.

## 44 Start-up run continued until the gate loop settles

The settled start-up bench (startup_settled) finished no corner, and its fast_hot run, the
shortest at 0.15 s, was stopped after 103 minutes. It carried a pulse source whose breakpoints
every 0.4 us held the step up to 4.5 ms, against the hunting of the stack start-up (note 21), and
the current tolerance of 0.1 fA of note 33. In a copy of that deck at fast_hot with a progress print
(one core), the run took 16 minutes for the first 0.5 ms, with steps of 7 to 12 ns, far below the
limit that the breakpoints set. The tolerance was the cost. With the truncation-error factor of 1
of the startup bench in its place and the breakpoints kept, the same copy reached 4.5 ms in 17
minutes and finished in 19. The breakpoints still cost about twice the steps of a run held to
0.25 us, because each of them cuts the next step to a tenth of the interval and the integration
order to one.

The bench now takes the startup bench's options, and the transient holds the step to 0.25 us by
its own limit: tran is given a print step of 0.25 us and no maximum step. The run pauses at 4.5 ms
(stop when time = 4.5m), and `set nostepsizelimit` before resume lifts the limit to a fiftieth of
the run, because ngspice sets the limit again when a transient resumes. The figures at 4.5 ms then
agree with the startup bench's to five digits at tt.

The first runs to finish, three times as long as the former ones at slow_cold and fast_hot,
showed that those were too short. Charging the gates to VG_REF during the hold lifts each
electrode pin by about 50 mV through C1, and the pins fall back through the electrode's 100 MOhm
with a time constant of about 35 ms. After the hold the gates follow them down, faster than the
gate loop can hold them, and the loop takes them back over the following seconds.
At fast_hot the gate common mode went to 38 mV below VG_REF at 35 ms, overshot to -8.8 mV near
0.15 s, where the run used to end, and settled at -11.5 mV. At slow_cold it went to 56 mV below
VG_REF at 140 ms and stood more than 50 mV below from 65 to 333 ms, and at 1.5 s it was still at
-8.9 mV and rising by about 15 mV/s, on its way to +0.6 mV. The runs now last 6 s (slow_cold), 2 s
(tt) and 0.5 s (fast_hot), and each copy also prints its largest excursion and its least margin
over the settling.

In `make startup-settled` (LNA core extracted) every corner finished on one core, in 7.9 minutes at
tt, 18.4 at slow_cold and 6.9 at fast_hot. The gates settle at -0.75, +0.58 and -11.5 mV from
VG_REF, as the operating points of R18 give them, after excursions to -33, -56 and -38 mV, and the
input quad and tails keep at least 110 mV (slow_cold) throughout. The record first showed no value
for most figures, because signoff lists only the first thirty figures of a run on its line and
counts the rest ('and 98 more'). scripts/runs_report.py now reads the figures left out from each
corner's run.log, in the folder that signoff names.

With the 30 pF servo hold (note 43) the integrator's zero is three times lower, and at 6 s the
slow_cold run still stood 6.4 mV from VG_REF, rising by 2.8 mV/s. The runs now last 15, 5 and 1.5 s
(slow_cold, tt, fast_hot), and slow_cold takes about 35 minutes. The gates then settle at -0.75,
+0.22 and -11.5 mV with at most 0.18 mV/s of drift left, after excursions to -37, -61 and -50 mV,
and the input quad and tails keep at least 106 mV (slow_cold) throughout.

## 45 Operating points of the recovery benches

The recovery benches solve one operating point for three copies of the chain at time zero, with
rst_n low, and had no starting values. In samples 1 and 3 at 18 dB (tt, LNA core extracted) direct
Newton, gmin stepping, source stepping and the transient operating point all failed, and every node
of the three copies was left at NaN. The same sample 1 converged by gmin stepping in 6 s with copy a
alone and in 16 and 17 s with two copies, so the copies fail together where none fails alone.
Starting values of the released state (those of the single-copy benches) did not help: sample 1
failed again after 13 minutes. From the operating point with rst_n low, direct Newton still
diverged to NaN in sample 1 at 0 dB, in copies a and c, and every fallback then failed too, while
the same start without the direct Newton (option noopiter) converged by gmin stepping in 29 s. At
18 dB sample 1 also failed with noopiter, because its gain pins were high at time zero and the
start had them low, which puts the node between the D and reset devices of each flop's input gate
1 V from its level. With the flop levels of high pins in the start it converged, in 39 s, and in
27 s without the direct Newton.

scripts/op_guess.py now also writes the starting values of the recovery benches: the operating point
with rst_n low at each corner, the first point of its sweep, as nodesets for each copy, with the
second register of the split copy started as its first. The 18 dB bench sets up its code 50 us
before the load edge, so both benches start with the gain pins low, and both skip the direct Newton.
Every copy's state from reset is checked 0.1 ms before the step, with the limits of the
operating-point benches, and the run stops without a figure if any copy is wrong. All six runs of
`make recovery` (tt, three samples at each setting, LNA core extracted) then ran through and printed
every figure, in 2.8 to 3.0 minutes each with two runs at a time. Every copy held its code with at
least 164 mV of drain margin and its LNA gates and outputs within 7 mV of VG_REF. Sample 2 at 18 dB,
which had run before without starting values, repeats its PGA-output figures within 0.8 ms and its
LNA-output figures within 2 ms, the spread that a different start makes on the slow tail. The run
without mismatch, made again from the same start, repeats the chain-output figures of note 42
within 0.05 ms and the LNA-output figures within 1.3 ms.

The record was made again once lna_ota had its settle port (note 41) and the servo its 30 pF
hold (note 43). The new devices change the order of the mismatch draws, so the samples are new
ones. The pseudoresistors bring the chain output back within 1 % of its final level in 41 to 45 ms
at 0 dB and 64 to 80 ms at 18 dB, a settle pulse in 4.5 to 7.4 ms and 44 to 54 ms, and the LNA
released first in 0.3 to 8.3 ms and 35 to 67 ms. Across samples the copies differ in their own
mismatch, so the release order is still judged from the record without mismatch, which now gives
66.6, 44.6 and 43.9 ms (note 42).

## 46 Loops measured at their equilibrium

The loop benches took their AC operating point from the last point of a 0.6 ms reset transient.
A loop of the wrong sense latches in that transient, so the swapped-sense fault (note 34) left
nothing to measure. Its equilibrium with the outputs at VG_REF still exists, because the
difference-difference pairs balance there whatever their sense, and Newton finds it from nodesets
at those levels. The loop benches now take only the register's nodes from a 6 us reset transient
(rst_n released at 2 us, a load edge at 4 us) and solve the rest from the guessed levels of
benches/guess_*.inc, then check the state as before. Without the fault the figures of lna_loops are
those of the last whole run to the second decimal (tt, slow_cold and fast_hot, schematic leaves).
With it the state check passes and the output loop's margin reads -107, -101 and -107 degrees, so
the fault is caught by pm_lna_cm_out.

## 47 Drawing the LNA's network and loop amplifiers

- The kit's guard-ring routine repaints the substrate type inside the box it is given. In
  lna_network the n-well ring of each settle tie was drawn before the substrate ring around it, so
  the second ring turned the well's n tap into a p tap. The substrate ring is now drawn first and
  the well ring inside it after.
- The pseudoresistor devices (0.15 um wide) placed their gate contacts so close to the source and
  drain metal that the kit deck reported M1.b. The generator is called with the poly contact
  moved 0.36 um out from the gate, in lna_network and lna_gate_servo alike.
- The hold capacitor of note 43 (three 10 pF plates) cannot be drawn: the kit deck limits one MIM
  device to 5625 um2 (MIM.g), about 8.4 pF. The hold is four plates of 70.14 um a side, 7.4 pF
  each and 29.5 pF in all, and the schematic follows the drawing. The servo's row held at every
  corner with them (cm_in 99.69, 123.9 and 93.94 deg at tt, slow_cold and fast_hot, from
  `signoff run signoff/lna_gate_servo.toml`, leaf extracted); the sf crossing of note 43 was not
  run again.
- lna_cmfb_stage1 has two substrate rings, one about the resistor array and one about the mirror.
  Joined only through the substrate, they did not make one vss net for LVS; a Metal1 strip on each
  side now joins them.
- Nodesets by name named nets that an extracted leaf does not have: a net inside a sub-instance,
  such as a resistor unit's middle node, becomes INSTANCE_NET in the extraction, so a nodeset named
  a node that one of the two views lacks. scripts/op_guess.py left out every net inside a sub-instance of a
  drawn leaf, and those nets were solved from the rest; note 51 gives them the extraction's name
  where every view draws the leaf.

## 48 Plain decks that stop in the transient

benches/plain_powerup.sp and benches/plain_reset.sp run the front end as a user's deck would, with
the kit's models, the configuration's options and no nodesets, step limit or integration options
(`signoff sim runs/plain.toml BENCH`, the LNA's five leaves extracted). The power-up deck ran to
the end at tt and fast_hot (gain 40.24 and 40.25 dB, LNA and gate common mode within 12 mV of
VG_REF) and stopped with 'timestep too small' at slow_cold at 2.0003 ms, as the power-on reset
tripped. The reset deck found its first operating point in all 90 runs (30 samples at each of tt,
slow_cold and fast_hot), every one of them only after gmin stepping. In slow_cold sample 20 gmin
and source stepping failed too, and ngspice's last resort, a pseudo-transient operating point,
left VG_REF at 0.22 V and VCM at 0.28 V where they settle at 0.40 and 0.54 V; that run then
stopped at 2.18 ms. Two more runs stopped in the transient at a pin edge: tt sample 3 at the gain1
edge (0.9 ms) and slow_cold sample 12 at the load edge (1 ms). Each stop names the electrode's
internal node, the first unknown in the matrix, and with the deck's lines reordered the first
unknown of the bias took its place: Newton failed on every node at every step size down to
2.5e-18 s, not on one.

Three attempts, each on the stopping slow_cold power-up deck:

1. The settle lines through 5 MOhm, so their released edges take about a microsecond (the
   review's likely cause): the stop moved from 2.0003 to 2.0015 ms and came before the settle
   lines moved, at the trip of the power-on reset.
2. Six variants of the power-on reset (no latch, a latch of 0.15/200 um, no hold capacitor on
   det, 200 fF more on det, a starved NOR with 600 fF on its output so rst_i ramps over tens of
   microseconds, and the last two together): three ran to 2.2 ms, three stopped 20 to 60 us
   later as the settle lines were released.
3. A settle driver, a weak inverter (0.15/20 um PMOS, 0.15/80 um NMOS) into 150 fF on each line,
   ramping in 0.7 to 0.9 us at every corner, with each of the six resets: all six stopped, two
   of them at 17 us while the bias started, far from any edge.

A stop that moves with every change anywhere in the circuit is not the settle edge. Two
diagnostics, not adopted: with abstol at 10 pA instead of 1 pA the deck ran through the trip and
the release, which points at a current tolerance at the level of the gates' picoampere currents;
with the kit's rppd and rhigh models replaced by linear resistors three of four stopping decks
ran and the fourth stopped later, at 2.02 ms. A looser abstol would leave the picoampere currents
that set the LNA gates unconverged, so it is no fix. None of the three changes went into the
circuit, and both decks stand in the pending list with these runs as their reason.

Run again with the C1 rows of note 50 (`make plain`, doc/plain.md), the power-up deck still ran
to the end at tt (40.24 dB) and stopped at slow_cold at 2.0003 ms, and now also stopped at
fast_hot, at 1.0097 ms, the trip of the power-on reset there, where it had run before. The reset
deck stopped in 4 of 90 runs: tt sample 3 and slow_cold sample 30 at the gain1 edge (0.9 ms),
slow_cold sample 12 at the load edge (1 ms), and slow_cold sample 20, again after the
pseudo-transient first operating point, at 2.17 ms. Every first operating point needed gmin
stepping. That a change of the plate order alone moves a stop from one corner to another is one
more sign that no single edge is the cause. The decks also printed zeros for the levels that a
stopped run never reached; they now print no figure after a stop and exit with an error.

## 49 Two benches that lost their leaves' names

With the LNA's leaves extracted, two benches of signoff/frontend.toml gave no figure. pga_loops
named its PGA network instance xnet, as lna.spice names the LNA's network, and the extracted
netlist's renaming of nets inside a drawn leaf's sub-instances (xnet.xrp.mid to xnet.xrp_mid)
also took the PGA network's pseudoresistor nets, so ngspice stopped on a nodeset. The instance is
now xpnet, and its nodesets were written again by `make guesses`. The model bench found the
servo's sinks and sources by their drain on drive_p and drive_n; the drawn servo has the sinks'
drain and source the other way round, so it found none. It now takes the device with drive_p or
drive_n on either terminal. Both benches ran again at tt with the leaves extracted
(`signoff sim signoff/frontend.toml pga_loops model --corner tt`): 74.78 and 97.65 deg, and a
model noise error of 0.47 dB.

## 50 The C1 array that gave one side more vss

In the whole run with the LNA's five leaves extracted, the CMRR row fell from 77.4 to 92.1 dB
(30 samples at tt, leaves as schematics) to 71.2 to 75.3 dB, a narrow spread that pointed at a
systematic term. `signoff sim signoff/frontend.toml cmrr --corner tt --samples 8`, on copies with
one leaf at a time taken back to its schematic, gave 81.5 to 89.0 dB with the network as a
schematic, 75.6 to 78.2 dB with lna_ota, 72.5 to 75.1 dB with the servo, and 73.0 to 74.8 dB with
all five extracted. In the extracted network gate_p had 116.0 fF to vss and gate_n 110.2 fF,
though the two gate nets had the same area and perimeter on every layer. The cause was the C1
pattern p n n p / n p p n / p n n p: no row of it is its own mirror image with the sides swapped,
so side p took the four corners of the array, with eight plate edges on the vss dummy ring against
six of side n, and the middle column gaps were n n, p p, n n. The 5.9 fF difference at the gates,
about 1.3e-4 of C1, turns a common-mode input into a differential one at about -78 dB.

The rows are now n p n p / p p n n / n p n p: each row mirrors onto itself with the sides
swapped, so both sides have the same neighbours and the same edges on the ring, and the six
plates of each side still share the array's centre. The gates now differ by 0.28 fF to vss, and
the same eight-sample run gave 81.3 to 90.3 dB with all five leaves extracted. The inputs still
differ by 4.4 fF to vss (in_n's line runs nearer the bottom dummy strip), against the electrode's
300 pF, which leaves it near -96 dB. The planted fault still moves one plate of side p (second
column of the middle row) to the gate_n line.

## 51 A mismatch sample whose operating point lost its pseudoresistor nodes

After the C1 rows of note 50 were drawn, the whole run's CMRR bench gave no value in tt sample 29
of 30: the reset transient ran, but the operating point from its last point failed Newton, gmin
stepping, source stepping and the pseudo-transient fallback ('timestep too small', the electrode's
internal node reported). The change in the extracted netlist had changed the sample's draw, not
the circuit's state. The operating point started from the transient's last point at every node
but the twelve inside the LNA network's two pseudoresistors, which note 47 had left out because
the schematic names them xrp.mid and the extraction xrp_mid. Those are the highest-impedance
nodes of the chain, and Newton started them at zero. With nodesets on the twelve, taken from the
same transient point, the same deck converged at once and gave 83.6 dB.

scripts/op_guess.py now names those nets as the view of every configuration that runs the bench
names them: the extraction's name for the benches that only frontend.toml, the run
configurations that include it and lna_network.toml run, all with the network drawn. lna_loops,
which the loop amplifiers' configurations also run with the network as a schematic, still leaves
them out and solves them from the guessed levels, as before. `signoff sim signoff/frontend.toml
cmrr --corner tt --samples 30` then ran every sample without a gmin or source-stepping failure
in either operating point, 76.6 to 93.0 dB, with the LNA's five leaves extracted.

## 52 First-stage common mode under tail imbalance

The PMOS tail is 50 fixed units from vbp and 20 controlled units, and the NMOS tail 70 units from
vbn, so the first-stage loop must carry every mismatch between the two bias lines. Its sense
pairs give about 15 uS from the first-stage common mode to the tail current, which moves the
TCR stage's outputs about 5 mV for each percent of imbalance. The NMOS inputs sit at their gate
level, with 130, 95 and 43 mV past Vdsat at slow_cold, tt and fast_hot, so about 20 % of
imbalance puts them in triode, and in triode the loop gain falls and common mode turns into
differential signal. The tail_balance bench moves the NMOS tail's gate 8 mV either way (about
20 %) and prints the input devices' margin past Vdsat from the extracted core's fingers. With
+8 mV the outputs sat 94 mV (tt), 152 mV (slow_cold) and 58 mV (fast_hot) below VG_REF and the
NMOS inputs sat 2.4, 6.4 and 30.6 mV past the edge of saturation (`signoff sim signoff/frontend.toml
tail_balance`, LNA leaves extracted). In a 40-sample cmrr run at slow_cold with seed 7, sample
26 stopped on the state check with 94 mV across an NMOS input pair; its deck, run again with the
input devices' Vdsat printed, put the first-stage outputs 138 mV below VG_REF and the NMOS inputs
5.6 and 6.4 mV past the edge of saturation, so the CMRR row fails at slow_cold.

Three changes to lna_cmfb_stage1 were tried, each a second path to the controlled tail that
raises the loop's gain at DC while its unity gain stays near 1 MHz:
- a difference-difference pair integrating on an 8 pF node, trimming the tail diode's current
  through a 100 nA NMOS against a 100 nA PMOS unit, with quarter-width reference devices that
  set the target about 40 mV above VG_REF;
- the same with the hold node loaded by a weak diode, so that the DC gain is about 40 (and 10)
  times that of the fast path, with and without the raised target;
- a lag in the fast path: the sense diode's voltage through 16 rhigh units and 8 pF to a
  ten-unit copy, balanced by ten vbp units.

Each met the electrical aim. With the NMOS tail gate 8 mV either way the outputs moved 2 to
13 mV from their balanced level, against 80 to 147 mV before, the NMOS inputs kept at least 52 mV past Vdsat at fast_hot and
158 mV at slow_cold, and the first-stage loop kept 72 to 75 degrees at fast_hot (tail_balance
and lna_loops, the amplifier as a schematic, the other leaves extracted). Each failed in the
mismatch run. In 40-sample cmrr runs Newton failed from the reset state or from the
transient's last point in 5 of 40 runs at slow_cold (first change), 5 of 120 at the three
corners (second change, gain 40 and raised target), 7 of 120 (gain 10, raised target), 2 of 80
at tt and slow_cold (gain 10, no raised target) and 2 of 80 at tt and slow_cold (third change). ngspice's
fallback then found the circuit in settle, and the state check stopped those runs, so the cmrr
row would have no value. The present circuit has no Newton failure in 160 runs (the same two
corners, two seeds). Leaving the first-stage outputs and the hold node without nodesets, gear
integration, and 1 TOhm or 10 TOhm from every node to ground moved the failures to other samples
but did not remove them. The circuit is unchanged; the tail_balance row and the CMRR row, unmet
at slow_cold, stand pending.
