* gm_unit differential DC slope at the trip point, outputs held there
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

* inputs split about the trip point, outputs held at it
vcm cm 0 {trip}
vdiff diff 0 0
eplus inp cm diff 0 0.5
eminus inn cm diff 0 -0.5
vop outp cm 0
von outn cm 0

* central difference over 5 mV either side
.control
set num_threads=1
dc vdiff -5m 5m 5m
let current = i(vop)-i(von)
let slope_ms = (current[2]-current[0])/(v(diff)[2]-v(diff)[0])*1e3
print slope_ms
.endc
.end
