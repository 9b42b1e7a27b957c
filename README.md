# Neural Recording Front End

One channel of an implantable multichannel neural recording chip in IHP SG13G2, built from
sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). An electrode signal is AC-coupled
into a capacitive-feedback low-noise amplifier (LNA) of 40 dB with a tail-current-reuse input
stage, followed by a programmable-gain amplifier (PGA) of 0, 6, 12 or 18 dB that drives the 2 pF
sampling capacitor of a later SAR converter. A constant-gm reference with a start-up circuit
biases both amplifiers, and a two-flop register applies the gain and settle pins.

```
          C1 45p                 C2 428f || PR 10G              Cin 1..8 x 500f    Cf 500f || PR 4G
 in_p --||--+--------+-----------------+--------+      +--||--+----------+-----------+-----+--> out_p
            |  gate  |     lna_ota     |        |      |      |  pga_ota |  pga_cmfb |        (VDD/2,
 in_n --||--+ servo  +  TCR + PMOS pair, +----------+----||--+----------+-----------+-----+--> out_n  2 pF)
            |(cm_in) |  Miller, cm_out  |             units switched on the driven plate
            +--------+-----------------+                          ^ en1..en3
   bias: constant-gm (rppd), start-up, VG_REF, VCM, PR replicas    gain_ctrl: gain[1:0], load, rst_n, settle
```

## 1 Quick start

On a machine with ngspice 45, the IHP SG13G2 kit under `PDK_ROOT` and the `signoff` command:

```
make          # the drawn leaves' GDS, every bench once at tt, then the table of results
make test     # unit tests of the measurement scripts, then signoff run on each configuration
```

The layouts also need Magic and KLayout (section 6), and the gain register needs Icarus Verilog,
Yosys and OpenROAD-flow-scripts under `FLOW_HOME` (section 8). Both commands first set up a Python
virtual environment in build/venv with numpy, scipy, pytest and matplotlib from PyPI, because a
system python3 may refuse `pip install` (PEP 668); they need python3 with its venv module.

The datasheet is doc/datasheet.md. After `make test`, `make plots` redraws its curves from that
run.

`signoff` is the project's sign-off tool and is needed to run either command. It judges every
row of signoff/frontend.toml at every corner; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is listed in
signoff/pending, which `make test` prints. `.ci/run` installs what the tests use and runs
`make test`.

## 2 Results

