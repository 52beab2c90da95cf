* LEAF CELLS
* signoff drops the copy of each cell that it supplies, drawn or schematic
.include ../circuits/ldo_bias.spice
.include ../circuits/ldo_error_amp.spice
.include ../circuits/ldo_discharge_sensor.spice
.include ../circuits/ldo_charge_sensor.spice
.include ../circuits/ldo_pass.spice
.include ../circuits/ldo_pass_comp.spice
.include ../circuits/ldo_divider.spice
.include ../circuits/ldo_level_shifter.spice
.include ../circuits/ldo_trim_comparator.spice
