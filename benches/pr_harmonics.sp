* pr_harmonics.sp  -  pseudoresistor harmonic currents at 125 mV and 1 kHz
.include benches/fixture.spice

* Each pseudoresistor sits across its own feedback capacitor, as in lna_network
* and pga_network, with its replica bias from the bias cell. The held end is the
* amplifier input (VG_REF for the LNA, VCM for the PGA) and the driven end is the
* output, fed from a sine source through 10 kOhm. Zero-volt sources at the held
* end split the current of the pseudoresistor from that of its capacitor. The
* drive returns to the level that it is measured against, so no current of the
* branches loads VG_REF or VCM.

vdd   vdd 0 {vdd}
xbias vdd 0 vbn vbp vg_ref vcm vb_prl vb_prg vdd bias

* ------------------------------------------------------------------------------
* LNA feedback: C2 428 fF across the 10 GOhm pseudoresistor
* ------------------------------------------------------------------------------
vdrv_l  drv_l   vg_ref dc 0 sin(0 125m 1k)
rsrc_l  drv_l   out_l  10k
xpr_l   held_lr out_l  vb_prl vdd 0 pseudores
xc2_l   held_lc out_l  cap_cmim w=16.8u l=16.8u
vpr_l   held_lr vg_ref 0
vcap_l  held_lc vg_ref 0

* ------------------------------------------------------------------------------
* PGA feedback: Cf 500 fF across the 4 GOhm pseudoresistor
* ------------------------------------------------------------------------------
vdrv_g  drv_g   vcm    dc 0 sin(0 125m 1k)
rsrc_g  drv_g   out_g  10k
xpr_g   held_gr out_g  vb_prg vdd 0 pseudores
xcf_g   held_gc out_g  cap_cmim w=18.2u l=18.2u
vpr_g   held_gr vcm    0
vcap_g  held_gc vcm    0

.control
save vdd vg_ref vcm vb_prl vb_prg i(vpr_l) i(vcap_l) i(vpr_g) i(vcap_g)
tran 1u 10m 0 1u

* bias state
* A bias that failed to start leaves VG_REF and the replica lines near a rail,
* and the pseudoresistors would then be judged outside their own bias.
meas tran vg_ref_v avg v(vg_ref) from=5m to=10m
meas tran vcm_v avg v(vcm) from=5m to=10m
let vcm_error = abs(vcm_v - v(vdd)[0] / 2)
let bias_ok = (vg_ref_v gt 0.3) * (vg_ref_v lt 0.6) * (vcm_error lt 0.05)
if bias_ok eq 0
  echo "bias_state: VG_REF or VCM is not at its level"
  quit 1
end

let cap_l = i(vcap_l)
let pr_l  = i(vpr_l)
let cap_g = i(vcap_g)
let pr_g  = i(vpr_g)
wrdata pr_lna.txt cap_l pr_l
wrdata pr_pga.txt cap_g pr_g
.endc
.end