The table below gives the rows of the specification from the last whole run, `.ci/run` on a clean
clone with a PATH of system directories only (17.8 minutes on 8 cores): `signoff run` on
signoff/frontend.toml, which ends SIGNOFF OPEN because its tail_balance row is unmet and pending,
and on the five leaf configurations, each ending SIGNOFF PASS. Every bench of frontend.toml simulates the
LNA's five leaves (lna_ota, lna_network, lna_gate_servo, lna_cmfb_out, lna_cmfb_stage1)
extracted from their layouts, capacitance only; the PGA, the bias, the power-on reset and the
register are schematics, and the wires between blocks are estimated loads. Each figure is the
worst over the corners unless a corner is named. Every bench that takes an operating point checks
the state that it reaches from reset (section 7), and every one reached it at every corner and in
every sample.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| noise from the electrode source, 300 Hz to 7.5 kHz | at most 5 uVrms | 3.70 (3.54 pins driven) | 3.44 | 4.72 | met |
| NEF, on the LNA current (stretch, tt) | at most 3 | 5.25 | | | missed, stretch |
| gain at 1 kHz, 0 dB setting | 39 to 41 dB | 40.12 | 40.15 | 40.03 | met |
| low corner, 18 dB setting | at most 300 Hz | 101 | 83 | 157 | met |
| high corner, 18 dB setting | at least 7.5 kHz | 14.2 k | 11.1 k | 18.1 k | met |
| THD, 5 mVpp at 1 kHz | at most 1 % | 0.27 | 0.25 | 0.28 | met |
| CMRR at 1 kHz, worst of 30 samples | at least 60 dB | 76.6 (30 of 30 samples) | 78.9 (30 of 30) | 70.5 (30 of 30) | missed at slow_cold, pending |
| supply current (tt) | at most 22 uA | 13.8 | | | met |
| phase margin, LNA differential loop | at least 55 deg | 93.1 | 93.6 | 92.5 | met |
| phase margin, LNA output and local loops | at least 55 deg | 91.8 | 100.6 | 78.5 | met |
| phase margin, LNA input-gate loop | at least 55 deg | 98.6 | 125.0 | 91.4 | met |
| phase margin, PGA differential loop | at least 55 deg | 74.8 | 76.2 | 73.1 | met |
| phase margin, PGA common-mode loop | at least 55 deg | 97.7 | 98.1 | 97.1 | met |
| LNA tail current after 10 us and 1 ms ramps and without reset | at least 3.5 uA | 7.78 | 5.82 | 10.84 | met |
| gain error of the whole chain, all codes (tt) | at most 1 dB | 0.19 | | | met |
| gain error of the whole chain, all codes | at most 1 dB | 0.19 | 0.22 | 0.10 | met |
| register bench failures, RTL and cell netlist (Icarus, no corner) | at most 0 | 0 | | | met |
| register outputs unknown after reset (Icarus, no corner) | at most 0 | 0 | | | met |
| register worst setup or hold slack, routed, slow and fast Liberty, 5 % derate | at least 0 ns | 199.89 | | | met |
| register DRC, antenna and unrouted nets after routing | at most 0 | 0 | | | met |
| model noise against the transistors' .noise (model bench) | at most 1 dB | 0.46 | 0.46 | 0.69 | met |
| first-stage inputs past Vdsat, NMOS tail gate 8 mV high and low (tail_balance, own row) | at least 0 mV | -2.4 | -6.4 | -30.6 | missed, pending |
| planted fault: swapped sense of the LNA output loop | caught by pm_lna_cm_out | -106.8 | -100.5 | -106.9 | caught |
| planted fault: LNA feedback capacitors at twice their area | caught by gain | 34.23 | 34.25 | 34.16 | caught |
| planted fault: PGA enables 2 and 3 crossed | caught by function | 3.69 dB error | 3.72 | 3.60 | caught |
| planted fault: third decoder enable as an OR | caught by logic_bench | 876 failures | | | caught |

The CMRR row fails at slow_cold in a mismatch sample whose NMOS tail runs about 20 % or more above
its share of the PMOS tail: its NMOS inputs reach triode. A 40-sample cmrr run at slow_cold
(`signoff sim signoff/frontend.toml cmrr --corner slow_cold --samples 40 --seed 7`, LNA leaves
extracted) drew one, sample 26: its first-stage outputs sat 138 mV below VG_REF, its NMOS inputs
5.6 and 6.4 mV past the edge of saturation (94 mV across them), and the bench stopped on its state
check with no figure. The 30-sample runs above draw none that far out. The row stands in signoff/pending (design note 52).

The rows of the leaf configurations come from the same run; each simulates its own leaf extracted
and the other leaves as schematics.

| configuration and row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| lna_ota.toml, differential margin of the drawn core in the LNA loop | at least 55 deg | 93.1 | 93.6 | 92.4 | met |
| lna_network.toml, chain noise from the electrode source, network drawn | at most 5 uVrms | 3.74 | 3.44 | 4.87 | met |
| lna_gate_servo.toml, input-gate loop margin, servo drawn | at least 55 deg | 99.7 | 123.9 | 93.9 | met |
| lna_cmfb_out.toml, output loop margin, amplifier drawn | at least 55 deg | 108.1 | 101.4 | 108.5 | met |
| lna_cmfb_stage1.toml, first-stage loop margin, amplifier drawn | at least 55 deg | 92.0 | 102.8 | 78.3 | met |
| planted fault: floating dummy gate in lna_ota (lna_ota.toml) | caught by lvs | | | | caught |
| planted fault: one C1 plate of side p on gate_n (lna_network.toml) | caught by lvs | | | | caught |

The register rows (section 8) and the model row (section 9) are commands that the same run makes;
the register's rows have no process corner. Each planted fault is judged by that run on a patched
copy, and the figures given for the caught faults are those of the copy's run in that same run
(build/signoff/frontend/faults). The mismatch record, doc/mismatch.md (`make mismatch`), lists
the cmrr bench's 30 samples at each corner from the same run. The other records kept outside CI, doc/crossings.md (`make crossings`),
doc/recovery.md and doc/recovery_matched.md (`make recovery`), doc/pr_harmonics.md (`make
harmonics`) and doc/startup.md (`make startup-settled`, the startup ramps run on until the gate
loop settles), were made with the LNA core extracted and the other blocks as schematics, before
the LNA's network and loop amplifiers were drawn, and were not run again with them drawn. The plain decks
(section 7) were run again with the five leaves drawn.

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

