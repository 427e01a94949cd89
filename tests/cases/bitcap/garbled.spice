* garbled.spice    a wiring capacitor whose value cannot be read
.subckt small b0 top VSS
X0 top b0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 b0 top 1.5xF
.ends
