* no_subckt.spice    devices with no subcircuit around them
X0 top b0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
