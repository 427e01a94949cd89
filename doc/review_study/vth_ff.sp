threshold and off current against length at ff_1v98_125c
* ------------------------------------------------------------
* vth_ff.sp: pfet and nfet roll-off at ff, 125 C
* ------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.options temp=125 gmin=1e-15

* drains held 0.99 V from the sources
Vs_n sn 0 0
Vd_n dn 0 0.99
Vs_p sp 0 1.98
Vd_p dp 0 0.99
Vg_n gn 0 0
Vg_p gp 0 1.98
Vb_p bp 0 1.98

Xn015 dn gn sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xn018 dn gn sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18
Xn025 dn gn sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25
Xn035 dn gn sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.35
Xn05 dn gn sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
Xn10 dn gn sn 0 sky130_fd_pr__nfet_01v8 w=1 l=1.0
Xp015 dp gp sp bp sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xp018 dp gp sp bp sky130_fd_pr__pfet_01v8 w=1 l=0.18
Xp025 dp gp sp bp sky130_fd_pr__pfet_01v8 w=1 l=0.25
Xp035 dp gp sp bp sky130_fd_pr__pfet_01v8 w=1 l=0.35
Xp05 dp gp sp bp sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xp10 dp gp sp bp sky130_fd_pr__pfet_01v8 w=1 l=1.0

.control
op
print @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[vth]
print @m.xn018.msky130_fd_pr__nfet_01v8[id] @m.xn018.msky130_fd_pr__nfet_01v8[vth]
print @m.xn025.msky130_fd_pr__nfet_01v8[id] @m.xn025.msky130_fd_pr__nfet_01v8[vth]
print @m.xn035.msky130_fd_pr__nfet_01v8[id] @m.xn035.msky130_fd_pr__nfet_01v8[vth]
print @m.xn05.msky130_fd_pr__nfet_01v8[id] @m.xn05.msky130_fd_pr__nfet_01v8[vth]
print @m.xn10.msky130_fd_pr__nfet_01v8[id] @m.xn10.msky130_fd_pr__nfet_01v8[vth]
print @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[vth]
print @m.xp018.msky130_fd_pr__pfet_01v8[id] @m.xp018.msky130_fd_pr__pfet_01v8[vth]
print @m.xp025.msky130_fd_pr__pfet_01v8[id] @m.xp025.msky130_fd_pr__pfet_01v8[vth]
print @m.xp035.msky130_fd_pr__pfet_01v8[id] @m.xp035.msky130_fd_pr__pfet_01v8[vth]
print @m.xp05.msky130_fd_pr__pfet_01v8[id] @m.xp05.msky130_fd_pr__pfet_01v8[vth]
print @m.xp10.msky130_fd_pr__pfet_01v8[id] @m.xp10.msky130_fd_pr__pfet_01v8[vth]
quit
.endc
.end
