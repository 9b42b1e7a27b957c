* noise.sp  -  input-referred noise and NEF, 0 dB setting
.include benches/leaf_cells.inc
.include cells/lna.spice
.include cells/pga.spice
.include benches/fixture.spice

* The top level is wired here block by block, as in frontend.spice, so that the LNA has a
* supply source of its own for the NEF.
vdd     vdd     0 {vdd}
vdd_lna vdd_lna 0 {vdd}

vrst   rst_n  0 dc {vdd} pwl(0 0 100u 0 100.002u {vdd})
vsettle settle 0 0
vload  load   0 dc 0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vgain0 gain0  0 0
vgain1 gain1  0 0
.include benches/guess_blocks.inc

* noiseless electrodes; the input source drives in_p alone, and the noise is referred to it
vsrc_p src_p 0 dc 50m ac 1
vsrc_n src_n 0 dc 0
xel_p src_p in_p electrode_quiet
xel_n src_n in_n electrode_quiet

xbias vdd 0 vbn vbp vg_ref vcm vb_prl vb_prg settle_i_b bias
xctrl vdd 0 gain0 gain1 load rst_n settle en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b gain_ctrl
xlna  vdd_lna 0 in_p in_n lna_p lna_n settle_i settle_i_b vbn vbp vg_ref vb_prl lna
xpga  vdd 0 lna_p lna_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b vbn vbp vg_ref vcm vb_prg pga
* LNA-to-PGA wires between blocks, the estimate that frontend carries
cw_lna_p lna_p 0 20f
cw_lna_n lna_n 0 20f
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
set expect_code = 0
tran 2u 0.6m 0 5u
.endc
.include benches/reach_blocks.inc
.control
let idd_lna = -i(vdd_lna)
print idd_lna > noise_op.txt
let idd_lna_ua = 1e6 * idd_lna
echo "idd_lna_ua = $&idd_lna_ua"

noise v(out_p, out_n) vsrc_p lin 361 300 7500 1
print all > noise_terms.txt
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* referred to the electrode source, through the electrode model
ac lin 361 300 7500
let gain = (v(out_p) - v(out_n)) / (v(src_p) - v(src_n))
wrdata noise_gain.txt gain

* pins driven from a low impedance: the double layer shorted, the source behind 10 kOhm
alter @c.xel_p.cdl[capacitance] = 1
alter @c.xel_n.cdl[capacitance] = 1
noise v(out_p, out_n) vsrc_p lin 361 300 7500
setplot noise3
wrdata noise_spectrum_pins.txt onoise_spectrum
ac lin 361 300 7500
let gain = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
wrdata noise_gain_pins.txt gain
.endc
.end
