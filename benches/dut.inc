.include ../cells/hv_diodes.spice
.include ../cells/hv_resistors.spice
.include ../cells/hv_trim.spice
.include ../cells/hv_mirror.spice
.include ../cells/hv_a1.spice
.include ../cells/hv_core.spice
.include ../cells/hv_decoder.spice
.include ../cells/hv_a2.spice
.include ../cells/hv_a3.spice
.include ../cells/hv_ibias.spice
.include ../cells/hv_startup.spice
.include ../cells/hv_enable.spice
.include ../cells/hv_select.spice
.include ../cells/hv_clock.spice
.include ../cells/halfvolt.spice

.include drives.inc
