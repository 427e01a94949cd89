unit MiM capacitance of one 4 um x 4 um cap_mim_m3_1
* ------------------------------------------------------------
* unit_cap.sp: unit DAC capacitor value at tt
* ------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.options temp=27

Vtest plate 0 dc 0 ac 1
Xunit plate 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
ac lin 1 1meg 1meg
let cunit = imag(-i(Vtest))/(2*pi*1e6)
print cunit
let carray = 256*cunit
print carray
quit
.endc
.end
