* cap_unit.spice    one MiM unit capacitor, 4 um x 4 um

.subckt cap_unit top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