## 4 Operating sequence

In normal operation rst_n is high and settle is low, and a rising edge of load captures gain1:0.
Asserting settle, or taking rst_n low, ties the LNA gates to VG_REF, the PGA summing nodes to VCM
and each output pair together, which clears an overload. While either is asserted the VG_REF
follower runs at 2.2 uA instead of 0.2 uA. Loaded by both LNA gates, it then brings VG_REF from
ground to within 5 mV of its level in 30 us or less at every corner (23.3, 29.5 and 15.2 us at tt,
slow_cold and fast_hot, startup bench of the last whole run, the LNA's five leaves extracted), so
a settle or reset pulse during operation should last at least 50 us.

At power-up the power-on reset holds the gain register at 0 dB and the chain in settle. Its timer
starts when the bias reference starts, so rst_n may be tied to vdd, and a reset pulse at power-up
needs no minimum width. Load edges during the hold are ignored. The hold ends at the times below,
measured by the startup bench of the last whole run (the LNA's five leaves extracted) from the start of the supply
ramp.

| supply ramp | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 us | 1.54 ms | 2.00 ms | 1.01 ms |
| 1 ms | 1.96 ms | 2.50 ms | 1.37 ms |

The hold is timed, not tied to the supply level. After a ramp slower than 1 ms it can end while the
supply still rises, which was not simulated, so rst_n should then be held low until the supply is up.

## 5 Blocks

Each block is one hand-written SPICE subcircuit in cells/, with the reason for each size beside
the device. The level lna.spice wires the LNA's five leaves; pga.spice holds the PGA's capacitor
array, pseudoresistors, switches and estimated wire loads; frontend.spice joins the blocks and
carries the estimated loads of the wires between them, each with its reason, until the channel is
assembled.

| cell | content |
|---|---|
| bias | constant-gm core on rppd with start-up, four-unit mirror lines vbn and vbp (100 nA a unit), VG_REF as the centre of two stack replicas with a follower boosted during settle, VCM, PR replica biases |
| lna_ota | TCR input quad (70 um by 2 um devices), PMOS tail of 50 fixed and 20 controlled units for the first-stage common-mode loop, stack start-up held off during settle, PMOS source-coupled second stage, Miller capacitors with nulling resistors |
| lna_cmfb_out | output common-mode loop, difference-difference PMOS pairs |
| lna_cmfb_stage1 | first-stage common-mode loop: difference-difference PMOS pairs comparing the TCR stage's outputs with VG_REF, degenerated by rhigh, mirrored to the 20 controlled units of the 70-unit tail |
| lna_network | C1 (six 7.5 pF plates a side), C2 (two 214 fF units a side), both pseudoresistors and the three settle ties (gates to VG_REF, outputs together) |
| lna_gate_servo | integrating input-gate common-mode loop: current sinks on a lifted source node, set by a 30 pF hold node and the sense pair, and idle current sources |
| pseudores | two back-to-back PMOS pairs, each gate driven by a replica-biased NMOS follower from its own outer terminal |
| pga_ota, pga_cmfb | two-stage Miller PGA amplifier with an NMOS input pair, and its output common-mode loop |
| pga_switch, settle_switch | transmission gates |
| gain_ctrl | two sg13g2_dfrbpq_1 flops, the settle gate and the thermometer decoder, from the kit's standard cells |
| por | power-on reset: a 1 nA timer on 2.6 pF from the vbp line, a latched trip inverter, and the gate that combines it with rst_n |

## 6 Layouts of the LNA leaves

The LNA is drawn as five leaves, each by its own Magic script in layout/ that places the kit's
device generators (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim) and wires them with explicit
straps, tracks and risers. The scripts share one file of drawing primitives, layout/draw.tcl.
`make gds` runs each through the kit's magicrc, and layout/rhigh_implants.py adds the nSD and
EXTBlock layers that Magic leaves out of an rhigh. The GDS files go to build/gds and are never
committed. `make png` redraws the figures with layout/render_png.py (KLayout in batch mode).

Each leaf has a configuration of kind analog in signoff/ with its locked row, and every bench of
signoff/frontend.toml simulates all five extracted (capacitance only). The levels lna.spice,
pga.spice and frontend.spice stay schematic levels that the benches include, so the loop benches,
which wire lna_ota, the loop amplifiers and the network themselves, also get every leaf extracted.
The figures of the leaves' own runs are listed below, from `signoff run` on each leaf's
configuration in the last whole run (section 2). Area is that of the drawn cell, wiring the sum of
the extracted wiring capacitance; every leaf has zero errors in the kit's KLayout DRC deck (one
thread) and matches its schematic in LVS.

| leaf | area (um2) | wiring (fF) | devices | row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| lna_ota | 32,676 | 716 | 26 | differential margin (deg) | 93.1 | 93.6 | 92.4 |
| lna_network | 115,853 | 1,380 | 42 | chain noise (uVrms) | 3.74 | 3.44 | 4.87 |
| lna_gate_servo | 36,791 | 542 | 38 | input-gate loop margin (deg) | 99.7 | 123.9 | 93.9 |
| lna_cmfb_out | 474 | 25 | 8 | output loop margin (deg) | 108.1 | 101.4 | 108.5 |
| lna_cmfb_stage1 | 2,711 | 194 | 39 | first-stage loop margin (deg) | 92.0 | 102.8 | 78.3 |

| leaf | layout | contents |
|---|---|---|
| lna_ota | ![lna_ota](doc/lna_ota_layout.png) | TCR input quads common-centroid with dummies, tails, second stage, Miller capacitors |
| lna_network | ![lna_network](doc/lna_network_layout.png) | C1 as one array n p n p / p p n n / n p n p ringed by dummy plates, each row its own mirror image with the sides swapped, C2 as two units a side in p n / n p with dummies, both pseudoresistors, the three settle ties |
| lna_gate_servo | ![lna_gate_servo](doc/lna_gate_servo_layout.png) | sense pairs common-centroid, degeneration resistors interleaved, sinks between dummy strips, the 30 pF hold as four plates |
| lna_cmfb_out | ![lna_cmfb_out](doc/lna_cmfb_out_layout.png) | difference-difference pairs in one row (dummy, pa1, pa2, pb2, pb1, dummy), tails and loads with dummies |
| lna_cmfb_stage1 | ![lna_cmfb_stage1](doc/lna_cmfb_stage1_layout.png) | sense devices in their own wells, series tail units, degeneration resistors interleaved, mirror |

In the network the C1 bottom plates are on the inputs and the gate nets run on the top metal to
trunks at either side, mirrored about the array's axis. The settle ties sit below the arrays, with
a vss track between them and the settle lines, and no gate net crosses a settle line. The drawing
replaces the estimated plate loads of the schematic. In the extracted network of the last whole
run, each input carries about 0.30 pF to vss
instead of 2.25 pF, each output about 20 fF, and each gate 0.03 fF to settle. The gates see 108 fF to each other where each row's gate line crosses the other side's plates,
about 0.24 % of C1, and 113 fF each to vss, within 0.3 fF of each other (design note 50).

In lna_ota the cell is laid out about one vertical axis, with the outp half on the left: the PMOS
tails at the top, the PMOS input quad in its own n-well tied to ps with the two second-stage
drivers beside it, the NMOS input quad with the loads and nulling resistors, the NMOS tail with the
start-up devices, and the four Miller capacitors at the bottom. Each input quad holds its two
devices as two halves of four fingers in a common-centroid arrangement with a dummy finger at each
row end.

The extracted netlists number their devices afresh but keep the schematic's net names, a net
inside a sub-instance becoming INSTANCE_NET. Every probe and noise group therefore finds its
devices by their nets (scripts/core_probes.py for the startup bench's tail fingers,
scripts/netlist.py for the noise groups), and a probe or group that finds nothing stops the bench.

## 7 Verification

The benches in benches/ are plain ngspice decks, one per row group. Each drives the inputs through
the electrode model (10 kOhm in series with 300 pF shunted by 100 MOhm, 50 mV between the
electrodes), loads the PGA with 2 pF, and runs the gain register as transistors. An
operating-point bench takes the state that the circuit reaches from reset: it releases rst_n,
loads its gain code with a load edge, runs 0.6 ms of transient, and solves the operating point from
the last point of that run (benches/reach_*.inc), with the sample's mismatch kept. The loop
benches (lna_loops, pga_loops) take only the register's nodes from a 6 us reset transient and
solve the rest at the loops' equilibrium from the guessed levels, so that a loop of the wrong
sense still gives its loop gain, as a negative margin, instead of latching (design note 46). It then checks the register code, settle, the LNA
gate and output levels (within 50 mV of VG_REF) and 100 mV of drain-source voltage on the LNA input
devices and tails, and stops with no figure when any is wrong. scripts/op_guess.py writes those
includes and the starting values of the first operating point (benches/guess_*.inc); rerun it after
changing a cell. The noise row is referred to the electrode source through the electrode model, and
the noise bench prints beside it the figure with the pins driven from a low impedance
(vn_pins_uvrms). The measurement scripts in scripts/ (phase margin, tone fits, noise report) have their own
tests in tests/.

The startup bench ramps three copies of the chain from zero: 10 us and 1 ms supply ramps with rst_n
released 10 us after the ramp, and a 10 us ramp with rst_n on the supply and settle low. Each copy's
LNA tail current counts for the startup row only if, over the last 0.2 ms of the 4.5 ms run, the
gate common mode lies within 50 mV of VG_REF and the input quad and the NMOS tail are saturated;
otherwise it counts as zero. The run ends 2 to 3.5 ms after the power-on hold, far short of the
gate loop's settling, so the bench also prints the drift of the gate offset over its last
millisecond, and how often the stack start-up fired during each ramp. The same copies, run on
until the gate loop settles, are recorded in doc/startup.md. The time step is held to 0.25 us, and
the bench uses gear integration, 1e15 Ohm from every node to ground and a truncation-error factor
of 1, for the reasons given in the deck. Every other bench also has the 1e15 Ohm shunt, set in the
configurations. The tail current is the sum of the drain
currents of the extracted tail fingers, and saturation is judged as at least 100 mV across each
input pair and tail.

The tail_balance bench, a row of the project's own, moves the gate of the LNA's NMOS tail 8 mV
either way (about 20 % of its current) against the PMOS tail and reads the state at the end of
the reset transient, because the state check would stop the run on the very triode state that it
reports; it stops only on a wrong register code, settle still asserted or gates more than 50 mV
from VG_REF. It prints the first-stage common mode from VG_REF and the least margin past Vdsat of the
NMOS and PMOS input devices, taking the saturation voltage of one finger of each input device,
found by its nets in the extracted core (scripts/core_probes.py --vdss). The row asks for every
input device to stay saturated. It is not met (section 2), and stands in signoff/pending.

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C).
The LNA's five leaves are simulated extracted from their layouts (capacitance only) in every bench
of signoff/frontend.toml; the PGA, the bias, the power-on reset and the register are schematics,
and the wires between blocks are estimated loads. Each leaf's configuration judges it alone, with
its own DRC, LVS, extraction and row: lna_ota.toml (core_loop, differential margin) plants a
floating dummy gate in the layout script and lna_network.toml (network_noise, the chain's noise
with the network extracted and the other leaves as schematics) plants one C1 plate of one side
wired to the other side's gate, both caught by LVS. The three loop amplifiers'
configurations judge the margin of their own loop in lna_loops (servo_loop, output_loop,
stage1_loop). signoff/frontend.toml plants four faults: the LNA output loop's sense swapped and C2
at twice its area, each in the layout script and the schematic alike, the PGA's second and third
enables crossed, and the register's third enable taken as an OR.

