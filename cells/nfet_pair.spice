* nfet_pair.spice    matched NMOS pair with end dummies
* ---------------------------------------------------------------------------

.subckt nfet_pair d1 d2 g1 g2 s b
XA d1 g1 s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB d2 g2 s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDL d1 b b b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDR d2 b b b sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
