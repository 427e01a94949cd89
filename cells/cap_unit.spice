* cap_unit.spice    one MiM unit capacitor, 2 um x 2 um

.subckt cap_unit top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
