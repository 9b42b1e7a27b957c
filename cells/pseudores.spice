* ==============================================================================
* pseudores.spice  -  replica-biased, gate-bootstrapped pseudoresistor
* ==============================================================================
.subckt pseudores a b vb vdd vss

* pair a to mid
xpa   inner_a gate_a   a   a   sg13_lv_pmos w=0.15u l=20u ng=1   ; narrow and long, so 1.7 to 26 pA needs a Vsg the replica can set at every corner
xpma  inner_a gate_mid mid mid sg13_lv_pmos w=0.15u l=20u ng=1   ; same device, the replica in bias is 0.15u/20u fingers

* pair mid to b
xpmb  inner_b gate_mid mid mid sg13_lv_pmos w=0.15u l=20u ng=1   ; same device
xpb   inner_b gate_b   b   b   sg13_lv_pmos w=0.15u l=20u ng=1   ; same device

* Each n-well is tied to the device's own outer terminal, not to the pair's
* middle node, so the conducting device has no body effect and its current
* saturates flat at I_F. The two mid-side devices share one gate.

* gate bootstraps
xcba  a   gate_a   cap_cmim w=14u l=14u   ; 294 fF, about 25 times the gate's other load, so the gate follows its terminal
xcbm  mid gate_mid cap_cmim w=20u l=20u   ; 600 fF, twice the load of gate_a
xcbb  b   gate_b   cap_cmim w=14u l=14u   ; same as gate_a

* gate bias elements
* The gate DC level is set through gate tunnelling, not through subthreshold
* leakage. The PR devices tunnel a few fA into their gates, and a leakage path
* spans a factor of about 1000 over the corners. A tunnelling element follows
* the same oxide and temperature, so the divider error stays a few % of Vsg and
* the corner stays 2 to 30 Hz.
xea   vb     gate_a   vb     vb     sg13_lv_pmos w=12u l=0.13u ng=1   ; edge tunnelling about 45 times that of the PR device, shortest l keeps its capacitance low
xeb   vb     gate_b   vb     vb     sg13_lv_pmos w=12u l=0.13u ng=1   ; same as gate_a
xema  gate_a gate_mid gate_a gate_a sg13_lv_pmos w=12u l=0.13u ng=1   ; one element from each outer gate, twice gate_a's for the two devices
xemb  gate_b gate_mid gate_b gate_b sg13_lv_pmos w=12u l=0.13u ng=1

* The mid gate takes its level from the outer gates, not from vb. Tied to vb,
* its element shunted the mid node through the 600 fF bootstrap above the bias
* corner, and the 60 GOhm stack rose to over 300 GOhm at 1 kHz. From the outer
* gates the element currents cancel while mid sits halfway. This leaves about
* 6 fF across the stack and, at fast_hot, about 40 GOhm of tunnelling path.

* The gate nodes carry femtoamperes only, and the operating point can land on
* a false solution with the gates far off. Start them near a plausible level.
.nodeset v(gate_a)=0.3 v(gate_mid)=0.3 v(gate_b)=0.3

.ends pseudores
