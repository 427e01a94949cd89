unit MiM capacitance at the kit's cap_high parameter set
* ------------------------------------------------------------
* unit_cap_high.sp: unit DAC capacitor at cap_high
* ------------------------------------------------------------
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1

* The combined ss and ff libraries load parameters_cap_nom, so the cap corner is loaded by hand here.
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice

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
