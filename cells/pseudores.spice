* ==============================================================================
* pseudores.spice  -  replica-biased pseudoresistor with gate followers
* ==============================================================================
.subckt pseudores a b vbf vdd vss

* pair a to mid
xpa   inner_a gate_a   a   a   sg13_lv_pmos w=0.15u l=20u ng=1   ; narrow and long, so 10 to 29 pA needs a Vsg the replica can set at every corner
xpma  inner_a gate_mid mid mid sg13_lv_pmos w=0.15u l=20u ng=1   ; same device, the replica in bias is 0.15u/20u fingers

* pair mid to b
xpmb  inner_b gate_mid mid mid sg13_lv_pmos w=0.15u l=20u ng=1   ; same device
xpb   inner_b gate_b   b   b   sg13_lv_pmos w=0.15u l=20u ng=1   ; same device

* Each n-well is tied to the device's own outer terminal, not to the pair's
* middle node, so the conducting device has no body effect and its current
* saturates flat at I_F. The two mid-side devices share one gate.

* gate followers
* Each gate follows its own outer terminal through an NMOS follower whose
* shift the bias cell sets to the PR devices' Vsg at I_F. The followers
* draw nothing from the terminals, and every gate node has a nA path to its
* level instead of femtoamperes of gate tunnelling.
xfa   vdd    a        gate_a   vss sg13_lv_nmos w=0.3u l=8u ng=1   ; same as the replica follower in bias
xfm   vdd    mid      gate_mid vss sg13_lv_nmos w=0.3u l=8u ng=1
xfb   vdd    b        gate_b   vss sg13_lv_nmos w=0.3u l=8u ng=1
xsa   gate_a   vbf    vss      vss sg13_lv_nmos w=0.3u l=8u ng=1   ; sinks, a few nA
xsm   gate_mid vbf    vss      vss sg13_lv_nmos w=0.3u l=8u ng=1
xsb   gate_b   vbf    vss      vss sg13_lv_nmos w=0.3u l=8u ng=1

.ends pseudores
