* cap_dummy.spice    dummy MiM unit, both plates on VSS

.subckt cap_dummy VSS
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
