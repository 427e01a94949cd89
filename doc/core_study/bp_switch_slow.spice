* bp_switch_slow.spice    bp_switch with slowed VIN gates, for the study
* ---------------------------------------------------------------------------

.subckt bp_switch bot VREF VSS VIN ctl sample VDD

* slowed VIN gates
* Long, narrow pull-up and pull-down devices charge the gates of the
* transmission gate slowly, so the plates move from VIN over tens of
* nanoseconds; the gates still turn off through full-size devices.
XSN sample_slow sampleb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSP sample_slow sampleb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
XBN sampleb_slow sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XBP sampleb_slow sample VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35

* inverse of sample
XIN sampleb sample VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIP sampleb sample VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35

* NAND: pg low when ctl is high and sample low
XAN1 pg ctl na VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XAN2 na sampleb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XAP1 pg ctl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
XAP2 pg sampleb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35

* NOR: ng high when ctl and sample are both low
* Its series pull-up is the slow edge, so the VSS device turns on after
* the VREF device has turned off.
XON1 ng ctl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XON2 ng sample VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOP1 ng ctl no VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
XOP2 no sample VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35

* bottom plate to VREF and to VSS
XR bot pg VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35
XS bot ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* transmission gate to VIN, sized for an input just above VCM
XTN1 VIN sample_slow bot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XTN2 VIN sample_slow bot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XTN3 VIN sample_slow bot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XTN4 VIN sample_slow bot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XTN5 VIN sample_slow bot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XTP1 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
XTP2 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
XTP3 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
XTP4 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
XTP5 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
XTP6 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
XTP7 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
XTP8 VIN sampleb_slow bot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
.ends