The plain decks benches/plain_powerup.sp and benches/plain_reset.sp run the chain as a user's deck
would, with the kit's models and the configuration's options and without nodesets, step limit or
integration options (`make plain`, outside CI, record in doc/plain.md, the LNA's five leaves
extracted). Both stand in signoff/pending: the power-up deck runs to the end at tt (gain 40.24 dB)
and stops with 'timestep too small' as the power-on reset trips at slow_cold (2.00 ms) and
fast_hot (1.01 ms); the reset deck finds its first operating point in 89 of its 90 runs, every one
only after gmin stepping, and stops in 4 (tt sample 3 and slow_cold samples 12, 20 and 30), one of
them the run whose first operating point came from ngspice's pseudo-transient fallback (design
note 48). A run that stops prints no figure from the part of the run that it did not reach.

## 8 Gain register logic

The gain register is described twice: cells/gain_ctrl.spice, built from the kit's standard cells
and simulated as transistors in every bench, and rtl/gain_ctrl.sv, which the flow takes to a
routed layout. Its function is given in the table below.

| output | value |
|---|---|
| en1, en2, en3 | thermometer code of the loaded gain1:0 (en1 from code 1, en2 from code 2, en3 at code 3) |
| en1_b, en2_b, en3_b | complements of en1 to en3 |
| settle_o | settle OR NOT rst_n |
| settle_o_b | complement of settle_o |

