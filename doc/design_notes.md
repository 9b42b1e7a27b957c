# Design notes

Each entry is a design failure met while building the front end, with its cause and its fix.

## 1 Register state in AC and noise benches

An AC or noise analysis starts from an operating point, and the gain register's flops have two
stable states there. A nodeset on the flop outputs alone was lost when ngspice fell back to gmin
stepping, and the register came up in the other state. The benches now set the nodeset on both
latch nodes of the slave (net5, net2) and on the output inverter (net1, Q), so the direct Newton
solution converges to the intended code. Transient benches load the code through gain_ctrl with
real edges instead.

## 2 VG_REF level

The plan put the centre of the TCR stack at 0.45 to 0.57 V. The kit's sg13_lv NMOS has a low
threshold: a 140 um by 1 um input device carries 3.5 uA at a Vgs of about 0.145 V at tt. The stack
centre, made by the replica branch, sits near 0.3 V instead. The replica tracks it over corners,
so only the levels changed, not the scheme.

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
first stage (note 4), and the PGA adds 0.2 dB. C2 is now 275 fF (C1/C2 = 108), which centres the chain
at 40.05 dB at tt and 39.8 dB at fast_hot.

## 6 Second operating point of the LNA

The LNA has a second stable state with the gates near 0.1 V. The NMOS pair starves, the first-stage
outputs rise to the PMOS source node, and the PMOS inputs leave saturation with a Vsg near 0.65 V. Their
gate current, about 1 nA at that Vsg, then holds the gates against the gate servo, which can deliver
only tens of pA. The operating-point solver found this state whenever it fell back to gmin stepping.
Two changes remove it. The local loop now acts on the PMOS tail (two halves with their gates on the
first-stage outputs), so a starved NMOS pair also throttles the PMOS pair. A stack start-up senses the
PMOS inputs leaving saturation (ps meeting the first-stage outputs) and pulls both gates up through
two NMOS followers that are off by 0.4 V in normal operation. A first version sensed a collapsed NMOS
tail instead, which also happens with the gates high after a slow supply ramp, and it then pulled the
gates further up.

## 7 Gate servo currents

The servo's sources and sinks idled at about 30 and 57 pA at tt and 200 and 270 pA at fast_hot, while
the net gate current that they must carry is a sink of 26 pA at tt and 78 pA at fast_hot (the PMOS
input gate current flows into the gate node). Their shot noise was 2.5 uVrms at the input at tt and
6.4 uVrms at fast_hot. The sources now idle at a tenth of their former current and the sinks are
sized so that the servo balances near the tt gate current. The servo share is 1.4 uVrms at tt. The
gate common mode sits 17 mV below VG_REF at tt and the loop's unity-gain frequency is 1.8 Hz, because
both follow the net gate current, not the sizes.

## 8 Operating points and the gain register

Direct Newton iteration fails on the whole front end from a cold start, and ngspice then falls back to
gmin stepping, which drops every nodeset. The flops of the gain register then came up in either state,
and an AC bench at the 0 dB setting measured the 18 dB gain. Two causes were found. The bootstrap
capacitors of the pseudoresistors had their 55 mOhm series resistor (inside the kit's cap_cmim model) on
the gate node, whose only other conductance is gate tunnelling near 1e-15 S, and the sum of the two
conductances lost the small one. The capacitors are now turned round, with the series resistor on the
low-impedance terminal. Newton still needs a start near the solution, so every operating-point bench
includes a nodeset for every latch node of the register (benches/code*.inc) and for every analog node
(benches/guess_*.inc). The analog guess is the operating point with rst_n low, where nothing is
bistable, written per corner by scripts/op_guess.py and picked in the deck by the corner's supply.

## 9 Operating point at slow_cold

At slow_cold the operating point still fails to converge with the tunnelling elements that set the DC
level of the pseudoresistor gates, whose conductance falls to about 1e-17 S when cold. ngspice falls
back to a transient start and lands on a false solution with vb_prg near 20 mV. With 100 GOhm resistors
in place of the tunnelling elements the same deck converges directly. The op-based rows at slow_cold are
pending until the gate bias path is a replica-biased element of about 1e-11 S.

## 10 VG_REF during slow supply ramps

During a 1 ms supply ramp VG_REF rose to within 60 mV of vdd until about 40 us after the ramp, and the
settle switches charged the LNA gates to that level. Released 50 us after the ramp, the gates were left
near 1.1 V. The startup bench now releases rst_n 200 us after the ramp, and the datasheet requires rst_n
to stay low for 200 us after the supply is up.
