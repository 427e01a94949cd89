* top_reset.spice    top-plate reset gate to VCM with dummies
* ---------------------------------------------------------------------------

.subckt top_reset top VCM sample_top VDD VSS

* inverse of sample_top
XIN stb sample_top VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIP stb sample_top VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35

* transmission gate
XN1 top sample_top VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=1.0
XN2 top sample_top VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=1.0
XP top stb VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=1.0

* half-size dummies on top, driven in antiphase, take back the channel
* charge each device leaves on top as it turns off
XND top stb top VSS sky130_fd_pr__nfet_01v8 w=2 l=1.0
XPD top sample_top top VDD sky130_fd_pr__pfet_01v8 w=1 l=1.0
.ends