The two flops load gain0 and gain1 on the rising edge of load and are cleared to code 0 (0 dB) while
rst_n is low. Settle does not touch the code.

The command bench `logic` (scripts/logic_bench.py) checks the register in three ways, and counts
every mismatch in `failures`:

- Yosys proves the RTL equal to the cell netlist. The netlist is written as Verilog from the SPICE
  subcircuit with the kit's pin order, the cells' functions come from the kit's typical Liberty,
  and clk2fflogic turns the load edge and the asynchronous reset into sampled logic. Temporal
  induction from the cleared state must be proven within 8 steps; a counterexample or an
  undecided proof counts as one failure.
- tb/gain_ctrl_tb.sv runs both the RTL and the cell netlist (with the kit's Verilog models) in
  Icarus against a reference model in the testbench: every code from every code, gain moves
  without a rising edge, reset between loads, while load is high and across load edges, settle
  in every code, and 2000 random steps from a fixed seed, 2231 checks in all.
- tb/gain_ctrl_reset_tb.sv starts with every input unknown, asserts reset, releases it with the
  gain still unknown and counts every x or z output bit in `reset_unknowns`.

The command bench `flow` (flow/run.sh) takes the RTL through the kit's stock OpenROAD flow into
build/flow, with the settings of flow/config.mk: both the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners, a 120 um die with a 70 um core, the kit's tracks on the cells'
grid, and timing repair after the clock tree with the constraints read again. load is constrained
at 1 MHz, the rate of a host controller, with a 5 % derate (flow/gain_ctrl.sdc). After routing,
flow/report.tcl times the layout at both corners with the parasitics that OpenRCX extracts once
from the platform's rules, and counts antenna and unrouted nets,
and KLayout runs the kit's minimal DRC deck on the GDS. The deck's global density rules (AFil,
GFil, M1 to M5, TM1 and TM2) are left out, because they judge a whole chip after fill and the
lone block fails all fourteen. scripts/flow_report.py prints the worst of the four slacks and the
sum of router DRC, KLayout DRC, antenna and unrouted counts. The run takes one to two minutes.

The planted fault tests/faults/gain_ctrl_en3_or.patch takes en3 as q0 OR q1, so the 6 and 12 dB
codes also switch in the third capacitor unit. On a copy of the project the logic bench reports 876
failures: 875 against the reference model and the failed proof.

## 9 Model

model/frontend.py is a small-signal model of the chain in numpy, one function per effect: the
gain of each setting with the finite loop gain, the pseudoresistor corners from the replica
currents, the closed-loop corners, common mode to differential conversion, and the noise of each
device group referred to the electrode source. The model bench (`python3 -m model.bench`, bench
model in signoff/frontend.toml) takes its parameters at each corner from the chain's operating
point reached from reset, with the LNA's five leaves extracted, and from the capacitors simulated alone. In
the same run it takes the transistors' .noise as the noise bench does, and prints
noise_error_db, the difference of the two integrated figures. `make model-records` writes
doc/model.md (noise at every setting, noise density, CMRR against frequency and the spread of the
LNA's PR corner), all from the model.

The model is 0.46 to 0.69 dB below the transistors (model bench of the last whole run, the LNA's
five leaves extracted). By group, its LNA
input, servo and PGA input figures lie within 7 % of the transistors' at every corner, and its
LNA gate-current figure within 11 % at tt and fast_hot but 30 % low at slow_cold. It gives 24 to
44 % less for both pseudoresistor groups, because it leaves out the followers and the PR devices'
own flicker, and its PGA input gate term (2 q Ig of the tunnelling current) is several times below
what the transistors' .noise gives for those devices, a difference not yet traced.
