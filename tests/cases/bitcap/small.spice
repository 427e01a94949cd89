* small.spice    three-bit array of ideal capacitors, for the bitcap tests
* Each unit stands for a MiM unit of w*l*2 fF: 4 x 4 gives 32 fF.

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {w*l*2f}
.ends

.subckt small b2 b1 b0 top VSS
X0 top b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X1 top b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X2 top b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X3 top b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X4 top b1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X5 top b1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X6 top b0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 VSS top 10f
Cw1 b2 top 4.0e-15
Cw2 top b1 2.5f
Cw3 b0 top 1.5e-15
Cw4 b0 b1 7f
.ends
