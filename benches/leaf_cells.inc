* ==============================================================================
* leaf_cells.inc  -  schematics of every leaf cell
* ==============================================================================
* A configuration's own cells replace these definitions, so a configuration
* that lists one drawn leaf simulates the others from their schematics.
.include cells/bias.spice
.include cells/por.spice
.include cells/gain_ctrl.spice
.include cells/pseudores.spice
.include cells/settle_switch.spice
.include cells/lna_ota.spice
.include cells/lna_cmfb_stage1.spice
.include cells/lna_cmfb_out.spice
.include cells/lna_gate_servo.spice
.include cells/lna_network.spice
.include cells/pga_ota.spice
.include cells/pga_cmfb.spice
.include cells/pga_switch.spice
