* gm_unit inverters at the trip point, all four signal ports held there
* tests/unit_bench.test fills the {{...}} placeholders
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd = 1.2
.param rail = 0.9
.param trip = 0.49957440000000003
.include /work/main/cells/gm_unit.spice

xdut inp inn outp outn en enb vddg vss gm_unit

* supplies and enables as in the bench
vsupply vddg 0 {rail}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* signal ports at the trip point
vcm cm 0 {trip}
vip inp cm 0
vin inn cm 0
vop outp cm 0
von outn cm 0

* gm and gds of each inverter, nMOS plus pMOS
.control
set num_threads=1
op
let gm1 = @m.xdut.xn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds1 = @m.xdut.xn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm2 = @m.xdut.xn2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds2 = @m.xdut.xn2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm3 = @m.xdut.xn3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xp3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds3 = @m.xdut.xn3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xp3.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm4 = @m.xdut.xn4.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xp4.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds4 = @m.xdut.xn4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm5 = @m.xdut.xn5.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xp5.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds5 = @m.xdut.xn5.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xp5.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm6 = @m.xdut.xn6.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xp6.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds6 = @m.xdut.xn6.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xp6.msky130_fd_pr__pfet_01v8_lvt[gds]
print gm1 gds1 gm2 gds2 gm3 gds3 gm4 gds4 gm5 gds5 gm6 gds6
.endc
.end
