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
