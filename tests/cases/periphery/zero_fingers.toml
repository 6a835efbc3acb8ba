# Device sizes of the array's periphery in um, read by the netlist writer and, once drawn, the layout generators.
# w is the total width over the device's fingers, and w / fingers must land on the 5 nm grid.
# These are starting sizes, not yet simulated; the layouts of these cells are not drawn yet.

# Level shifter from VDD/VSS to VDD/VNEG and the WWL inverter; the NMOS at VNEG sit in an isolated p-well
[wwl_driver]
input_p = {w = 0.6, l = 0.13, fingers = 1}
input_n = {w = 0.3, l = 0.13, fingers = 1}
shift_p = {w = 2.0, l = 0.13, fingers = 2}
latch_n = {w = 0.3, l = 0.5, fingers = 1}
out_p = {w = 1.0, l = 0.13, fingers = 1}
out_n = {w = 1.0, l = 0.13, fingers = 1}
cap_n = {w = 2.0, l = 1.0, fingers = 2}

# Two-stage buffer from RWL_EN to RWL
[rwl_driver]
first_p = {w = 1.0, l = 0.13, fingers = 1}
first_n = {w = 0.5, l = 0.13, fingers = 1}
second_p = {w = 6.0, l = 0.13, fingers = 4}
second_n = {w = 3.0, l = 0.13, fingers = 2}

# WE inverter, DIN inverter, tristate inverter onto WBL, and the park transmission gate to VPARK
[wbl_driver]
enable_p = {w = 0.5, l = 0.13, fingers = 1}
enable_n = {w = 0.3, l = 0.13, fingers = 1}
data_p = {w = 0.5, l = 0.13, fingers = 1}
data_n = {w = 0.3, l = 0.13, fingers = 1}
drive_p = {w = 1.0, l = 0.13, fingers = 1}
drive_n = {w = 0.6, l = 0.13, fingers = 1}
park_p = {w = 0.6, l = 0.13, fingers = 1}
park_n = {w = 0.6, l = 0.13, fingers = 1}

# RBL discharge, sense inverter skewed low, and the two-inverter output buffer to DOUT
[rbl_sense]
discharge_n = {w = 1.0, l = 0.13, fingers = 1}
sense_p = {w = 0.15, l = 1.0, fingers = 0}
sense_n = {w = 1.0, l = 0.13, fingers = 1}
buffer_p = {w = 0.6, l = 0.13, fingers = 1}
buffer_n = {w = 0.3, l = 0.13, fingers = 1}
out_p = {w = 1.0, l = 0.13, fingers = 1}
out_n = {w = 0.5, l = 0.13, fingers = 1}
